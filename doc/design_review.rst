Design review
=============

This table keeps every failing case found in the design of ilex-ageing, with what was done about it and the test
or run that covers it. Rows 1 to 10 are the findings of the review of the architecture. Later rows are cases found
while building. A part marked "not built yet" stands in ``signoff/pending`` until it is built, and its row then
names the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A training box at each device's 1e-5 and 1 - 1e-5 quantiles puts about 24 of 10^5 draws outside it, so every
       normal and cpe library would stop at propagation.
     - high
     - The box is each device's smallest and largest draw over all methods and configurations, widened by 10 % of
       the range, and the count outside stays as a guard.
     - Not built yet. The sampler and surrogate part will carry a test that builds the box from fixed-seed draws
       and counts zero outside, and a case with one draw moved outside that must fail.
   * - 2
     - The CI sample and CI's checks disagreed: the counter needs ICGx2 and the fresh configuration named corners
       that CI never builds, and the sample cost far more than CI's time.
     - high
     - Separate sample and study sign-off configurations, each covering exactly what its run builds, and budgets
       as counts times measured run times.
     - ``signoff/sample-fresh.toml`` names exactly the sample that ``make sample`` builds (DFFHQNx1 at tt). The
       measured run times and CI wall time are in the README's budget table. Study configurations are not built
       yet.
   * - 3
     - The flip-flop rule gives no meaning to latch setup and hold: a transparent DLLx1 moves Q before the closing
       edge, and hold at the closing edge has no output edge.
     - high
     - For latches the push-out is timed from the data edge, and a step passes only if Q still holds the captured
       value after the closing edge.
     - Not built yet. Constraint tests on DLLx1 and DHLx2 against a fine sweep of the data edge will cover it.
   * - 4
     - In a gated phase the ICG's clock keeps running, and a flip-flop with its clock held low has devices with
       f = 0, so Equation 5.35 of the BTI variability thesis gives 0/0.
     - high
     - Stimulus follows each cell's place in the counter, a device that does not switch is DC with exact
       single-level relaxation, and a NaN is an error.
     - Not built yet. Occupancy tests against Markov integration and a stress test on ICGx2 under gated-idle will
       cover it.
   * - 5
     - One aged library at the upper quantile makes clock-to-Q slow for hold too, so hold slack seems to improve
       with ageing.
     - high
     - Each aged library has a late and an early view, read with ``read_liberty -max`` and ``-min``.
     - Not built yet. An OpenSTA case with hold slack computed from the early view's entries will cover it.
   * - 6
     - Bisection judged by a measure that fails on half the steps, and a bracket too narrow for neighbouring
       entries that differ by up to 28.9 ps.
     - high
     - Each step is judged by the output level at a fixed time, both ends are simulated first, and the bracket
       doubles up to a fixed count. A bracket that never closes is an error.
     - Not built yet. Bisection tests (a bracket that doubles, one that never closes) and a fine sweep at one
       entry will cover it.
   * - 7
     - 48 training samples over 28 inputs, with few points where the 0.99865 quantile lies.
     - high
     - Supply and temperature stay at the corner, devices are screened first, training follows the draws'
       marginals with a tail share, and there are at least three samples per coefficient.
     - Not built yet. The unseen-point and quantile-rank gates in CI will cover it.
   * - 8
     - With 200 Monte Carlo samples per method everywhere the full study needs about 225 CPU-h.
     - medium
     - One run for the mean method, 50 Monte Carlo samples per method (200 only for DFFHQNx1 at tt), one surrogate
       per cell and corner shared by both configurations.
     - Not built yet. The study's run times will be recorded in its report per cell and corner.
   * - 9
     - 50 Monte Carlo samples almost never reach the 0.99865 quantile, and the sampler's 1e-4 check on 10^5 draws
       passes a 5 % error in eta half the time.
     - medium
     - Quantile-rank ngspice runs at the draws nearest each view's rank, and the sampler tested with 10^7 draws.
     - Not built yet. The quantile-rank gate in CI and the sampler tail test will cover it.
   * - 10
     - A DF swap planted where DF is computed is invisible to a reference that reads the same DF, the eta check
       crashed through case 4, and the wrong-tail check passed by chance.
     - medium
     - The Markov reference integrates each device's gate waveform, the eta check uses a DC test phase, and the
       wrong-tail check compares each view with its quantile-rank runs at a wide cpe entry.
     - Not built yet, apart from the pFET sign, whose fault entry ``pfet-sign-flipped`` in
       ``signoff/sample-fresh.toml`` must make ``make check-wrapper`` fail on the patched copy.
   * - 11
     - Delay runs with a maximum step of exactly 0.5 ps stopped with "timestep too small" at the stop time in 2 of
       49 entries of DFFHQNx1 at tt, and the plain netlist did the same. No stop time we tried between 1.26 and
       1.305 ns passed for one of them.
     - medium
     - The maximum step is 0.4 ps. With 0.49 ps and 1 ps that entry passed at six stop times each. The cause inside
       ngspice is not known, so a run that fails this way is still an error for its entry and never given a value.
     - ``make sample`` runs all 49 entries at 0.4 ps, and the failure record ``build/fresh/CORNER/CELL.failed``
       names any entry that fails.
   * - 12
     - A delay run whose clock never moves took 102 s in ngspice, where a normal run takes 3 s. Runs have no time
       limit, because every limit is a count.
     - low
     - None. The flow never writes a stopped clock, and such a run still ends and fails on its measures. The test
       of an output that never switches holds D instead.
     - ``tests/test_characterise.py::test_output_that_never_switches``
   * - 13
     - Training and confirmation both use only the four corners and the centre of each 7 by 7 table. With the
       indices scaled to -1..1, slew squared and load squared are 1 at every corner and 0 at the centre, so a fit
       cannot tell curvature in slew from curvature in load, and the other 44 entries are never checked.
     - high
     - Training adds the four mid-edge entries. Confirmation also measures entries that training never used,
       among them entries in the first and last intervals of both axes, under the same gate. This case was
       reasoned from the plan, not simulated, because the surrogate is not built yet.
     - Not built yet. The rule stands with the normal and cpe rows of ``signoff/pending``.
   * - 14
     - ICGx2 setup and hold judged only by GCLK's level at a fixed time after the clock edge. At tt (20 ps
       edges, 2.88 fF, ENA falling before CLK rises) ENA 34.442 ps before CLK's 50 % crossing gives a full
       0.7 V GCLK pulse within the clock-high time, yet GCLK is still below 10 % of VDD 100 ps after the edge,
       so that step would be judged a blocked cycle. Between 34.442 and 34.43 ps the same holds. At 0.001 ps
       resolution the peak jumped from 0.006 V to 0.7 V, so no runt of intermediate height was seen.
     - high
     - For the clock gate, GCLK is judged over the whole clock-high time: a blocked cycle passes only if its
       peak stays below the low slew threshold, and an enabled cycle only if it gives one full pulse within
       the push-out limit.
     - Not built yet. The rule stands with the ICGx2 row of ``signoff/pending``. The run that showed the case is
       ``python tests/cases/icg_runt.py -34.45 -34.44 0.001`` and ``-36 -34 0.1``.
   * - 15
     - A gated register is aged for one held value, but the counter's bits hold both. With DFFHQNx1's clock
       held low at tt, 16 of its 24 devices change stress state between storing 0 and storing 1 (D held at the
       stored value), among them the output nFET M11 (stressed while QN is low) and the output pFET M23
       (stressed while QN is high). One stress run per gated phase would leave half the bits optimistic.
     - high
     - In each gated phase, step 3 runs the cell for both held values, the cell is aged for each, and each view
       takes the worse of the two results per entry.
     - Not built yet. The rule stands with the gated-idle row of ``signoff/pending``. The run that showed the
       case is ``python tests/cases/held_state_stress.py``.
   * - 16
     - The unseen-point gate of 5 % or 2 ps on the aged value lets through an error as large as the shift that
       the study compares. With a 40 ps fresh delay, a 3.0 ps true cpe shift and a surrogate that predicts
       1.6 ps in the tail, every run passes while the difference between methods is wrong by 1.4 ps. This
       follows from the plan's own bounds.
     - high
     - The 5 % or 2 ps gate stays. A second gate compares predicted and simulated shift on the quantile-rank
       runs, within 10 % of the simulated shift, with a floor at the measured simulation noise of that entry.
     - Not built yet. The rule stands with the normal and cpe rows of ``signoff/pending``. Like every accuracy
       gate, it will fail CI when missed and never stand on that list.
   * - 17
     - The CI budget left out the setup and hold searches in training and confirmation. At 4 constraint tables
       times 5 entries times 11 steps of 0.37 s, plus 5 delay runs of 3.78 s, one training sample takes about
       100 s, not 20 s, so 85 screening and training samples take about 142 CPU-min against 30.
     - medium
     - Each aged search starts at the fresh constraint and interpolates on push-out, at about three runs per
       entry (about 41 s a sample at 5 entries, 74 s at the 9 entries of row 13). The budget is recomputed
       with constraints included, and the CI sample counts are set from it before training is built.
     - Not built yet. The 3.78 s delay run is measured (README, budgets). The 0.37 s bisection step is the
       architecture's figure, to be replaced by our own when the constraint search lands.
