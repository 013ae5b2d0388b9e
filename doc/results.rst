Results and budgets
===================

Every figure here comes from our own ngspice runs or from ``signoff`` on the libraries they wrote, and each names
the run or commit that made it. The headline figures and the budget table are in the README. This document holds the
rest: the kit comparison per cell and table, the checks of the fresh flow, the step study, the confirmation of the
ageing path and the surrogate, and the detail behind the budget rows.

Kit median error
----------------

The kit median error is the median over a cell's entries of our value's error against the kit's shipped Liberty.
``signoff`` holds it to 25 % on the delays and slews and does not judge the setup and hold tables.

On the sample (``signoff run signoff/sample-fresh.toml`` on the sample of commit 7490756) the kit median error of
DFFHQNx1 at tt is 4.2706 % over its 196 delay and slew entries, and 20.372 % over its four constraint tables.

The table below is from ``signoff run signoff/study-fresh.toml`` on the committed libraries, which gave SIGNOFF PASS
on all six cells. DFFHQNx1 and SDFLx1 come from ``python -m ilex fresh --config configs/study.toml`` at commit
6de0d84, and the other four from the same command per cell with the code of commit 45f290a and the steps that
``configs/study.toml`` gives them. The medians are taken from the run's ``models/reference.tt.csv`` over the entries
with a nonzero kit value. Over all six cells the delays and slews are 3.988 % off (signoff's own figure).
The setup and hold of DLLx1, DHLx2 and ICGx2, here and at ss and ff, are those of their libraries built again with
the history check (section Capture histories below), from ``signoff run signoff/study-fresh.toml --only
logic,liberty,arcs,reference`` and the same on ``study-fresh-icgx2.toml`` with the code of commit 0bc12a9, whose
four groups passed (arcs 216 of 216 and 54 of 54). Those of SDFLx1 at tt and ss, built again with the check left
open, are from ``signoff run signoff/study-fresh-sdflx1.toml`` with the code of commit d184760, which gave SIGNOFF
PASS (arcs 96 of 96); its delays and slews did not change. DFFHQNx1's and DFFHQNx3's medians at ss are the same on
their rebuilt libraries (``signoff run signoff/study-fresh.toml --only logic,liberty,arcs,reference``, the same
commit, four groups passed, arcs 216 of 216).

==========  ==================  =========  =========  ===============  ===============  ==================
Cell        Delays and slews,   cell_rise  cell_fall  rise_transition  fall_transition  Setup and hold,
            % (entries)         %          %          %                %                % (entries)
==========  ==================  =========  =========  ===============  ===============  ==================
DFFHQNx1    4.271 (196)         5.09       6.84       2.39             4.00             20.20 (195)
DFFHQNx3    4.233 (196)         5.28       7.18       2.77             3.90             18.89 (195)
SDFLx1      4.168 (196)         4.76       6.07       2.43             4.02             8.44 (1762)
DLLx1       3.965 (392)         4.57       5.00       2.18             3.77             18.51 (196)
DHLx2       3.920 (392)         5.13       5.39       2.19             3.63             13.26 (196)
ICGx2       3.680 (196)         5.13       4.21       2.12             3.71             9.29 (784)
==========  ==================  =========  =========  ===============  ===============  ==================

The latches have two delay arcs each. DLLx1 is 4.01 % off on CLK to Q and 3.84 % on D to Q, and DHLx2 3.97 % and
3.88 %. Of the constraint tables, DFFHQNx1's rise_constraint is 32.73 % off and its fall_constraint 15.32 %, and
SDFLx1's 9.55 % and 7.23 % (10.67 % and 11.72 % before its values were checked left open). ICGx2's setup tables are
3.37 % off and its hold tables 45.85 %, because with our rule a blocked cycle stays blocked with ENA rising up to
36.45 ps before CLK at slews of 20 ps, where the kit's hold rise is 21.59 ps (Characterising a cell, section Clock
gate).

At ss and ff the tables below come from ``signoff run`` on ``signoff/study-fresh.toml``, ``study-fresh-icgx2.toml``
and ``study-fresh-sdflx1.toml`` with the libraries of ``python -m ilex fresh --config configs/study.toml`` at each
corner with the code of commit 5a08fdc, which gave SIGNOFF PASS at every corner. ICGx2 has no library at ss, because
its fresh run failed on three SE hold entries, and SDFLx1 none at ff, because ngspice stopped one SE entry with
"timestep too small" (``signoff/pending``). Over the cells built at the corner the delays and slews are 6.385 % off
at ss and 2.370 % at ff (the median over the runs' reference tables). The same runs rebuilt all six cells at tt, and
each library matched the committed one above bit for bit.

At ss:

==========  ==================  =========  =========  ===============  ===============  ==================
Cell        Delays and slews,   cell_rise  cell_fall  rise_transition  fall_transition  Setup and hold,
            % (entries)         %          %          %                %                % (entries)
==========  ==================  =========  =========  ===============  ===============  ==================
DFFHQNx1    6.605 (196)         6.74       8.82       3.94             6.59             13.34 (196)
DFFHQNx3    6.444 (196)         7.04       9.13       4.66             6.04             14.41 (196)
SDFLx1      6.434 (196)         6.27       7.95       4.02             6.47             7.02 (1762)
DLLx1       6.114 (392)         6.01       7.21       3.59             6.54             14.36 (196)
DHLx2       6.387 (392)         6.64       8.04       3.61             6.38             13.40 (196)
==========  ==================  =========  =========  ===============  ===============  ==================

At ff:

==========  ==================  =========  =========  ===============  ===============  ==================
Cell        Delays and slews,   cell_rise  cell_fall  rise_transition  fall_transition  Setup and hold,
            % (entries)         %          %          %                %                % (entries)
==========  ==================  =========  =========  ===============  ===============  ==================
DFFHQNx1    2.854 (196)         3.97       5.42       1.32             2.24             27.71 (195)
DFFHQNx3    2.899 (196)         3.95       5.80       1.49             2.45             22.01 (195)
DLLx1       2.276 (392)         3.64       3.59       1.25             1.95             19.61 (196)
DHLx2       2.210 (392)         4.12       3.99       1.25             1.89             14.61 (196)
ICGx2       2.186 (196)         4.27       2.87       1.15             1.88             12.15 (784)
==========  ==================  =========  =========  ===============  ===============  ==================

Checks of the fresh flow
------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Check
     - Result
     - Run
   * - CLK to QN at slew 10 ps and 2.88 fF, the zero-shift wrapper against the plain netlist (limit 0.01 ps)
     - rise 64.3844 against 64.3844 ps, fall 64.6357 against 64.6357 ps
     - ``make check-wrapper`` at commit 7987223 (0.4 ps step, side edges as ramps)
   * - the same entry with 50 mV on every pFET, the wrapper against ``dvtshift = 0.05`` on a copy of the pFET card
       (limit 0.1 %)
     - rise 72.8839 against 72.8839 ps, fall 70.7569 against 70.7569 ps
     - the same run
   * - the same two checks at ss (0.63 V, 100 C) and ff (0.77 V, 0 C), each on its corner's model card and header
     - ss: zero shift rise 96.9659 and fall 100.1648 ps against the same, 50 mV rise 111.8100 and fall 111.5228
       ps against the same. ff: zero shift 45.6390 and 45.2719 ps, 50 mV 50.5985 and 48.3522 ps, each against
       the same to 0.0001 ps. The shift slows QN by 14.84 and 11.36 ps at ss and 4.96 and 3.08 ps at ff
     - ``python -m ilex check-wrapper --corner tt --corner ss --corner ff`` with the code of commit bf4f85c, and
       ``tests/test_checks.py::test_wrapper_against_second_simulations`` at each corner
   * - pin capacitance of CLK and D (rise, fall), the greatest over the side states
     - CLK 0.4695 and 0.4696 fF, D 0.5490 and 0.5482 fF
     - ``make sample`` at commit 7490756
   * - CLK rise capacitance, the deck's measure against the charge integrated from the driver's current waveform
       (limit 5 %)
     - 0.4696 against 0.4697 fF (-0.02 %)
     - the calculation of ``tests/test_characterise.py::test_capacitance_against_the_driver_charge``, run at commit
       4dd1752
   * - DFFHQNx1 setup and hold at constrained and related slew 20 ps, bisected, against a sweep of the data edge in
       0.1 ps steps (limit 0.2 ps)
     - setup rise 9.2192, setup fall 0.2321, hold rise -4.4046, hold fall 13.3480 ps. The sweep's first passing
       offset equals hold rise and is 0.1 ps higher for the other three, whose capture at the bisected value fails
       by a push-out margin below 1e-4
     - ``tests/test_constraint.py::test_bisection_against_a_sweep`` at commit 7490756
   * - setup rise at the same entry, the interpolated crossing of the 0.1 ps search against a 0.01 ps search
       (limit 0.02 ps)
     - 9.2192 against 9.2200 ps
     - ``tests/test_constraint.py::test_crossing_against_a_finer_search``, the same run
   * - SDFLx1 CLK to QN, the largest difference between its four side states (the table takes the largest)
     - 0.147 ps (cell_fall), slews 0.014 ps
     - the fresh run of commit 6de0d84, ``side_state_spread_ps`` of its record
   * - SDFLx1 at constrained and related slew 20 ps, bisected, against a sweep of the data edge in 0.1 ps steps
       (limit 0.2 ps)
     - SE setup rise when ``D * !SI`` 24.4697 against 24.4697 ps, SI hold rise when ``!D * SE`` 12.7640 against
       12.7640 ps. The sweep passes from the bisected value up and fails 0.1 ps below it
     - ``tests/test_scan.py::test_scan_constraints_against_a_sweep`` at commit 6de0d84
   * - DFFHQNx3 capture with the slot's 60 ps initialising pulse and with 120 ps
     - 60 ps stores nothing (QN is at its power-up level before the capture), 120 ps stores and captures
     - ``tests/test_scan.py::test_dffhqnx3_capture_pulse`` at commit 6de0d84
   * - DLLx1 and DHLx2 (latch rule) at slews of 20 ps and 0.72 fF, bisected, against the sweep (limit 0.2 ps)
     - DLLx1 setup rise 11.464, setup fall 3.154, hold rise -8.011, hold fall 0.716 ps. DHLx2 1.180, 19.934, 2.921
       and -11.762 ps. The sweep's first passing offset equals the bisected value at all eight
     - ``tests/test_latch.py::test_latch_sweep_agrees`` with each latch's own steps, at commit cc53a28
   * - D to Q of DLLx1 and DHLx2 at slew 20 ps and 2.88 fF, the fresh run against a second simulation (one D edge
       per run on the plain netlist at a 0.1 ps step, crossings subtracted in Python, limit 0.1 ps)
     - DLLx1 rise 36.547 against 36.546 ps, fall 39.833 against 39.836 ps. DHLx2 rise 33.944 against 33.943 ps,
       fall 38.992 against 39.004 ps. Slews within 0.02 ps
     - ``tests/test_latch.py::test_d_to_q_against_a_second_simulation`` at commit cc53a28
   * - ICGx2 ENA setup at slews of 20 ps and 1.44 fF, bisected, against a sweep of the ENA edge in 0.1 ps steps
       (limit 0.2 ps)
     - setup rise 43.674 against 43.674 ps, setup fall 34.306 against 34.306 ps, relaxed CLK to GCLK 20.228 ps
     - ``tests/test_gate.py::test_enable_setup_agrees_with_a_sweep`` at commit cc53a28
   * - ICGx2 runt case, ENA falling 34.28125 ps before CLK at the same entry
     - GCLK peaks at 0.2250 V (between the slew thresholds, 0.07 and 0.63 V) and the setup step fails it. At
       34.25 ps the peak is 0.6137 V, and 34.3125 ps gives a blocked cycle (0.0020 V)
     - ``python tests/cases/icg_runt.py`` and ``tests/test_gate.py::test_runt_fails_the_setup_step`` at commit
       cc53a28
   * - ICGx2 CLK to GCLK, the largest difference between its three enabled side states
     - 0.0019 ps (cell_rise)
     - the fresh run of ICGx2 with the code of commit 45f290a, ``side_state_spread_ps`` of its record
   * - DLLx1 at ss, hold_rising fall_constraint at constrained slew 320 ps and every related slew, searched with a
       0 stored in the cycle before and D rising while the latch is open (toggled), against the library (limit 5 %
       or 2 ps)
     - the library of commit 757cc42 was 3.55 to 4.30 ps optimistic (-41.407 against -37.112 ps at related 5 ps,
       24.035 against 27.585 ps at 320 ps). The rebuilt library takes the toggled values, equal to the search at
       all seven
     - ``tests/test_history.py::test_dllx1_ss_hold_fall_holds_for_toggling_data``, on the library of commit
       757cc42 and on the rebuilt one

The QN fall at the wrapper check's entry is about 1.4 ps later than the 63.274 ps of the issue's figure, and the
pFET shift moves it by the same 6.12 ps. Our input edge is the header's driver waveform, whose tail is slower than a
straight ramp of the same 10 to 90 % time.

Capture histories
-----------------

Each fresh latch and clock gate was built again with its setup and hold checked under the toggled and open
histories (Characterising a cell, section Capture histories). Every other entry of these libraries is bit for bit
that of the library before, and the table below counts the values taken under another history and gives the largest
move. DHLx2 at ss and ICGx2 at ff took none, so their libraries are unchanged.

=======  ======  ===========================================  ==============================================  =========
Cell     Corner  Values taken under another history           Largest move, ps (entry: constrained, related)   CPU-min
=======  ======  ===========================================  ==============================================  =========
DLLx1    tt      setup_rise 16 open, hold_fall 10 toggled     setup_rise 27.749 to 41.872 (5, 320)             34.0
DLLx1    ss      setup_rise 18 open, hold_fall 22 toggled     setup_rise 37.859 to 57.044 (20, 320)            21.4
DLLx1    ff      setup_rise 9 open, hold_fall 3 toggled       setup_rise 23.917 to 30.611 (5, 320)             27.4
DHLx2    tt      setup_fall 3 open                            setup_fall 29.809 to 32.980 (5, 320)             23.5
DHLx2    ss      none                                         none                                             21.7
DHLx2    ff      setup_fall 2 open                            setup_fall 19.869 to 22.279 (5, 320)             29.1
ICGx2    tt      SE setup_fall 2 open                         setup_fall 36.673 to 38.730 (40, 320)            54.7
ICGx2    ff      none                                         none                                             100.6
=======  ======  ===========================================  ==============================================  =========

The libraries are those of ``python -m ilex fresh --config configs/study.toml`` with the code of commit 8cea714
(DLLx1 and DHLx2) and b008ace (ICGx2), up to 13 workers side by side on the 8 cores, and the CPU-minutes are each
run's ngspice total. Left open for good, a latch's setup moves most on one data edge (D rising for DLLx1, D falling
for DHLx2), by up to 19.2 ps at small data slews and the largest clock slew. After toggling data DLLx1's hold of D
falling moves by 2.0 to 4.3 ps. A table can step by up to the bound between an entry taken under another history
and its neighbour.

The flip-flops were then checked left open by ``python -m ilex check-histories --config configs/study.toml`` with
the code of commit 95d6f06, and each library with a value beyond the bound was built again by ``python -m ilex
fresh --config configs/study.toml`` with the same code, two runs of four workers side by side. In each rebuilt
library the numbers that differ from the old one are the values its record took under open, with their copies in
SDFLx1's groups that have no ``when`` (a comparison script run outside the repository). DFFHQNx1 and DFFHQNx3 at
tt and ff held, and their libraries are unchanged (``results/histories/CORNER/CELL.txt``). SDFLx1 has no library at
ff.

========  ======  ===========================================  ========================================  =======
Cell      Corner  Values taken under open                      Largest move, ps (entry: constrained,     CPU-min
                                                                related)
========  ======  ===========================================  ========================================  =======
DFFHQNx1  tt      none of 196 (check)                          none                                      3.2
DFFHQNx1  ss      setup_rise 3                                 setup_rise -3.578 to -1.349 (80, 320)     7.9
DFFHQNx1  ff      none of 196 (check)                          none                                      3.6
DFFHQNx3  tt      none of 196 (check)                          none                                      3.2
DFFHQNx3  ss      setup_rise 3                                 setup_rise -2.690 to -0.428 (80, 320)     10.2
DFFHQNx3  ff      none of 196 (check)                          none                                      28.9
SDFLx1    tt      217 of 1176: D setup_fall 95, SE setup_fall  D setup_fall when !SE * SI 22.259 to      123.0
                  27 and setup_rise 46, SI setup_fall 49       27.946 (320, 320)
SDFLx1    ss      231 of 1176: D setup_fall 98, SE setup_fall  D setup_fall when !SE * SI 56.804 to      76.0
                  34 and setup_rise 41, SI setup_fall 58       63.547 (160, 5)
========  ======  ===========================================  ========================================  =======

The CPU-minutes are the check's for a library that held and the fresh run's, check included, for one built again.
DFFHQNx3's check at ff took 28.9, because the first four settings of an open run found the point of none of its
hold_rise runs in the probe of Characterising a cell, section Capture histories.

Left open, DFFHQNx1 and DFFHQNx3, whose master is open while the clock rests low, move on D rising, by 2.06 to 2.26
ps at constrained 40 to 160 ps and related 320 ps. SDFLx1, whose master is open while the clock rests high, moves
where the data its master follows falls (D or SI falling, SE falling with SI high, SE rising with D high), at nearly
every entry of D, by 2.05 to 6.74 ps. No hold value moved beyond the bound. ``tests/test_history.py`` searches
DFFHQNx1's setup rise at ss along related 320 ps left open in CI. On the library before, the values at constrained
40, 80 and 160 ps were 2.056, 2.229 and 2.212 ps short; on the rebuilt one these three are within 0.001 ps, and the
other four are 1.55 to 1.89 ps short, within the bound.

Step study
----------

``python -m ilex step-study`` picks the maximum step per slew (5, 40 and 320 ps) by the rule of Characterising a
cell, section Maximum step. Delays and slews must stay within 0.05 ps or 0.2 % of a 0.1 ps reference, and setup and
hold captures within 0.05 ps. The table gives the chosen steps at the smallest, middle and largest slew, each with its
error against the reference.

.. list-table::
   :header-rows: 1
   :widths: 12 36 30 22

   * - Cell
     - Delay, slew and capacitance runs
     - Setup and hold captures
     - Run
   * - DFFHQNx1
     - 1 ps at every slew (0.043, 0.044 and 0.043 ps off). At 1.25 ps the errors were 0.080, 0.086 and 0.076 ps
     - 1.5, 3 and 1.5 ps (0.038, 0.038 and 0.0495 ps off). At 2 ps the smallest and largest slew were 0.073 and
       0.084 ps off, and at 5 ps the middle one 0.081 ps
     - ``python -m ilex step-study`` at commit 7490756, ``results/step-study/DFFHQNx1_ASAP7_75t_R-tt.txt``
   * - DFFHQNx3, on its own load grid (1.44 to 92.16 fF)
     - 1 ps at every slew (0.0420, 0.0367 and 0.0322 ps off). At 1.25 ps 0.0600, 0.0565 and 0.0605 ps
     - 1.5, 5 and 1.25 ps (0.0326, 0.0396 and 0.0356 ps off)
     - ``python -m ilex step-study --cell DFFHQNx3_ASAP7_75t_R --workers 3`` with the decks of commit 45f290a,
       ``results/step-study/DFFHQNx3_ASAP7_75t_R-tt.txt``
   * - SDFLx1
     - 0.5, 0.5 and 1 ps (0.011, 0.011 and 0.037 ps off). At 1 ps the two smaller slews were 0.050 and 0.053 ps
       off
     - 2, 2 and 1.5 ps (0.032, 0.025 and 0.029 ps off)
     - ``python -m ilex step-study --cell SDFLx1_ASAP7_75t_R`` with the decks of commit 6de0d84,
       ``results/step-study/SDFLx1_ASAP7_75t_R-tt.txt``
   * - DLLx1
     - 0.5, 1 and 0.5 ps (0.0148, 0.0418 and 0.0155 ps off)
     - 0.5, 8 and 1.5 ps (0.0073, 0.0354 and 0.0436 ps off)
     - ``python -m ilex step-study --cell DLLx1_ASAP7_75t_R --workers 3`` with the decks of commit 0bd4238,
       ``results/step-study/``
   * - DHLx2, on its own load grid
     - 0.5, 0.5 and 1 ps (0.0180, 0.0191 and 0.0498 ps off)
     - 1.25, 1.5 and 2 ps (0.0492, 0.0457 and 0.0477 ps off)
     - ``python -m ilex step-study --cell DHLx2_ASAP7_75t_R --workers 3`` with the decks of commit 45f290a,
       ``results/step-study/``
   * - ICGx2, on its own load grid
     - 0.5 ps at every slew (0.0119, 0.0165 and 0.0172 ps off)
     - 2 ps at every slew (0.0255, 0.0175 and 0.0285 ps off)
     - ``python -m ilex step-study --cell ICGx2_ASAP7_75t_R --workers 3`` with the decks of commit 45f290a,
       ``results/step-study/``

At ss and ff every cell was studied again with the code of commit 5a08fdc (ss) and the decks of commit 002586c (ff,
whose decks 5a08fdc leaves as they were), two to four studies side by side with 3 to 6 workers each on the 8 cores,
beside the fresh runs. The last column is the study's ngspice time.

.. list-table::
   :header-rows: 1
   :widths: 14 34 38 14

   * - Cell, corner
     - Delay, slew and capacitance runs
     - Setup and hold captures
     - CPU-min
   * - DFFHQNx1, ss
     - 1.5, 1.25 and 1.25 ps (0.0631, 0.0383 and 0.0356 ps off)
     - 2, 3 and 2 ps (0.0460, 0.0182 and 0.0372 ps off). At 40 ps the 0.2 ps candidate stopped on "timestep too small"
     - 53.9
   * - DFFHQNx1, ff
     - 0.5 ps at every slew (0.0189, 0.0180 and 0.0135 ps off)
     - 1.25, 2 and 1 ps (0.0348, 0.0115 and 0.0392 ps off). At 320 ps the 0.2 ps candidate stopped on "timestep too small"
     - 41.6
   * - DFFHQNx3, own load grid, ss
     - 1.5, 2 and 1.5 ps (0.0586, 0.0619 and 0.0429 ps off)
     - 2, 5 and 2 ps (0.0430, 0.0339 and 0.0334 ps off). At every slew the 0.2 ps candidate stopped on "timestep too small"
     - 75.9
   * - DFFHQNx3, own load grid, ff
     - 0.5 ps at every slew (0.0161, 0.0127 and 0.0156 ps off)
     - 1.5, 3 and 1 ps (0.0456, 0.0288 and 0.0355 ps off). At 320 ps the 0.2 ps candidate stopped on "timestep too small"
     - 40.9
   * - SDFLx1, ss
     - 1.25, 1.5 and 1.25 ps (0.0451, 0.0615 and 0.0338 ps off)
     - 3, 2 and 3 ps (0.0376, 0.0292 and 0.0282 ps off). At 5 and 40 ps the 0.2 ps candidate stopped on "timestep too small"
     - 84.1
   * - SDFLx1, ff
     - 0.5 ps at every slew (0.0194, 0.0176 and 0.0209 ps off)
     - 2, 2 and 1.5 ps (0.0384, 0.0390 and 0.0500 ps off). At 5 ps the 0.2 ps candidate stopped on "timestep too small"
     - 59.0
   * - DLLx1, ss
     - 1 ps at every slew (0.0424, 0.0357 and 0.0395 ps off)
     - 1.5, 5 and 1.5 ps (0.0179, 0.0331 and 0.0294 ps off). At 320 ps the 0.2 ps candidate stopped on "timestep too small"
     - 36.7
   * - DLLx1, ff
     - 0.5 ps at every slew (0.0269, 0.0168 and 0.0193 ps off)
     - 1.5, 1.5 and 1 ps (0.0481, 0.0397 and 0.0367 ps off)
     - 25.3
   * - DHLx2, own load grid, ss
     - 1 ps at every slew (0.0466, 0.0418 and 0.0446 ps off)
     - 2, 5 and 1.5 ps (0.0391, 0.0479 and 0.0313 ps off). At every slew the 0.2 ps candidate stopped on "timestep too small"
     - 37.6
   * - DHLx2, own load grid, ff
     - 0.5 ps at every slew (0.0275, 0.0221 and 0.0224 ps off)
     - 1, 1.25 and 1.25 ps (0.0431, 0.0407 and 0.0436 ps off)
     - 30.4
   * - ICGx2, own load grid, ss
     - 0.5, 0.5 and 1.25 ps (0.0080, 0.0068 and 0.0432 ps off)
     - 3, 2 and 2 ps (0.0485, 0.0376 and 0.0432 ps off, the middle one over the three tables that hold; hold_rise held
       at no candidate, icg-ss-hold-step). At 5 ps the 0.2 ps candidate stopped on "timestep too small"
     - 64.5
   * - ICGx2, own load grid, ff
     - 0.5 ps at every slew (0.0286, 0.0158 and 0.0202 ps off)
     - 1.5, 0.5 and 3 ps (0.0324, 0.0062 and 0.0330 ps off). At 5 ps the 0.2 ps candidate stopped on "timestep too small"
     - 48.5

The twelve studies took 598.4 CPU-min. Every slew where the 0.2 ps candidate stopped takes the rule's step over the
candidates that ran and stands in ``signoff/pending``.

DLLx1, DHLx2 and ICGx2 were each run three side by side. The rule left the smallest slew of SDFLx1 and ICGx2 and the
largest of DHLx2 undecided, because the 0.2 ps candidate's search stopped on "timestep too small" there. Those slews
take the rule's step over the candidates that ran, and they stand in ``signoff/pending``.

Ageing and the surrogate
------------------------

The gates and their bounds are those of Aged runs and the surrogate, section Confirmation, and the runs behind the
Monte Carlo, quantile-rank and playback figures are described there and in Aged libraries and their sign-off. Unless a
row says otherwise, the figures come from the study run with the training record of commit f9a4e2f.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Check
     - Result
     - Run
   * - aged search against a 0.01 ps search, setup and hold at the centre entry with 40 mV on every pFET and 20 mV
       on every nFET (limit 0.02 ps)
     - 10.9145 against 10.9151, -0.4506 against -0.4516, -5.4159 against -5.4141 and 16.1930 against 16.1930 ps, in
       4 transients from the fresh values
     - ``tests/test_aged.py::test_aged_search_against_a_finer_search`` on the tree of commit e459087
   * - surrogate against one direct run, the CLK to QN shift at (1, 5) with the same shifts (limit a quarter of the
       simulated shift)
     - cell_rise 19.812 against 19.947 ps, cell_fall 12.273 against 12.625 ps (the first surrogate gave 22.286 and
       16.417 ps)
     - ``tests/test_aged.py::test_surrogate_against_a_direct_run``, fitted from the training record of commit
       8cd7c88
   * - joining rules on the training record's check draws, the worst error at the entries they do not model
     - delays: every seen entry with the neighbour rule 0.037 ps against the 0.1 ps bound (RMS 0.001 to 0.011 ps),
       the centre cross 0.750 ps. Setup and hold: the 5 by 5 spline over index values 0.649 ps (RMS 0.030 to
       0.240 ps)
     - ``python -m ilex training --config configs/study.toml`` at commit f9a4e2f,
       ``results/surrogate/tt/DFFHQNx1_ASAP7_75t_R-rules.txt``
   * - shift RMS of the surrogate at the unseen entries, 50 cpe samples of gated-idle (expected at most 0.2 ps)
     - delays and slews 0.061 to 0.131 ps at (1, 5) and 0.041 to 0.111 ps at (5, 1). Setup and hold 0.180 to
       0.243 ps and 0.064 to 0.540 ps. Over 0.2 ps are setup_rise (0.243 ps) and setup_fall (0.233 ps) at (1, 5)
       and hold_fall (0.540 ps) at (5, 1). The first record gave 0.069 to 0.303 ps on the delay tables, the
       highest on cell_fall at (5, 1)
     - ``python -m ilex montecarlo --config configs/study.toml``, 19.2 CPU-min, ``results/montecarlo/tt/``
   * - Kolmogorov-Smirnov test of the same samples' shifts against the propagated draws (level 0.01)
     - p-values 0.179 to 0.997, none below the level
     - the same run
   * - value gate on every Monte Carlo value and on both mean vectors at all 49 entries of every table
     - no value past its bound. On the mean vectors the worst were 0.163 ps of 4.017 ps (cell_fall) and 1.159 ps
       of 3 ps (hold_fall), and on the samples 0.256 ps of 4.552 ps (cell_fall) and 1.162 ps of 3 ps (hold_fall)
     - the same run, and ``python -m ilex direct --config configs/study.toml`` (196 runs, 17.5 CPU-min),
       ``results/direct/tt/``
   * - quantile-rank runs at (5, 1) with all tables written, at q and at 1 - q (both gates)
     - the shift gate missed on 35 of 150 runs, all but two at 1 - q. The runs at 1 - q have since gone, apart
       from the wrong-tail fault's spread runs
     - ``python -m ilex quantile-rank`` with the code of commit ff68490
   * - quantile-rank runs at (5, 1) at q on the written tables, gated-idle and ten-year-always-on
     - 87 runs in 3.6 CPU-min, 0 comparisons of written tables past a gate. The tightest was the shift gate of
       fall_transition in the ten-year-always-on cpe library, 0.530 ps against 0.533 ps, and under gated-idle
       fall_transition passes. The fault's setup_fall spread 20.740 ps between q and 1 - q against twice 3 ps. The
       hold group of ten-year-always-on is left out, because 5 of 6 runs of hold_fall at q had missed the shift
       gate (0.629 ps against 0.494 ps for normal, 0.569 ps against 0.352 ps for cpe)
     - ``python -m ilex quantile-rank --config configs/study.toml``, ``results/quantile-rank/tt/``
   * - playback vectors, the surrogate shift of each written table at its modelled entries against the late
       library's (delays and slews within 10 % or the noise floor, setup and hold at or below)
     - the mean and normal late libraries met every target under both configurations. The cpe ones were 10.1 %
       (gated-idle) and 10.4 % (ten-year-always-on) off on the delays and slews at the least overshoot. The early
       libraries' netlists have no shift
     - ``python -m ilex playback --config configs/study.toml``, ``results/playback/tt/``
   * - sign-off of the twelve aged libraries against their playback netlists
     - SIGNOFF PASS, with 12 of 12 libraries rebuilt, 84 of 84 liberty checks, 12 of 12 logic checks and 156 of 156
       arcs
     - ``signoff run signoff/study-aged.toml`` on the libraries and netlists of the study run
   * - hand check of a library entry with one cpe device (eta 2 mV, N_T 4), the propagated quantile against the
       exact distribution function (limit 2 %)
     - the late entry within 2 % at two entries. The exact quantile at 1 - q is 0, as the atom at zero requires, and
       the early library takes no delay shift
     - ``tests/test_propagate.py::test_one_device_cpe_view_entry_against_the_exact_distribution``
   * - wrong-tail check on a patched copy (late setup_fall of cpe under ten-year-always-on at (5, 1), limit 3 ps)
     - FAIL at 21.153, 21.126 and 21.347 ps. The clean tree passed at 0.210, 0.183 and 0.404 ps
     - ``python -m ilex check-tail`` on the tree of commit f1febde (first training record), patched and clean
   * - record runs simulated again (limit the noise floor of the class)
     - 16 values of 4 runs, each within 0.0000 ps
     - ``python -m ilex recheck --config configs/study.toml``

Budget detail
-------------

The README's Budgets table gives every budget with its measured figure and the run that made it. The rows below add
the breakdown of the larger ones, from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Item
     - Detail
     - Run
   * - constraint capture, DFFHQNx1
     - one offset of one table, 1194 for the four tables, at a step of 1.5 ps at most entries
     - ``make sample`` at commit 7490756 (8 workers)
   * - constraint entry, DFFHQNx1
     - four tables and two relaxed captures, about 24 captures
     - the same run
   * - ageing step
     - both configurations, 5 stress runs, a fresh and 3 aged reference entries
     - ``python -m ilex ageing`` at commit b93437e
   * - fresh DFFHQNx3 at tt
     - delay runs 1.53 s each, constraint entries 17.7 s each (1184 captures in 263 transients), with 120 ps
       initialising pulses on its own load grid. On the header's grid with 0.5 ps captures at the smallest slew it
       took 26.5 CPU-min, where DFFHQNx1 took 12.3 CPU-min in the same run
     - ``python -m ilex fresh --config configs/study.toml --cell DFFHQNx3_ASAP7_75t_R`` with 3 workers and the code
       of commit 45f290a. The 26.5 and 12.3 CPU-min are from ``python -m ilex fresh --config configs/study.toml``
       at commit 6de0d84 (8 workers)
   * - fresh SDFLx1 at tt
     - 196 + 56 runs and 294 entries (six conditions of three pins). Delay runs 2.63 s each, capacitance runs
       2.97 s, constraint entries 14.2 s each (7210 captures in 1554 transients)
     - ``python -m ilex fresh --config configs/study.toml`` at commit 6de0d84 (8 workers)
   * - fresh DLLx1 at tt
     - delay runs 1.25 s each, constraint entries 16.3 s each (1398 captures in 396 transients)
     - ``python -m ilex fresh --config configs/study.toml --cell DLLx1_ASAP7_75t_R --workers 3`` with the decks of
       commit 0bd4238 and the steps of ea72110, beside a step study and another fresh run
   * - fresh DHLx2 at tt
     - delay runs 1.33 s each, constraint entries 11.3 s each (1440 captures in 437 transients)
     - the same command for DHLx2 with 2 workers and the code of commit 45f290a, beside the fresh runs of DFFHQNx3
       and ICGx2 (3 workers each)
   * - fresh ICGx2 at tt
     - 147 + 20 runs and 98 entries (ENA and SE). Delay runs 2.13 s each, capacitance runs 2.00 s, constraint
       entries 9.7 s each (2170 captures in 452 transients)
     - the same command for ICGx2 with 3 workers and the code of commit 45f290a, beside DHLx2 and DFFHQNx3
   * - step studies
     - DFFHQNx1 87 candidate runs and 12 reference searches. DLLx1, DHLx2 and ICGx2 147, 147 and 87 candidate runs
       (the latches time CLK to Q and D to Q) and 12 reference searches each, three side by side with 3 workers
       each. DLLx1 took 16.4 CPU-min with the decks of 0bd4238, and on their own load grids with the decks of
       45f290a DHLx2 took 19.1, ICGx2 28.4 and DFFHQNx3 31.5. DFFHQNx3 and SDFLx1 took 34.0 and 34.9 CPU-min side
       by side with 4 workers each, with the decks of commit 6de0d84
     - ``python -m ilex step-study`` (DFFHQNx1 at commit 7490756)
   * - training record
     - 4650 runs at 420 shift vectors, of which 20 level runs failed (M18 at 200.2 mV, as in the first record).
       258.0 CPU-min against the architecture's 300. The delays took 75.5 (check 5.3, zero 1.0, one-device 24.1,
       level 19.7, screen 5.0, pair 15.6, sampled 4.9) and setup and hold 182.5 (check 19.6, zero 2.1, one-device
       58.5, level 45.9, screen 16.4, pair 29.2, sampled 10.7). The setup and hold searches took 2.46 transients
       each on average (zero 1.00, one-device 2.23, level 2.40, screen 2.03, pair 2.71, sampled 3.36, check 3.16).
       The first record, made with the code of commits 786a554 to 8cd7c88, cost 548 CPU-min
     - ``python -m ilex training --config configs/study.toml`` at commit f9a4e2f, the record's ``ngspice``
       figures. Its header says "with uncommitted changes", because doc/surrogate.rst and signoff/pending differed
       from the commit at the time. The run went on from the runs folder of the run at commit 61d297e, whose delay
       runs and screening runs at the screening entries had the same measurement code and were taken from its
       store
   * - noise floor
     - 44 aged runs at both steps and 22 pairs of 0.01 ps searches
     - ``python -m ilex noise-floor`` with the code of commit 6941682
   * - duty check (``make check-duty``)
     - both test workloads, 2 stress runs and 8 delay runs. CI runs it once patched, for the DF-swap fault, and the
       asymmetric workload alone in ``tests/test_checks.py``
     - ``python -m ilex check-duty`` at commit fa687bd, with the ledger
   * - Monte Carlo in CI
     - 50 cpe samples of gated-idle at (5, 1), each a delay run and a setup and hold search, 2.16 transients per
       entry
     - ``bash .ci/run`` on a clean clone of commit c5a73c9
   * - quantile-rank runs in CI
     - 42 runs at (5, 1): the written setup_fall, hold_rise and hold_fall of normal and cpe under gated-idle, and
       the wrong-tail fault's setup_fall of cpe under ten-year-always-on, each a search of one table
     - ``bash .ci/run`` on a clean clone of commit 88000e1
   * - quantile-rank runs with every table written
     - 150 runs, of which 102 delay runs
     - ``python -m ilex quantile-rank`` with the code of commit ff68490
   * - propagation, playback and the wrong-tail check (no ngspice, one core each)
     - 6 draw sets of 10^5 draws, 6 views each solved for both held values, and 2 sets of the fault's
       configuration. About 90 s, 45 s and 30 s wall, 693 MB at most
     - ``python -m ilex propagate`` with the code of commit ff68490, ``playback`` and ``check-tail`` with that of
       f1febde
   * - record recheck in CI
     - 2 delay runs and 2 setup and hold runs of the record, within the CI total and not counted apart
     - ``bash .ci/run`` on a clean clone of commit c5a73c9
   * - Monte Carlo and mean vectors in the study run
     - 50 samples at both unseen entries, and both vectors at every entry of every table (196 runs)
     - ``python -m ilex montecarlo`` and ``direct --config configs/study.toml`` with the code of commit 979be3f
   * - CI at commit 88000e1
     - venv, 986 tests, the pending rows, the sample with its ageing step, the fit, the recheck, propagation, the
       views and their playback, the quantile-rank runs, Monte Carlo at (5, 1), the mean vectors at every delay
       entry and the report, signoff of the fresh library with three faults and of the six aged views with one.
       813 ngspice runs
     - ``bash .ci/run`` on a clean clone of commit 88000e1 (and c5a73c9, before the views)
   * - CI at commit 9f65f6d
     - the same steps with 1090 tests (the latch and clock-gate tests added) and 880 ngspice runs. Both sample
       sign-offs passed with their four faults caught
     - ``bash .ci/run`` on clean clones of commits 9f65f6d and 25c5365
   * - CI at commit 75cea4c
     - the same steps with 1027 tests and 839 ngspice runs. Both sample sign-offs passed with their four faults
       caught. The runs of this row and the one above took about half the CPU time of the same runs at 88000e1 (a
       delay run of the fresh DFFHQNx1 took 1.17 s at 3272ceb against 2.23 s at 7490756), so their figures compare
       neither with the CI row of 88000e1 nor with the architecture's budget
     - ``bash .ci/run`` on clean clones of commits 75cea4c and 3272ceb

A test holds our CPU seconds of one delay run at a fifth of the configured step (getrusage) to the analysis time
that ngspice prints, within 0.9 to 1.25 times. ngspice 45 as installed times its analysis on the clock, so this holds
while the run has a core to itself. Three runs of the test's deck (6.8 to 8.7 s each) on an otherwise idle machine
gave 0.998, 0.997 and 0.999 times at commit fa687bd, and the test itself passed in ``bash .ci/run`` on clean clones
of fa687bd and 5bb4a7e.

Other cells in CI
~~~~~~~~~~~~~~~~~

No cell but DFFHQNx1 is built in CI. In the fresh run of commit 6de0d84 DFFHQNx3 took 26.5 CPU-min where DFFHQNx1
took 12.3. Scaled to the rates of the CI run of 88000e1 (DFFHQNx1 fresh at 16.3 CPU-min), that is about 35 CPU-min,
which would take CI's ngspice from 54.0 to about 89 CPU-min, over the architecture's 75. SDFLx1's 81.1 CPU-min is
over it alone. Scaled the same way, DFFHQNx3 on its own grid (15.9), DLLx1 (15.5) and ICGx2 (21.7) would each take
CI to about 75 CPU-min or more, and DHLx2 (11.5) to about 69. CI runs the latches' and the clock gate's own tests
instead (``tests/test_latch.py``, ``tests/test_gate.py``).

CI on two cores
~~~~~~~~~~~~~~~

CI has not been run on a 2-core machine. Its 54.0 CPU-min of ngspice at commit 88000e1, within the architecture's 90
CPU-min of ngspice work for CI, would take about 27 min of two cores. On our 8-core machine the rest of that run's
1678 s was mostly the tests (422 s), the two sign-off runs with their four faults and the steps that run no ngspice,
and how long these take on two cores was not measured.
