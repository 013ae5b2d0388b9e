Design review
=============

These tables keep every failing case found in the design of ilex-ageing, with what was done about it and the test
or run that covers it. The first holds the findings of the review of the architecture, and the second the cases
found while building. Every row has a short name, which code and documents cite, and a new case is added at the end
of the second table under a name of its own. A part marked "not built yet" stands in ``signoff/pending`` until it is
built, and its row then names the test that covers it.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - training-box
     - A training box at each device's 1e-5 and 1 - 1e-5 quantiles puts about 24 of 10^5 draws outside it, so every
       normal and cpe library would stop at propagation.
     - high
     - The box is each device's smallest and largest draw over all methods and configurations, widened by 10 % of
       the range, and the count outside stays as a guard.
     - ``tests/test_shifts.py`` (the box of fixed-seed draws with zero outside, and a draw moved just outside
       that is counted), and ``python -m ilex ageing``, which counts 0 of its draws outside the box.
   * - ci-sample-scope
     - The CI sample and CI's checks disagreed: the counter needs ICGx2 and the fresh configuration named corners
       that CI never builds, and the sample cost far more than CI's time.
     - high
     - Separate sample and study sign-off configurations, each covering exactly what its run builds, and budgets
       as counts times measured run times.
     - ``signoff/sample-fresh.toml`` names exactly the sample that ``make sample`` builds (DFFHQNx1 at tt). The
       measured run times and CI wall time are in the README's budget table. Study configurations are not built
       yet.
   * - latch-rule
     - The flip-flop rule gives no meaning to latch setup and hold: a transparent DLLx1 moves Q before the closing
       edge, and hold at the closing edge has no output edge.
     - high
     - For latches the push-out is timed from the data edge, and a step passes only if Q still holds the captured
       value after the closing edge.
     - Built behind the flip-flop's search and tested on DLLx1 and DHLx2 at one entry:
       ``tests/test_latch.py::test_latch_entry`` and ``test_latch_sweep_agrees`` (a 0.1 ps sweep of the data edge
       against each bisected value, within 0.2 ps). Both latches are written with their ``latch`` groups and
       signed off in ``signoff run signoff/study-fresh.toml``.
   * - gated-phase-stimulus
     - In a gated phase the ICG's clock keeps running, and a flip-flop with its clock held low has devices with
       f = 0, so Equation 5.35 of the BTI variability thesis gives 0/0.
     - high
     - Stimulus follows each cell's place in the counter, a device that does not switch is DC with exact
       single-level relaxation, and a NaN is an error.
     - Built for DFFHQNx1: ``tests/test_stress.py`` (a held register gives every device a DC level) and
       ``tests/test_occupancy.py`` (duty 0 and 1 exact, a square wave against direct Markov integration, NaN
       rejected); ``tests/test_stress.py::test_clock_gate_under_gated_idle`` for the stress run of ICGx2, whose
       ageing stands with its row in ``signoff/pending``.
   * - early-late-views
     - One aged library at the upper quantile makes clock-to-Q slow for hold too, so hold slack seems to improve
       with ageing.
     - high
     - Each aged library has a late and an early library, read with ``read_liberty -max`` and ``-min``. The
       early one now keeps the fresh delays and slews (``hold-on-fresh-delays``).
     - Built for DFFHQNx1 at tt: ``python -m ilex views`` writes both libraries of every method (``ilex/views.py``,
       ``tests/test_views.py``). ``tests/test_sta.py`` times a two-flop path in OpenSTA with a late and an early
       library against the late table's shift and the fresh clock-to-QN. The counter's hold table comes with the
       counter, which is not built yet.
   * - bisection-bracket
     - Bisection judged by a measure that fails on half the steps, and a bracket too narrow for neighbouring
       entries that differ by up to 28.9 ps.
     - high
     - Each step is judged by the output level at a fixed time, both ends are simulated first, and the bracket
       doubles up to a fixed count. A bracket that never closes is an error.
     - ``tests/test_constraint.py``: ``test_bracket_doubles_once``, ``test_bracket_that_never_closes``,
       ``test_last_doubling`` and ``test_bisection_against_a_sweep`` (a 0.1 ps sweep at one entry of each table,
       within 0.2 ps). The sample's 196 searches are run in every CI run, each starting at a value predicted from
       finished entries (``fresh-cell-cost``).
   * - training-sample-count
     - 48 training samples over 28 inputs, with few points where the 0.99865 quantile lies.
     - high
     - Supply and temperature stay at the corner, devices are screened first, training follows the draws'
       marginals with a tail share, and there are at least three samples per coefficient.
     - Supply and temperature stay at the corner. The training record's designed runs fix each model's curves
       and products, and its sampled runs follow the draws (``per-entry-models``). The quantile-rank gates run in
       CI (``quantile-rank-misses``).
   * - study-cpu-hours
     - With 200 Monte Carlo samples per method everywhere the full study needs about 225 CPU-h.
     - medium
     - One run for the mean method, 50 Monte Carlo samples per method (200 only for DFFHQNx1 at tt), one surrogate
       per cell and corner shared by both configurations.
     - Not built yet. The study's run times will be recorded in its report per cell and corner.
   * - quantile-rank-runs
     - 50 Monte Carlo samples almost never reach the 0.99865 quantile, and the sampler's 1e-4 check on 10^5 draws
       passes a 5 % error in eta half the time.
     - medium
     - Quantile-rank ngspice runs at the draws nearest each view's rank, and the sampler tested with 10^7 draws.
     - ``python -m ilex quantile-rank`` in CI, both gates on every run at (5, 1) (``tests/test_quantilerank.py``),
       and ``tests/test_shifts.py::test_cpe_tail_matches_exact_distribution`` and
       ``test_cpe_tail_notices_eta_five_percent_high`` with 10^7 draws.
   * - planted-fault-references
     - A DF swap planted where DF is computed is invisible to a reference that reads the same DF, the eta check
       crashed through the case of ``gated-phase-stimulus``, and the wrong-tail check passed by chance.
     - medium
     - The Markov reference integrates each device's gate waveform, the eta check uses a DC test phase, and the
       wrong-tail check compares each view with its quantile-rank runs at a wide cpe entry.
     - The fault entries ``pfet-sign-flipped``, ``eta-off-by-1000`` and ``df-swapped`` in
       ``signoff/sample-fresh.toml`` must make ``make check-wrapper``, ``make check-charged`` and
       ``make check-duty`` fail on the patched copy (3 of 3 caught at commit 74da43f). The wrong-tail fault
       ``quantile-wrong-tail`` in ``signoff/sample-aged.toml`` makes ``make check-tail`` fail (``wrong-tail-fault``).

Findings of the surrogate review
--------------------------------

The first surrogate held the value gate and missed the shift gate, and its screening, training and Monte Carlo ran
outside CI. These rows take the findings of that review (Design review of the architecture, section Review of the
surrogate after its first confirmation), whose runs on DFFHQNx1 at tt set the surrogate's present form.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - shift-gate-runs
     - The shift gate on every Monte Carlo sample. A sample whose device changes cancel (a setup_fall shift of
       0.18 ps made of changes summing to 11.8 ps) is held to the 0.047 ps floor, which even a model fitted at that
       entry misses, so no normal or cpe table could be written.
     - high
     - The shift gate stands on the quantile-rank runs, whose draws set the written values. Monte Carlo reports
       its shift errors per table and entry (RMS, worst, a histogram) and compares the samples' shifts with the
       propagated ones by a two-sample Kolmogorov-Smirnov test.
     - ``python -m ilex montecarlo`` in CI (the report and histogram), and ``python -m ilex quantile-rank`` in CI,
       which holds the shift gate on every quantile-rank run (``quantile-rank-misses``).
   * - per-entry-models
     - Sensitivities carried across entries. One-device sensitivities at nine entries, carried to (1, 5) by a
       biquadratic in the index values, missed cell_fall by 0.95 ps RMS.
     - high
     - Each table is modelled at the entries it predicts, with one model per table and entry. How the modelled
       entries are joined was settled on the training record's own check draws (``delay-cross-rule``,
       ``constraint-rule``).
     - Monte Carlo at (5, 1) in CI and at both unseen entries in the study run; the rule check of
       ``python -m ilex fit``.
   * - gates-in-ci
     - Screening, training and Monte Carlo ran outside CI at three times their rows, and CI passed with a pending
       row that said so.
     - high
     - The training runs are a committed record that CI fits from, and CI simulates a fixed handful of its runs
       again, every Monte Carlo sample, and both mean vectors at every delay entry. A pending row that says a
       written model's check is not run in CI fails CI.
     - ``bash .ci/run`` (``python -m ilex pending``, ``make sample``), ``tests/test_pending.py``
   * - ci-budget-recount
     - Monte Carlo at two entries, quantile-rank runs per table and both mean vectors took CI to about 105
       CPU-min against 90 at the developers' rates.
     - high
     - Monte Carlo in CI at (5, 1) only, both unseen entries in the study run.
     - CI's printed ngspice CPU-minutes, and the README's budget table
   * - constraint-training-budget
     - Designed runs at 29 s for the delay entries left room for only two to four constraint entries of 34 s in
       the training budget, so most setup and hold entries would have been left out.
     - high
     - The constraint rule and its entries were settled first, on the check draws. Devices run alone at every
       constraint entry only where they move a table at either screening entry, and only the strongest get
       curvature and pairs. Every designed search starts from a prediction.
     - The record's cost per kind of run (README budget table). The average count of transients per entry is
       above two (``training-transients``).
   * - stale-record
     - With eta_area doubled in gated-idle every draw doubles, but re-runs of the record's own vectors and a box
       built from the draws would both pass while the cubic extrapolates.
     - medium
     - The record holds a digest of the ageing configurations and kit files and each device's designed range, and
       the fit refuses a changed digest or any current draw outside a range.
     - ``tests/test_training.py::test_fit_refuses_another_digest_or_a_draw_past_the_designed_range`` (eta_area
       doubled, one draw just past and one just inside a range)
   * - mean-vectors
     - Under gated-idle the late and early views of the mean method take different held values per table, so
       one mean vector checked directly covers half the entries.
     - medium
     - Both mean vectors are simulated at every entry, the delay tables in CI and every table in the study run,
       and held to the value gate against the surrogate.
     - ``python -m ilex direct``; ``tests/test_training.py::test_montecarlo_and_direct_runs_against_the_stand_in``.
       The views take the worse of the two mean vectors' shifts at each entry (``python -m ilex views``).
   * - pending-kinds
     - A rule that fails CI on any accuracy row also fails on unbuilt rows such as supply and temperature as
       surrogate inputs, so CI would stay red.
     - medium
     - Every row's reason starts with its kind (``not built yet:``, ``miss:`` or ``tool:``), and only a row that
       says a check is not run in CI fails CI.
     - ``tests/test_pending.py`` and ``python -m ilex pending`` in ``.ci/run``. The spot check of committed study
       libraries is not built yet, because CI uses none so far.

Findings of the aged-library review
-----------------------------------

Five of the eight tables of DFFHQNx1 at tt missed the shift gate on their quantile-rank runs, so no aged library had
a clock-to-Q. The runs behind rows 23 and 24 of that review (Design review of the architecture, section Review of the
aged libraries after the quantile-rank misses) located the misses at the draws nearest 1 - q and in the pairs that
the model lacked. These rows take its seven findings.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - shift-gate-at-1-q
     - The shift gate at 1 - q. There a delay or slew shift lies between -3.8 and +1.0 ps and sums 0.55 to 8.3 ps
       of device changes that cancel, so its bound is 10 % of a small number or the 0.0178 ps floor. The first
       record's models missed on 33 of 48 such draws, and a model fitted at (5, 1) itself from 487 runs still
       missed fall_transition on 3 of 12. At q the same record's models passed on every table but fall_transition.
     - high
     - The late library takes every table at q, as the specification asks. The quantile-rank runs are made at q
       only, apart from the wrong-tail fault's table, whose runs at 1 - q show that its two tails lie far enough
       apart. The gate's bound and scope stay. The 1 - q shifts are reported, marked as not written.
     - ``python -m ilex quantile-rank`` in CI on gated-idle; the study run's 87 runs at q with the record of commit
       f9a4e2f, none of a written table past a gate (``results/quantile-rank/tt/``); the study report's
       least-aged tail table (``results/report/tt/``)
   * - pairs-by-interaction
     - Pairs were picked by how strongly each device moved a table alone. The strongest interactions at the
       neighbours of (5, 1), M0 with M12, M22 with M23, M10 with M11 and M11 with M18, were not modelled, and least
       squares moved them into the curves of weakly sampled devices.
     - medium
     - Pairs are picked by their measured interaction at screen entries, every pair among the twelve devices that
       move a class most alone, capped by count. The record of commit f9a4e2f picked 16 delay pairs, among them
       M0 with M12, M22 with M23, M10 with M11 and M11 with M18, and 8 setup and hold pairs. fall_transition at q
       then held the shift gate under gated-idle (0.323 ps against 0.567 ps) and under ten-year-always-on (0.530
       ps against 0.533 ps).
     - ``tests/test_training.py::test_a_strongly_interacting_pair_of_weak_devices_gets_a_product`` and the tests
       beside it; fall_transition's quantile-rank runs at q in CI
   * - playback-one-sided
     - A library that takes hold_rise and hold_fall at q from the worse held value asks one vector for both, and
       the study run's playback met neither (20.9 % for normal, 23.8 % for cpe and 3.829 ps on a 0.874 ps shift
       for mean under gated-idle). signoff's 5 % or 2 ps check of delays runs on that netlist.
     - high
     - The solve is two-sided on delays and slews and one-sided on setup and hold, whose playback values need only
       lie at or below the library's. The aged sign-off configurations name setup and hold in ``differs``, so
       signoff still checks that the cell works at each. The early library's netlist has no shift.
     - ``tests/test_playback.py`` (the one-sided targets just past their limit and the gap's sign in both orders);
       ``results/playback/tt/``, where every late library but cpe's meets its targets (``playback-held-values``);
       SIGNOFF PASS on ``signoff/study-aged.toml`` in the study run
   * - whole-groups
     - A missed table broke its arc. With fall_transition left out, CLK to QN was written without it, and OpenSTA
       took a slew of 0 for QN falling and moved the next flop's hold time from 6.656 to 11.448 ps, with a warning
       that fails signoff's Liberty check.
     - high
     - A timing group is written whole or left out whole, and the library's header comment names each arc left
       out with the table that missed and its error.
     - ``tests/test_views.py::test_a_missed_table_takes_its_whole_group_out`` and
       ``test_a_library_with_a_missed_table_has_no_group_for_its_arc``;
       ``tests/test_sta.py::test_a_library_with_a_missed_table_reads_with_no_warning``
   * - library-names-with-cell
     - Libraries named ``ilex_CORNER_CONFIGURATION_METHOD`` clash once a second cell is aged: OpenSTA warns
       "library already exists" when the counter reads the aged DFFHQNx1 and ICGx2 of one corner.
     - high once ICGx2 is aged
     - The name holds corner, configuration, method, view and cell
       (``ilex_tt_gated_idle_cpe_late_DFFHQNx1_ASAP7_75t_R``).
     - ``tests/test_sta.py::test_aged_libraries_of_two_cells_read_together_with_no_warning``, which also shows the
       warning for names without the cell; the views step reads each library alone and each pair together
   * - hold-on-fresh-delays
     - Hold timed with aged delays. At (5, 1) the late clock-to-Q at q rises more than the hold at q (cell_fall
       +15.55 ps against hold_fall +7.74 ps for cpe under gated-idle), so hold slack would grow with ageing, most
       for cpe, and the counter would rank cpe safest for hold.
     - high
     - The early library, read with ``-min``, takes the fresh delays and slews and the aged setup and hold at q. The
       aged clock-to-Q below fresh at 1 - q is a listed miss in ``signoff/pending`` with its measured figures.
     - ``tests/test_sta.py::test_an_aged_pair_moves_clock_to_qn_by_the_late_shift_and_hold_keeps_the_fresh_one``
       (a two-flop path: the max arrival moves by the late table's shift at that slew and load, and the min
       arrival is the fresh one); the pending row ``ilex:aged:DFFHQNx1_ASAP7_75t_R:tt:early-tail``. The counter's
       hold table comes with the counter, which is not built yet.
   * - study-budget
     - 18 records at 300 CPU-min are 90 CPU-h, and the study about 125 CPU-h before sign-off, about 200 at the
       first record's 548 CPU-min. A screen of all 276 pairs at both screening entries would add 186 CPU-min a
       record.
     - medium
     - The pair screen is capped by count, 66 pairs per class, and the record states its cost by kind of run and
       class. The record of commit f9a4e2f cost 258.0 CPU-min (75.5 of delays and 182.5 of setup and hold, the
       screen 5.0 and 16.4), with aged searches started 0.05 ps either side of their prediction and the
       constraint one-device runs started from earlier waves (``aged-search-creep``, ``constraint-waves``).
     - the record's ``ngspice`` cost table (``python -m ilex training``), named in the README's budget table

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - delay-timestep-stop
     - Delay runs with a maximum step of exactly 0.5 ps stopped with "timestep too small" at the stop time in 2 of
       49 entries of DFFHQNx1 at tt, and the plain netlist did the same. No stop time we tried between 1.26 and
       1.305 ns passed for one of them.
     - medium
     - The maximum step is 0.4 ps. With 0.49 ps and 1 ps that entry passed at six stop times each. The cause inside
       ngspice is not known, so a run that fails this way is still an error for its entry and never given a value.
     - The step study now sets the step (1 ps at every slew) and ``abstol = 1e-10`` removed the other "timestep too
       small" stops we saw (``gate-source-abstol``). ``make sample`` runs all 49 delay entries and 196 constraint
       searches, and the failure record ``build/fresh/CORNER/CELL.failed`` names any entry that fails.
   * - stopped-clock-run
     - A delay run whose clock never moves took 102 s in ngspice, where a normal run takes 3 s. Runs have no time
       limit, because every limit is a count.
     - low
     - None. The flow never writes a stopped clock, and such a run still ends and fails on its measures. The test
       of an output that never switches holds D instead.
     - ``tests/test_characterise.py::test_output_that_never_switches``
   * - training-entries
     - Training and confirmation both use only the four corners and the centre of each 7 by 7 table. With the
       indices scaled to -1..1, slew squared and load squared are 1 at every corner and 0 at the centre, so a fit
       cannot tell curvature in slew from curvature in load, and the other 44 entries are never checked.
     - high
     - Training adds the four mid-edge entries. Confirmation also measures entries that training never used, among
       them entries in the first and last intervals of both axes, under the same gate. This case was reasoned from the
       architecture, not simulated, because the surrogate was not built then.
     - Superseded by the per-entry surrogate (``per-entry-models``), which models the delay tables at every entry
       but the unseen ones and setup and hold on a 5 by 5 subset. Monte Carlo runs at (5, 1) in CI and at (1, 5)
       and (5, 1) in the study run (``surrogate.UNSEEN_ENTRIES``).
   * - icg-gclk-window
     - ICGx2 setup and hold judged only by GCLK's level at a fixed time after the clock edge. At tt (20 ps
       edges, 2.88 fF, ENA falling before CLK rises) ENA 34.442 ps before CLK's 50 % crossing gives a full
       0.7 V GCLK pulse within the clock-high time, yet GCLK is still below 10 % of VDD 100 ps after the edge,
       so that step would be judged a blocked cycle. Between 34.442 and 34.43 ps the same holds. At 0.001 ps
       resolution the peak jumped from 0.006 V to 0.7 V, so no runt of intermediate height was seen.
     - high
     - For the clock gate, GCLK is judged over the whole clock-high time: a blocked cycle passes only if its
       peak stays below the low slew threshold, and an enabled cycle only if it gives one full pulse within
       the push-out limit.
     - Built in the setup and hold capture of a clock gate (``ilex/characterise/capture.py``). The probe that
       showed the case was rewritten: at commit cb2d14e its own deck (0.4 ps step, CLK high for 300 ps) gave a late
       full pulse at 33.6020 ps and a runt of 0.218 V at 33.6021 ps, so runts do occur. It now bisects the fresh
       step's own setup capture, where ENA 34.28125 ps before CLK leaves a 0.225 V runt.
       ``tests/test_gate.py::test_runt_fails_the_setup_step``, the judgement at its limits in
       ``tests/test_gate.py``, and ENA's setup against a sweep (``test_enable_setup_agrees_with_a_sweep``).
   * - held-value-stress
     - A gated register is aged for one held value, but the counter's bits hold both. With DFFHQNx1's clock
       held low at tt, 16 of its 24 devices change stress state between storing 0 and storing 1 (D held at the
       stored value), among them the output nFET M11 (stressed while QN is low) and the output pFET M23
       (stressed while QN is high). One stress run per gated phase would leave half the bits optimistic.
     - high
     - In each gated phase, the stress run simulates the cell for both held values, the cell is aged for each, and
       each view takes the worse of the two results per entry.
     - Built: ``python -m ilex ageing`` runs the gated phase of gated-idle for both held values and ages the cell for
       each (Ageing a cell, section Aged arcs at the reference entry). ``tests/test_stress.py`` checks one held run.
       The views take the worse of the two at each entry (``python -m ilex views``, and ``tests/test_views.py``,
       which picks it in both orders). The run that showed the case is
       ``python tests/cases/held_state_stress.py``.
   * - shift-gate
     - The unseen-point gate of 5 % or 2 ps on the aged value lets through an error as large as the shift that the
       study compares. With a 40 ps fresh delay, a 3.0 ps true cpe shift and a surrogate that predicts 1.6 ps in the
       tail, every run passes while the difference between methods is wrong by 1.4 ps. This follows from the gate's
       own bounds.
     - high
     - The 5 % or 2 ps gate stays. A second gate compares predicted and simulated shift on the quantile-rank
       runs, within 10 % of the simulated shift, with a floor at the measured simulation noise of that entry.
     - ``ilex/montecarlo.py`` and ``tests/test_montecarlo.py`` (each bound just past, both orders of the worst pick, a
       doubled and a flipped shift). The noise floor is measured by ``python -m ilex noise-floor`` (0.0178 ps for
       delays and slews, 0.0467 ps for setup and hold with the code of commit 6941682). The gate now stands on the
       quantile-rank runs (``shift-gate-runs``), which CI runs (``python -m ilex quantile-rank``), and
       ``ilex/gates.py`` holds both gates.
   * - constraint-search-budget
     - The CI budget left out the setup and hold searches in training and confirmation. At 4 constraint tables
       times 5 entries times 11 steps of 0.37 s, plus 5 delay runs of 3.78 s, one training sample takes about
       100 s, not 20 s, so 85 screening and training samples take about 142 CPU-min against 30.
     - medium
     - Each aged search starts at the fresh constraint and interpolates on push-out, at about three runs per entry
       (about 41 s a sample at 5 entries, 74 s at the 9 entries of ``training-entries``). The budget is recomputed
       with constraints included, and the CI sample counts are set from it before training is built.
     - The fresh search is built. Its measured cost per capture, transient and entry is in the README's budget table
       (``fresh-cell-cost`` has how it was brought within its row). The aged search is built (``aged-search``), and
       training costs far more than this row's estimate (``screening-training-cost``).
   * - interpolated-crossing
     - The shift gate on setup and hold. An aged setup 0.6 ps above fresh gets 0.06 ps of allowed error, but
       searches that stop at 0.1 ps can be 0.1 ps off with an exact surrogate, and a noise floor from halving the
       step is zero when both searches land in the same 0.1 ps cell (finding 11 of the second review).
     - high
     - A search's value is the push-out crossing interpolated inside its last bracket, held to a 0.01 ps search
       within 0.02 ps at one entry. The noise floor is one figure per class of table.
     - ``tests/test_constraint.py::test_crossing_against_a_finer_search`` and, for the aged search,
       ``tests/test_aged.py::test_aged_search_against_a_finer_search``. The shift gate and its noise floor are built
       (``shift-gate``).
   * - step-rule
     - The step rule against the budget's rates. At the 5 ps slew a 2 ps step moved the output slew by 0.13 ps
       (0.7 %), and a constraint compared by two 0.1 ps searches passes or fails by chance (finding 12).
     - medium
     - The rule is 0.05 ps or 0.2 %, whichever is larger, per slew, and constraints are compared on the
       interpolated crossing.
     - ``python -m ilex step-study``, whose run and choice are recorded in ``configs/ci.toml``, and
       ``tests/test_stepstudy.py`` for the bounds and the pick.
   * - ci-cpu-budget
     - The CI budget, recounted with four transients per entry and both held values in Monte Carlo, came to 138 to
       210 CPU-min against the 60 min limit (finding 13).
     - medium
     - One draw at one entry per training run, Monte Carlo at two unseen entries split over the held values,
       screening at two entries, and CI prints its ngspice CPU-minutes.
     - ``.ci/run`` prints the ngspice CPU-minutes of every run of ours (the ledger of ``ILEX_CPU_LEDGER``), and the
       README's budget table has the measured figures. CI now fits from the committed training record and runs
       Monte Carlo at (5, 1) only (``ci-budget-recount``).
   * - wrong-tail-fault
     - The planted wrong-tail fault. Quantile-rank draws taken at each view's own rank send a wrong view's runs to
       the same wrong tail, so ngspice agrees and the fault passes (finding 14).
     - medium
     - The draws are picked from the configuration's q and 1 - q by a sort that shares no code with the views.
     - ``quantilerank.nearest_ranks`` sorts the propagated shifts itself (``tests/test_quantilerank.py``), and the
       fault ``quantile-wrong-tail`` of ``signoff/sample-aged.toml`` swaps q and 1 - q where propagation takes its
       tails. ``make check-tail`` then propagates the fault's configuration afresh and holds the late view's
       setup_fall of cpe under ten-year-always-on at (5, 1) to its three runs nearest rank q. On a patched copy of
       commit f1febde it printed three FAIL lines, 21.1 to 21.3 ps against 3 ps, and on a clean tree three PASS
       lines, 0.18 to 0.40 ps.
   * - capture-history
     - A capture's clock-to-output near the setup boundary depended on the captures before it in the same
       transient. In a scratch run of the probe below on the slot timing of that time (not committed), six
       setup-fall captures at 0.46 ps gave 59.94 ps behind captures of their own kind and 60.05 ps behind
       setup-rise and hold-fall captures, at 2 ps and 0.4 ps steps alike. A clock that rested 65 ps instead of
       175 ps before the measured edge moved the same capture by 0.16 ps.
     - medium
     - Every capture first stores the other value and then its own, each with a clock pulse, and the clock rests
       at its idle level for 150 ps after its ramp before the measured edge. The delay is timed in the deck
       from the edge's crossing (a crossing time alone is printed to six digits, which is 0.01 ps past 1 ns).
       With that, all twelve captures of the probe give 59.899 to 59.900 ps at a 2 ps step.
     - ``python tests/cases/capture_history.py 2`` at commit 6a739c7, and
       ``tests/test_constraint.py::test_bisection_against_a_sweep``, whose sweep puts the captures of one table
       in an order that the search never uses.
   * - pwl-time-digits
     - PWL corners and measure times were written with six significant digits, so past 10 ns every corner was
       rounded to 0.1 ps, the search's own resolution, and runs longer than about 15 ns stopped with "timestep
       too small" at a clock corner.
     - medium
     - Times are written with twelve digits.
     - ``tests/test_constraint.py::test_deck_places_the_offsets`` (offsets in a transient past 10 ns within
       0.001 ps).
   * - gate-source-abstol
     - A 0.1 ps reference search of the step study stopped with "timestep too small; trouble with node
       xdut.vbti_m23#branch" near the setup boundary at the 320 ps slew. The branch is a wrapper's gate source,
       whose current is gate leakage of a few pA, so ngspice's default current tolerance of 1 pA held the step
       down.
     - medium
     - ``abstol = 1e-10`` in the configuration. The kept deck, rerun outside the flow with that option, ran to its end
       in about half the time, and the probe of ``capture-history`` gives the same delays to 0.001 ps in 5.0 and
       13.1 CPU-s against 8.7 and 21.1 CPU-s at the default.
     - ``python tests/cases/capture_history.py 2 1e-12`` against ``... 2 1e-10`` at commit 6a739c7, and the step
       study's reference runs, which now end.
   * - slot-timing
     - Setup and hold depend on the timing of the capture slot itself. At constrained and related slew 40 ps, a
       clock rest of 100, 150, 250, 400 and 800 ps before the measured edge gave setup rise 9.232, 9.302, 9.386,
       9.463 and 9.571 ps and hold rise -4.594, -4.681, -4.784, -4.881 and -5.026 ps, and an initialising pulse
       of 45, 60, 80 and 120 ps gave setup fall -1.731, -1.626, -1.542 and -1.428 ps. Neither had settled at
       the longest value tried, so a slot cut short to save time would move every value.
     - medium
     - The pulse (60 ps) and the rest (150 ps) are part of the definition of every fresh and aged value and are
       the same in every run. Only parts of the slot that moved the four values by at most 0.02 ps were cut: the
       data's set-up before each initialising pulse (50 to 30 ps, at most 0.019 ps), the gap between side events
       (40 to 15 ps, 0.0004 ps) and the probe's settling time after the measured edge (150 to 60 ps, 0.003 ps).
       What this memory can do to a value is bounded by the check of ``latch-history``.
     - ``python tests/cases/slot_timing.py HELD=100,150,250,400,800 PULSE=45,60,80,120`` and
       ``... INIT_SETUP=50,30 GAP=40,15 SETTLE=150,60`` at commit 7490756.
   * - fresh-cell-cost
     - The fresh DFFHQNx1 at tt took 54.5 ngspice CPU-min against the architecture's 20. The step study held
       1 ps at every slew where the budget assumed 2 ps, a capture spanned about 0.8 ns, and a search from its
       neighbours' values plus and minus 2 ps took 9.9 captures.
     - high
     - Each search starts at a value extrapolated from finished entries: a plane through the finished square off the
       centre's row and column (plus and minus 0.15 ps), the parabola through three entries on them (0.35 ps), the
       centre's value next to it (1 ps). The half-widths were set by replaying the bisection on the committed tables
       of the sample before this change, outside the repository. The step study judges captures by the constraints
       alone, which hold at 1.5 ps at the smallest and largest slew and at 3 ps at the middle one, and a slew between
       two studied ones takes the lesser step. The slot was shortened as ``slot-timing`` allows.
     - ``make sample`` at commit 7490756: 16.3 ngspice CPU-min, 1194 captures for 196 searches. The
       predictions by ``tests/test_constraint.py::test_prediction_*`` and ``tests/test_fresh.py``, the step rule
       by ``tests/test_characterise.py::test_max_step_between_unequal_neighbours``.
   * - duty-abstraction
     - The closed form of the thesis sees a switching gate as two levels and a duty factor, and misses its edges.
       Under the asymmetric test workload (1 GHz, 20 % clock duty, 25 ps edges) it put the aged CLK to QN 0.242 and
       0.292 ps below a reference chain that integrates the Markov equation over the gate waveforms, that is 5.2 % and
       11.5 % of the chain's ageing (rise, fall). With that chain as its reference, the duty check's first bound of
       10 % failed on the fall edge with the model as the thesis gives it.
     - medium
     - The check and the abstraction's error are split. The check compares the closed form with the reference
       chain over a square wave that it derives from each device's gate waveform, from the waveform's own VDD/2
       crossings interpolated between samples, at the time-weighted means of the bias above and below VDD/2. It
       shares no code with the stress summary, so a fault planted there is caught, and it holds the first bound of
       10 % of that chain's ageing. The closed form's error against the chain over the gate waveform is printed as
       a figure of its own and never fails the check. The abstraction itself stays as the thesis gives it. With
       ``python -m ilex check-duty`` at commit fa687bd, the check gave +0.13 % and +0.27 % of the chain's
       ageing (rise, fall) on the asymmetric workload and +0.21 % and -0.08 % on the symmetric one (the sample's 1 GHz at 50 % duty, data in half the cycles). The abstraction's error
       was -5.2 % and -11.5 % (-0.2417 and -0.2924 ps) on the asymmetric workload and -4.2 % and -5.1 % (-0.2036
       and -0.2690 ps) on the symmetric one. The same run on a copy patched with
       ``tests/faults/df_swapped.patch`` put the closed form 57 % and 248 % (2.4823 and 5.5525 ps) above the
       square-wave chain on the asymmetric workload, failing both edges, and 47 % and 6.5 % (2.1603 and 0.3216
       ps) above it on the symmetric one, where the clock's devices sit at DF 0.50 and the fall edge passes.
     - ``tests/test_checks.py`` (the square wave of a trapezoid against a hand calculation, unequal levels
       started high and started low, a bias that only touches VDD/2 and one just past it, and garbled waveforms,
       and ``test_duty_check_on_the_asymmetric_workload`` in ngspice), and ``make check-duty`` on both workloads,
       which must fail on a copy with ``tests/faults/df_swapped.patch`` applied.
   * - aged-search
     - The aged search as first planned, from the fresh value plus and minus 2 ps bisected to 0.1 ps, took 4 to 7
       transients at the centre entry under the mean shifts, and a 0.5 ps bisection with a linear crossing
       missed the 0.1 ps search by up to 0.070 ps against the 0.02 ps allowed.
     - high
     - The aged search (``constraint.Crossing``) estimates the crossing from the measured push-out margins
       (inverse quadratic through the three nearest, the line through two) and puts a pair of captures 0.1 ps
       apart around each estimate, so it ends on a bracket of at most 0.1 ps with a margin at both ends. It
       starts with a pair 0.25 ps either side of a predicted value. On the fresh centre entry's measured margin
       curves, replayed outside the repository with the search of commit 29c98af, that start took 2.5
       transients a table with predictions within 1 ps, against 2.9 for a pair at 0.05 ps and 3.2 at 0.5 ps.
     - ``tests/test_crossing.py`` (curved push-out, a far crossing, a failing end without push-out, the round limit
       just reached and just past) and ``tests/test_aged.py::test_aged_search_against_a_finer_search`` (within
       0.002 ps of a 0.01 ps search on all four tables at the centre entry, 4 transients from the fresh values). The
       training record's averages are in ``training-transients``.
   * - slow-edge-captures
     - At the largest slews one device alone at its largest draw moves a setup or hold by tens of ps (M0, the
       clock input nFET, at 84 mV: hold rise +42.5 ps at 320 and 320 ps; M14, the data input pFET, at 133 mV:
       hold fall -82.6 ps), because the switching point of an input stage moves against a slow edge. Two
       captures then broke the search: QN crossed before the clock's 50 % crossing, which ngspice's measure
       refused as out of interval, and a near-metastable QN was just past half-way at the probe, where the
       crossing measure failed at the window's end. Both stopped whole screening and training runs, and a
       search from the fresh value ran out of its 12 transients.
     - high
     - The capture's delay is measured from the start of its watch and the clock crossing's lead is taken off
       in Python, so an output ahead of the clock gets a negative delay and passes. An output past half-way but
       still more than 10 % of VDD from its rail at the probe, whose crossing measure failed, is a failed
       capture without a push-out, while a settled output with a failed measure stays an error. The aged search
       steps out by three spans, cuts a bracket whose failing end has no push-out in three, and may take 20
       transients.
     - ``tests/test_constraint.py::test_read_an_output_ahead_of_the_clock_crossing``,
       ``test_read_an_output_still_moving_without_a_crossing`` and ``..._with_a_crossing``; the screening run
       of ``python -m ilex screening`` with the code of commit 6941682 ran all 25 runs.
   * - geometric-grid
     - The surrogate as first built took each entry's position on the 0..6 grid as its index. The grids are
       geometric (5 to 320 ps, 0.72 to 46 fF), and a moved switching point shifts a constraint in proportion to
       the slew, so a model linear in the position could not follow a sensitivity that changes 6 times from
       the centre to the largest corner (M0 on hold rise: 6.95 and 42.46 ps).
     - medium
     - The model sees the index values, scaled linearly so that each axis's ends are -1 and 1
       (``surrogate.on_axis``). Positions are kept only where no axis is given.
     - ``tests/test_surrogate.py``
   * - screening-training-cost
     - Screening and training cost far more than their rows. Screening took 25.0 ngspice CPU-min against 8
       (25 runs at two entries, 60 s a run) and training 64.2 CPU-min against 24 (108 runs, 35.7 s a run,
       5.6 setup and hold transients per entry). A run costs 16.6 s at the centre and up to 54 s at
       (0, 6), where a slow related edge makes every capture long and the screening's guess of the shift is
       furthest off. With Monte Carlo on top, CI would need well over the 90 CPU-min of the architecture.
     - high
     - Not fixed for that surrogate, whose screening, training and Monte Carlo ran as steps outside CI. The
       per-entry surrogate replaced them with a committed record that CI fits from (``gates-in-ci``).
     - ``python -m ilex screening`` and ``python -m ilex training`` with the code of commit 6941682, and
       ``python -m ilex montecarlo`` at commit f1df09d. Superseded by the committed training record that CI fits
       from (``gates-in-ci``).
   * - first-fit-residuals
     - The first fit of the surrogate (per table, dv, dv x, dv y and dv squared of each active device, x and
       y, least squares) left residuals on its own runs of up to 11.4 ps on cell_rise, 16.3 ps on
       rise_transition and 2.0 to 3.9 ps on setup and hold. About a third to a half of the training runs are
       more than 10 % of their shift away. Devices that are inactive for one table still vary in training,
       because they are active for another, and the 5 % share is taken against the largest change of the
       table, which is at the (6, 6) corner, so devices that matter at small slews and loads are left out.
     - high
     - The form changed (``model-form``), after which the value gate held on seed 60 and the shift gate still
       missed on every table. That surrogate was replaced by the per-entry surrogate, whose misses stand in
       ``signoff/pending``.
     - ``python -m ilex fit`` on those training runs and ``python -m ilex montecarlo`` at commit f1df09d.
       Superseded by the per-entry surrogate (``per-entry-models``).
   * - aged-run-batches
     - The architecture's aged run is one deck in one ngspice process. A setup and hold search chooses each
       transient's offsets from the last one's margins, so its transients cannot be written into one deck in
       advance.
     - low
     - An aged run is one job of the pool in one worker's folder. Its delays are one transient per entry, and
       its four constraint tables share each transient of the search. Each transient is a separate ngspice
       batch process.
     - ``ilex/ageing/aged.py``
   * - screening-shift-gate
     - The shift gate against screening. A device held at its mean for a table still varies in every Monte Carlo
       sample, and its part of the shift is not in the surrogate. Taking each device's screened change as
       linear in its shift, the devices inactive for a table move it by 0.04 to 0.79 ps RMS over the 50 Monte
       Carlo samples (0.17 to 0.29 ps on setup and hold at the centre entry), and this alone is more than 10 %
       of the whole shift in 15 to 26 of the 50 samples for setup and hold at the centre entry. So with a 5 %
       share no surrogate of the active devices can meet the shift gate, however well it fits them.
     - high
     - Not fixed for that surrogate. The figures are a calculation on the screening record and the Monte Carlo
       shift vectors, not a simulation. The architecture's review then moved the shift gate to the quantile-rank
       runs and the model to every entry it predicts (``shift-gate-runs``, ``per-entry-models``).
     - ``python -m ilex screening`` with the code of commit 6941682 and ``python -m ilex montecarlo`` at commit
       f1df09d, whose records the calculation read. The per-entry surrogate keeps every device in its delay models
       and leaves out of a constraint model only the devices that move no constraint table at either screening
       entry (``constraint-movers``).
   * - model-form
     - The first form of the surrogate (dv, dv x, dv y and dv squared per device, x and y) did worse between
       training entries than on them. Fitted with one of the five inner training entries left out, its worst
       table had an RMS error of 2.90 ps there, and 28 left-out runs were past the value gate. Its dv squared
       followed the screening runs' single large shifts, and nothing but x and y carried the part of the
       devices held at their mean.
     - medium
     - The model takes dv, dv x and dv y per device, then x, y, x squared, y squared and x y (1.90 ps and 13
       runs in the same comparison; with dv x y added 2.07 ps and 11, with dv squared added 2.77 ps and 25).
       The form was chosen on the training runs alone, by the smallest worst RMS. The Monte Carlo points of
       seed 50 had already been seen when other forms were probed on them, so the confirmation now draws from
       seed 60.
     - The comparison of forms was run outside the repository on the stored runs of ``python -m ilex training``
       with the code of commit 6941682. Superseded by the per-entry surrogate (``per-entry-models``), whose
       confirmation draws from seed 70.
   * - cpu-ledger-speed
     - The test of the CPU ledger asserted that ngspice's own analysis time was above 0.5 s. On an 8-core machine
       it was 0.40 to 0.47 s, so ``make test`` failed on a clean clone with nothing wrong in the code. The test
       had set a figure of the machine's speed as a limit.
     - medium
     - The run is made long by its count of timepoints (a fifth of the configured maximum step) and the two
       figures are compared as a ratio (0.9 to 1.25) with no absolute floor or allowance. A probe on this
       machine showed that ngspice 45 as installed times its analysis on the clock, not as CPU time: pinned to
       one core beside a busy loop it printed 3.29 s of analysis where the kernel gave it 1.66 s of CPU. The
       two figures agree only while the run has a core to itself, as it has in CI, where the tests run one at
       a time.
     - ``tests/test_characterise.py::test_cpu_time_against_ngspice_own_figure``
   * - unknown-corner-cell
     - A corner given on the command line without a table in the configuration (``--corner sf``) ended in a
       Python traceback, and a cell without a description gave one message whether or not the kit has it.
     - low
     - Corners and cells from the command line are checked before any step runs, as strictly as the
       configuration's own lists, and the error names the known ones. A cell is told apart as one in the kit's
       netlist with no description yet or one the kit does not have. The configuration's own cells must have a
       description too.
     - ``tests/test_cli.py`` (an unknown corner for three steps, both kinds of unknown cell, nothing written)
       and ``tests/test_config.py``.
   * - missing-ngspice
     - With ngspice missing from PATH the fresh step failed every one of its 104 runs and entries, wrote the same
       message 104 times to the ``.failed`` file without naming ngspice in its summary, and deleted the last good
       library while keeping its ``.json``.
     - high
     - Every step that simulates checks ngspice, the OSDI file and the model card of each corner once before any
       run and stops with one error naming each missing part. A step's result files are written under temporary
       names and moved into place together once all are written (``ilex/outputs.py``), so a failed rebuild
       leaves the library and record of the last good run as they were, and only the ``.failed`` file is new.
     - ``tests/test_cli.py`` (ngspice missing, OSDI file and model card missing, a failed rebuild by a stand-in
       for ngspice whose every run fails, and the temporary files of a write that fails part way)
   * - step-progress
     - The fresh step ran 69 s and the ageing step 27 s without printing anything, and ``--help`` did not say
       what a step does.
     - low
     - Steps that run the pool print the runs done out of the total once per wave (a wave is as many runs as
       there are workers) and at the last run, counted in runs. Each step is a subcommand with its own
       description, and its help shows the default configuration.
     - ``tests/test_cli.py`` (progress once per wave and at the last run, the pool's progress lines, a step's
       help)
   * - package-structure
     - The ageing modules, the checks and Monte Carlo reached into the fresh step 29 times for bench and netlist
       building, ``surrogate.py`` imported two input checks back up from the ageing kinetics, and one module of
       620 lines held the search state, the capture deck, its reading, the entry runs and the prediction. Every
       new cell and method would have grown the same knots.
     - medium
     - Bench and netlist building live in ``ilex/characterise/bench.py``, the search in ``search.py`` and the
       capture deck and its reading in ``capture.py``, with ``constraint.py`` keeping the runs of one entry. The
       input checks are one module below every user (``ilex/inputs.py``), and the four deck templates start from
       one common opening. Behaviour is unchanged: the rendered decks were compared before and after the change
       and are identical, and the sample's Liberty rebuilds byte for byte in CI.
     - ``tests/test_structure.py`` (no import circle, the modules below the steps import no step, and nothing
       of the ageing path imports the fresh step), ``tests/test_spice.py`` (the common opening of every deck),
       ``tests/test_inputs.py``, and signoff's ``[[rebuilt]]`` in ``bash .ci/run``.
   * - delay-cross-rule
     - The delay tables modelled on the centre row and column, every other entry the row's shift plus the
       column's less the centre's. On six tail draws of the check (from each draw set the draw nearest the 99th
       percentile of its summed shift) the rule missed its bound of 0.1 ps at 8 of the 34 entries it does not
       model: cell_fall by up to 0.750 ps at (6, 6) on a shift of 6.2 ps and by 0.160 to 0.538 ps along the
       column of largest load from (0, 6) to (5, 6), cell_rise by 0.164 ps at (6, 6) and 0.109 ps at (5, 6), and
       fall_transition by 0.146 and 0.103 ps at (6, 0) and (6, 1), on the row of largest slew. The architecture's separability figure (within 0.05 ps) was
       measured on Monte Carlo samples at the two unseen entries only. Modelling rows and columns 3 and 6 still
       missed by 0.284 ps, and the 5 by 5 spline subsets by 0.40 ps.
     - high
     - The delay tables are modelled at every entry but the unseen ones, and each unseen entry is the mean of the
       four crosses through its neighbours. A delay run costs far less than a constraint entry (README, Budgets),
       so this adds about 85 CPU-min to the record. This departs from the architecture's thirteen modelled entries, which
       the architecture's review has not seen.
     - The rule check of ``python -m ilex fit`` on the record's check draws, each interior entry left out in
       turn (RMS 0.001 to 0.011 ps and worst 0.037 ps at 17 entries on the six check draws, training with the code of commit 8cd7c88), which fails the fit when past the bound; ``tests/test_surrogate.py`` and
       ``tests/test_rules.py``
   * - constraint-rule
     - The joining rule of setup and hold, settled on the two tail check draws of setup and hold before the
       designed runs: the cross missed by up to 4.858 ps (hold_fall RMS 1.360 ps), the 4 by 4 subset (indices 0,
       2, 4, 6) by 0.776 ps (RMS up to 0.323 ps), the 5 by 5 subset (0, 2, 4, 5, 6) over index positions by
       0.828 ps (RMS 0.046 to 0.259 ps), over index values by 0.649 ps (RMS 0.030 to 0.240 ps), and the subset
       0, 2, 3, 4, 6 by 0.815 ps.
     - medium
     - The 5 by 5 subset over the index values. Its RMS on hold_fall, 0.240 ps, is above the 0.2 ps expected of
       the shift at the unseen entries before any model error, so hold_fall may not reach it (``signoff/pending``).
     - ``build/surrogate/tt/DFFHQNx1_ASAP7_75t_R-rules.txt`` of the training run, and the rule check of
       ``python -m ilex fit``
   * - constraint-movers
     - At setup and hold entries away from the screening entries (0, 0) and (6, 6), only the devices that move a
       constraint table by 5 % of its largest change at either screening entry run alone, to keep the record
       within its budget. A device that moves setup or hold only at a middle entry is left out of the model there,
       and its part of a sampled shift stays in the residual.
     - medium
     - None yet. 16 of the 24 devices move a constraint table at a screening entry. The Monte Carlo shift
       errors at the unseen entries show what is left.
     - ``python -m ilex montecarlo`` in CI and in the study run
   * - training-transients
     - The record's designed constraint searches are to average at most two transients per entry. A search
       ends on a 0.1 ps pair around its estimate, so it takes two transients when the prediction lies within the
       first pair's 0.5 ps and a third when the first estimate misses the pair.
     - low
     - Not met. With predicted starts the first record's constraint searches averaged 3.86 transients per entry
       for levels, 3.02 for pairs and 3.24 for sampled draws, 3.46 over the three (the one-device runs, started
       from the screening line, 4.10). The record of commit f9a4e2f, with starts 0.05 ps either side and waves
       (``constraint-waves``), averaged 2.46 over every setup and hold search (zero runs 1.00, one-device 2.23,
       levels 2.40, pairs 2.71, sampled 3.36, check draws 3.16). The count stands in ``signoff/pending``.
     - The record's transient counts, summed by ``python -m ilex training``
   * - aged-settle-window
     - A delay level run at (3, 6), slew 40 ps and 46.08 fF, with one device at its training box's high edge: QN
       rose from 0.0013 V to only 0.619 V within the fresh window, so the run failed as not settled and stopped
       the training.
     - medium
     - An aged delay run that does not settle is made again once with four times the settling allowance, and
       fails if it still does not settle. Fresh runs keep their window.
     - ``tests/test_aged.py::test_an_unsettled_delay_run_is_made_again_with_a_longer_window`` and
       ``test_stretch_lengthens_only_the_settling_allowance``
   * - failed-level-runs
     - M18 alone at its training box's high edge, 200.2 mV, at the 20 setup and hold entries with a related slew of
       at most 160 ps: the capture deck found QN high before its first capture, so the cell did not capture, and
       the training stopped. At 320 ps it captured. No draw of the study reaches 200.2 mV, which is the box's 10 %
       widening above the largest draw, and whether the largest draws make the cell fail too was not run.
     - medium
     - A level run that fails is kept in the record as failed, with its error, and left out of the fit. A device
       with fewer levels at an entry gets a square without a cube, or only its linear term. Every other kind of
       run that fails still fails the training. M18 above its 99th percentile is therefore extrapolated by a
       square at those entries, and the row stands in ``signoff/pending``.
     - ``tests/test_training.py::test_a_failed_level_run_is_kept_out_of_the_fit`` and
       ``test_a_failed_run_of_another_kind_fails_the_step``; the record's ``failed_runs``
   * - quantile-rank-misses
     - The shift gate on the quantile-rank runs at the draws nearest 1 - q. There a delay or slew shift of
       DFFHQNx1 at (5, 1) lies within a few tenths of a ps of zero, so its bound is the 0.0178 ps floor, while the
       surrogate was up to 0.4 ps off, mostly 0.1 to 0.3 ps too high, as the Monte Carlo samples at (5, 1) had
       shown (cell_fall over-predicted on every sample). The first run with every table written missed on 35 of
       150 runs in cell_rise, cell_fall, rise_transition, fall_transition and setup_rise.
     - high
     - Not fixed in the model at 1 - q. The five tables were left out of every view until the libraries took
       every table at q and the runs at 1 - q went (``shift-gate-at-1-q``). With pairs picked by their
       interaction (``pairs-by-interaction``) every table of gated-idle meets both gates at q.
     - ``python -m ilex quantile-rank --config configs/ci.toml`` with the code of commit ff68490 (the misses), and
       the same step in CI on every table at q
   * - fault-table-listed
     - The wrong-tail fault's own runs, setup_fall of cpe under ten-year-always-on at (5, 1), missed the shift gate
       at 1 - q (0.243 and 0.130 ps against 0.047 ps). The fault had first taken cell_rise, whose runs held both
       gates, and moved to setup_fall when cell_rise was left out of every gated-idle view.
     - medium
     - setup_fall was left out of the ten-year-always-on views and its misses listed. Since the runs at 1 - q went
       (``shift-gate-at-1-q``), the fault's runs at q are judged like any other and hold both gates (0.263 ps
       against 2.087 ps), and its three runs at 1 - q only show the spread that the fault needs (20.740 ps against
       twice 3 ps). The fault keeps setup_fall.
     - ``python -m ilex quantile-rank`` in CI, with the code of commit 43305a3 for the first figures and the
       record of commit f9a4e2f for the later ones
   * - playback-targets
     - The architecture puts the playback vector's targets on the delay tables alone, but every delay table is
       left out of the views (``quantile-rank-misses``), which would leave no target. A target of a thousandth of a
       ps also cannot be met within 10 % by any vector, and it ruled the solve's relative gaps.
     - medium
     - The targets are every written table at its modelled entries, and a gap within the noise floor of the
       table's class counts as met where that is larger than 10 %, as in the shift gate.
     - ``tests/test_playback.py::test_floor_lets_a_near_zero_target_be_met``; ``python -m ilex playback``
   * - playback-early-views
     - No early view's playback vector meets its targets. The view takes hold_rise and hold_fall each at its own
       0.99865 quantile, and one vector cannot sit there for two tables (20.9 % for normal, 23.8 % for cpe). The
       mean method's early view takes hold_rise from held 0 and hold_fall from held 1, so neither mean vector comes
       near both (16.2 ps off with held 0's).
     - medium
     - The gap per table was reported and stood in ``signoff/pending``. For the mean method under gated-idle the
       solve also tries a vector that lies device by device between the two held values' vectors, which brought
       the worst gap from 16.2 to 3.8 ps. The early library now keeps the fresh delays and slews and its netlist
       has no shift, and the late one's setup and hold are one-sided targets (``playback-one-sided``), so the case
       is gone.
     - ``python -m ilex playback`` in CI and the study run (``results/playback/tt/``);
       ``tests/test_playback.py::test_between_meets_a_target_that_neither_end_meets``
   * - view-without-delays
     - With every delay table left out, the views' writer built a timing group with no table in it, which is not
       valid Liberty. A view with every table left out would also have been written as a cell with no timing.
     - low
     - A timing group with no table is left out, and a view with no table is not written and has no playback.
     - ``tests/test_views.py::test_a_library_with_a_missed_table_has_no_group_for_its_arc`` and
       ``test_a_view_without_delay_tables_has_no_clocked_timing_group``
   * - propagation-cost
     - Propagation of 6 draw sets of 10^5 draws, run on the uncommitted tree that became commit ff68490 before
       its model change, took 3.9 min wall and 25.4 CPU-min on this machine's 8 cores,
       because each entry model built its feature matrix for every batch and the linear algebra ran on every
       core for small matrices.
     - low
     - The entry model sums its terms without building the matrix (the same values to 1e-9 ps), and every step
       runs its linear algebra on one thread. One batch of 20000 draws went from 6.8 to 1.6 s on one thread (a
       profile of one batch on that tree and on ff68490), and the whole step took 1.5 min at ff68490.
     - ``tests/test_surrogate.py`` (the model's predictions); ``python -m ilex propagate``
   * - capture-pulse
     - DFFHQNx3 stored nothing in a capture slot. Its kit Liberty gives a minimum high clock pulse of 63 ps, and
       the slot's initialising pulses are 60 ps, so QN kept its power-up level and every setup and hold search of
       the cell's first step study failed before its first capture.
     - high
     - A cell description can set its own initialising pulse, and DFFHQNx3's is 120 ps, which lies within the
       range that ``slot-timing`` measured on DFFHQNx1. Every other cell keeps 60 ps, so no value already written
       moves.
     - ``tests/test_scan.py::test_dffhqnx3_capture_pulse`` (60 ps stores nothing, 120 ps does); the step study
       and the fresh run of DFFHQNx3
   * - scan-conditions
     - A scan pin's setup and hold depend on the levels of the other two data pins. At constrained and related
       slew 20 ps, SE's setup rise is 24.46 ps with D high and SI low and -1.75 ps with D low and SI high (the
       committed SDFLx1 library, fresh run of commit 6de0d84), so a single group taken in the second side state
       would be 26 ps too optimistic in the first.
     - high
     - Each data pin of SDFLx1 is searched in the side states of the kit's conditions and written as a group with
       that ``when``, and a group without a condition takes the larger value of the two at every entry. The
       fresh step holds our list of groups to the kit's.
     - ``tests/test_arcs.py`` (the senses of every condition, the list against the kit's, the larger of two tables
       in both orders); ``tests/test_scan.py::test_scan_constraints_against_a_sweep``; ``signoff run
       signoff/study-fresh.toml``
   * - scan-side-states
     - SDFLx1's CLK to QN has one table in Liberty but four side states (the captured value through D or
       through SI, with the other data pin at either level), and signoff compares each delay with the slowest
       state that the group allows.
     - low
     - The delay runs are made in all four states and each entry takes the largest. The states' spread is kept in
       the fresh record.
     - ``make study``, the record's ``side_state_spread_ps``; ``signoff run signoff/study-fresh.toml``
   * - steps-per-cell
     - The configuration held one set of maximum steps, DFFHQNx1's, for every cell. Against the 0.1 ps
       reference, DFFHQNx3's captures at its smallest slew were 0.054 ps off at 1 ps, where DFFHQNx1's step is
       1.5 ps, and SDFLx1's delays and slews were 0.050 and 0.053 ps off at 1 ps at the two smaller slews, where
       DFFHQNx1's is 1 ps. Both bounds are 0.05 ps.
     - medium
     - The steps are kept per corner and cell in ``[steps.CORNER.CELL]``, each set by the cell's own step study,
       and a cell without them at a corner does not run. Tests of cells that have no study yet name DFFHQNx1's
       steps themselves.
     - ``results/step-study/``; ``tests/test_arcs.py::test_bench_without_studied_steps``; the steps cases of
       ``tests/test_config.py``
   * - latch-second-settle
     - The second simulation of D to Q, one edge per run on the plain netlist, started its edge 200 ps after
       power-up and gave DLLx1's and DHLx2's D to Q rise 0.097 and 0.093 ps earlier than the fresh run, whose
       edge comes after 500 ps (the test on the tree of commit ea72110).
     - low
     - The fresh deck's 500 ps is kept, and the second simulation starts its edge after the same time, where the two
       agree within 0.012 ps (the same test at commit cc53a28).
     - ``tests/test_latch.py::test_d_to_q_against_a_second_simulation``
   * - x2-load-grid
     - Every table takes the load grid of the header's template, 0.72 to 46.08 fF, while the kit's Liberty gives
       its x2 and x3 cells (DFFHQNx3, DHLx2, ICGx2) a grid and ``max_capacitance`` up to 92.16 fF. A timer reading
       our library extrapolates those cells' delays above 46.08 fF.
     - medium
     - Every step reads the header through ``kit.cell_header``, which replaces the delay template's loads by the
       cell's own grid in the kit's Liberty (the same for every delay and slew table of the cell, or an error).
       The three cells' step studies and fresh runs were made again on their grids, and DFFHQNx1's grid is the
       template's, so the CI sample is unchanged.
     - ``tests/test_kit.py`` (the grid of an x1 and an x2 case cell, unequal grids in one cell, a grid of the wrong
       length, a garbled one and a missing cell, and the kit's six cells); ``signoff run
       signoff/study-fresh.toml``
   * - step-study-timestep
     - The step study's 0.2 ps candidate stopped on ngspice's "timestep too small" in a setup and hold transient
       for SDFLx1 and ICGx2 at the smallest slew, at the start of a data edge, and for DHLx2 at the largest slew,
       inside a clock edge. The study's rule, under which a failed run holds nothing, leaves that slew undecided.
     - medium
     - No fix yet. The configurations take the rule's step over the candidates that ran, and each cell stands in
       ``signoff/pending`` with its figures.
     - ``results/step-study/``
   * - aged-search-creep
     - A hold_fall search of DFFHQNx1 at (4, 4), slews of 80 ps, with M14 alone at its 99th percentile, started
       15.5 ps below its crossing on a flat push-out. Each round's estimate from the three captures nearest the
       bracket's middle fell on the failing side, and the search crept from 5.6 to 8.1 ps in 0.1 to 0.2 ps steps
       until its limit of 20 transients stopped the training.
     - high
     - After a round whose captures all fell on one side, the search also captures the bracket's middle. On the
       measured margins the search closes in 9 rounds, where it took 23 before.
     - ``tests/test_crossing.py::test_a_flat_pushout_from_a_far_start_closes_within_the_round_limit`` (the
       measured margins, which fail without the change); the record of commit f9a4e2f, with no such failure
   * - training-store-code
     - An interrupted training goes on from the runs folder's store, which was keyed by the simulation settings
       and the fresh tables only. A store made by other decks or another search would have been taken into a new
       record as if the current code had made it.
     - medium
     - The store is keyed by a digest of the measurement code too (the fresh step's modules, the decks, the aged
       run, the wrapper and the ngspice driver).
     - ``tests/test_training.py::test_training_runs_again_when_the_measurement_code_changes`` and
       ``test_the_measurement_digest_covers_the_search_and_the_decks``
   * - constraint-waves
     - The setup and hold one-device runs away from the screening entries started from the screening changes
       taken along the line between (0, 0) and (6, 6), which is far from an off-diagonal entry. In the record of
       commit 61d297e their starts were 0.28 ps off at the median and 4.0 ps at the 90th percentile, the runs
       took 4.07 transients, and the record cost 309.6 CPU-min against 300. Levels were started from the 99th
       percentile's change scaled by the level, 1.38 ps off at the median.
     - medium
     - The one-device runs go in waves outward from (0, 0) on the 5 by 5 subset, each started by the fresh
       search's plane, parabola or line rule from the device's changes at earlier waves (0.029 ps at the median
       and 0.26 ps at the 90th percentile on that record's values). A level starts from its device's change scaled
       as at the nearest entry of an earlier wave (0.34 ps at the median).
     - the record of commit f9a4e2f: one-device runs 2.23 transients, levels 2.40, 258.0 CPU-min in all
   * - playback-held-values
     - Under gated-idle the late library takes cell_rise and rise_transition from held 0 and cell_fall and
       fall_transition from held 1. No vector drawn from one held value's marginals reaches both: the normal late
       library's best was 36.4 % off every delay and slew table at |z| 27.
     - high
     - The solve also tries the larger of the two held values' shifts, device by device at the same z. The
       normal late library then meets every target at |z| 4.56. The cpe late libraries do not (10.083 % of the
       shift under gated-idle and 10.407 % under ten-year-always-on at the least overshoot inside the training box,
       ``playback-box``), and stand in ``signoff/pending``.
     - ``tests/test_playback.py::test_envelope_reaches_targets_that_need_one_table_from_each_held_value`` and the
       tests beside it; ``results/playback/tt/``
   * - playback-box
     - The cpe late library's playback vector left the training box (|z| 16, every device at its far cpe tail),
       where the surrogate extrapolates. signoff found CLK to QN fall at 68 ps in ngspice against the library's
       61.65 ps (slew 10 ps, 0.72 fF) and failed the arcs check of both cpe late libraries.
     - high
     - Every shift of a playback vector stays inside the training box. signoff then passed every arc of the
       twelve study libraries.
     - ``tests/test_playback.py::test_a_solve_inside_the_box_stops_at_its_edge`` and the z-range tests;
       ``signoff run signoff/study-aged.toml`` in the study run
   * - early-below-fresh
     - The mean method's early libraries took setup and hold shifts below zero (7 entries of hold_rise under
       gated-idle, 12 of setup_rise and 21 of setup_fall under ten-year-always-on), which the unshifted early
       netlist cannot meet. signoff found the cell losing its value at -29.8 ps against the library's -31.8 ps
       (setup_fall, CLK 160 ps, D 20 ps).
     - medium
     - The early library's setup and hold never go below fresh, and its header comment counts the entries kept at
       fresh. The random methods have no such entry at q.
     - ``tests/test_views.py::test_the_early_view_keeps_setup_and_hold_at_or_above_fresh``; SIGNOFF PASS on
       ``signoff/study-aged.toml`` in the study run
   * - ten-year-hold-fall
     - hold_fall of ten-year-always-on at (5, 1): the surrogate was 0.33 to 0.63 ps below ngspice on 5 of 6
       quantile-rank runs at q (shifts of 3.3 to 4.9 ps), past the shift gate. The same table holds under
       gated-idle (0.288 ps against 0.757 ps).
     - medium
     - Not fixed. The hold group is left out of both ten-year-always-on libraries of every method and stands in
       ``signoff/pending`` with its error. The Monte Carlo shift RMS of hold_fall at (5, 1), 0.540 ps under
       gated-idle, points at the same entry.
     - ``python -m ilex quantile-rank --config configs/study.toml`` with the record of commit f9a4e2f;
       ``[views.left_out]`` of ``configs/study.toml``
   * - slsqp-margin
     - SLSQP ended a hair outside active limits: the cpe late library 0.04 % past the 10 % limit at nine targets
       and 0.002 ps above a setup target, and the mean vector's own shift 1e-13 ps above its one-sided targets.
     - low
     - The limits handed to SLSQP are tightened by 0.1 % of their width (of the target for a one-sided one), and
       a one-sided target counts as met up to 1e-6 ps above it.
     - ``tests/test_playback.py::test_one_target_reaches_the_nearer_edge`` and
       ``test_a_one_sided_target_at_the_mean_vectors_own_shift_is_met``
   * - help-traceback
     - ``python -m ilex --help`` ended in a traceback, because the playback step's help held a bare ``%``, which
       argparse reads as a format.
     - low
     - The help says "percent", and a test asks every step's help and the top help.
     - ``tests/test_cli.py::test_top_help_and_every_step_help_end_cleanly``
   * - workers-affinity
     - ``workers = 0`` took every CPU of the machine, so a process pinned to fewer CPUs (``taskset``, a CI runner)
       started more ngspice runs than it had cores.
     - low
     - ``workers = 0`` means the CPUs that the process may run on (``os.sched_getaffinity``).
     - ``tests/test_cli.py::test_no_workers_means_the_cpus_this_process_may_run_on``
   * - ss-settle
     - At ss DFFHQNx1's delay window at 46.08 fF ended with QN at 84 % of VDD, and a capture's probe came with QN
       at 47 %, so the step study's delay runs at that load and its relaxed captures at 5 ps all failed ("did not
       rise and settle", "the relaxed fall capture did not switch"). The allowances after a measured edge had been
       sized at tt, where clock-to-QN is 1.5 to 1.6 times faster and the rise slew at 46.08 fF 1.65 times.
     - high
     - Each ``[corner.NAME]`` table gives a ``settle`` factor that multiplies both allowances, 1 at tt and ff and
       1.75 at ss. tt and ff write the same decks as before.
     - ``tests/test_aged.py::test_corner_settle_multiplies_both_allowances``; the step study of DFFHQNx1 at ss with
       the code of commit 5a08fdc, in which no run failed
   * - ss-initialising-pulse
     - At ss a capture's 60 ps initialising pulse is 1.13 times DFFHQNx1's minimum pulse width in the kit's Liberty.
       In the cell aged by ten-year-always-on it stored nothing, and the ageing step's reference entry failed with
       QN at 0.63 V before the first capture.
     - high
     - The corner's ``settle`` factor also stretches the initialising pulses and their data lead (105 and 52.5 ps
       at ss).
     - ``tests/test_aged.py::test_corner_settle_stretches_the_initialising_pulses``; ``python -m ilex ageing`` at
       ss with the code of commit 5a08fdc
   * - corner-step-timestep
     - At ss and ff the step study's 0.2 ps candidate stopped on "timestep too small" in a setup and hold transient
       at one slew or more of every cell but DHLx2 at ff and DLLx1 at ff (all three slews of DFFHQNx3 and DHLx2 at
       ss), as it did at tt for three cells.
     - medium
     - No fix yet, as for ``step-study-timestep``. The study configuration takes the rule's step over the
       candidates that ran, and each cell and corner stands in ``signoff/pending`` with its figures.
     - ``results/step-study/``
   * - icg-ss-hold-step
     - ICGx2 at ss, slews of 40 ps: hold_rise held at no candidate step. Its values at 0.2 to 3 ps lie within
       0.017 ps of one another and 0.062 to 0.079 ps from the 0.1 ps reference, so the reference is the odd one
       out, on the blocked-cycle rule that judges GCLK alone (architecture, Fresh characterisation).
     - low
     - The captures at that slew take 2 ps, at which the other three tables hold, and the row stands in
       ``signoff/pending``.
     - ``results/step-study/ICGx2_ASAP7_75t_R-ss.txt``
   * - icg-ss-se-hold
     - ICGx2 at ss: SE's hold_rise at related slews of 320 ps passed at -100.253 ps and failed at -99.953 ps, the
       more relaxed offset (constrained 10 ps), and the same at constrained 320 ps, so the search stopped and the
       fresh run wrote no library. The blocked cycle is judged on GCLK alone, whose peak flips within 0.5 ps of the
       enable's timing (architecture, section Fresh characterisation).
     - high
     - Not fixed. ICGx2 is left out of the ss libraries, judged at tt and ff by its own signoff configuration, and
       stands in ``signoff/pending`` with its failing entries. The storage-node rule that the architecture gives
       the blocked cycle is the next change to this judgement.
     - ``results/fresh/ss/ICGx2_ASAP7_75t_R-failed.txt``; ``python -m ilex fresh --config configs/study.toml
       --corner ss`` with the code of commit 5a08fdc
   * - sdfl-ff-timestep
     - SDFLx1 at ff: the SE setup and hold search at constrained 5 ps and related 40 ps stopped on ngspice's
       "timestep too small" at 3.26 ns, with the 2 ps capture step that the step study's rule gave the undecided
       5 ps slew, and the six entries of that row that it predicts were not run, so the fresh run wrote no library.
     - high
     - Not fixed. SDFLx1 is left out of the ff libraries, judged at tt and ss by its own signoff configuration, and
       stands in ``signoff/pending`` with its failing entries.
     - ``results/fresh/ff/SDFLx1_ASAP7_75t_R-failed.txt``; ``python -m ilex fresh --config configs/study.toml
       --corner ff`` with the code of commit 5a08fdc
   * - ledger-test-under-load
     - ``tests/test_characterise.py::test_cpu_time_against_ngspice_own_figure`` compares a run's CPU seconds with
       the analysis time that ngspice prints, which ngspice 45 takes from the clock. With CI run beside the study's
       fresh runs on the same 8 cores the ratio was 0.68 against its lower bound of 0.9, and CI failed.
     - low
     - Not fixed. The test holds only on a machine that gives the run a core of its own, as its docstring says, so
       CI is run on an otherwise idle machine.
     - the clean-clone CI run of commit 5312385, beside the study's fresh runs
   * - latch-history
     - DLLx1 at ss: hold_fall along 320 ps data slew 3.1 to 4.0 ps optimistic after toggling data, because every
       capture had one history.
     - high
     - Values are checked under toggled and open histories and searched again beyond the bound.
     - ``tests/test_history.py``, ``check-histories``
   * - flip-flop-open
     - DFFHQNx1 and DFFHQNx3 at ss: setup_rise at related 320 ps up to 2.26 ps optimistic, clock idle; flip-flops
       went unchecked open.
     - medium
     - Flip-flops are checked open; the operating point tries 100 uV tolerance.
     - ``tests/test_history.py``, ``check-histories``
