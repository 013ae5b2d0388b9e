# ilex-ageing

We age the timing of ASAP7 sequential cells with the defect-centric BTI model and write the aged Liberty that sign-off reads. Every cell is taken from the kit's transistor netlist, each transistor gets a threshold-shift source in series with its gate, and the cell is characterised in ngspice, fresh at zero shift and aged with shifts drawn three ways (deterministic mean, Normal with matched moments, compound Poisson-Exponential). Every number in a table comes from our own ngspice runs. The kit's shipped Liberty is read only for its header (units, thresholds, index grids, driver waveform) and as the reference that sign-off compares against.

What is built so far is the fresh DFFHQNx1 at the tt corner, which is the CI sample. Everything of the specification that is not built yet is listed by name in `signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make sample` | makes the venv in `.venv` and runs the main job on its default configuration (`configs/ci.toml`): the fresh DFFHQNx1 at tt, written to `build/fresh/tt/` |
| `make test` | makes the venv and runs the tests (`pytest`) |

`make signoff` runs `signoff run signoff/sample-fresh.toml` on the sample, and `make check-wrapper` runs the wrapper's own checks. CI (`.ci/run`) runs the tests, builds the sample from scratch and signs it off.

The project needs these tools on the machine. They are not installed by the project.

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` |
| ASAP7 in `$PDK_ROOT/asap7` | cell netlists (`netlist/asap7sc7p5t_28_R.sp`) and device models (`models/ngspice/7nm_*.pm`) |
| OpenROAD flow scripts in `$FLOW_HOME` | the shipped SEQ RVT Liberty of each corner (header only) and the cells' LEF (area) |
| Yosys, OpenSTA (`sta`) | mapping and timing the counter (not built yet), and inside `signoff` |
| `signoff` | the project's sign-off of every library we write |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## How a cell is characterised

The flow runs as steps under `.venv/bin/python -m ilex STEP --config configs/NAME.toml` from the project's root, each writing under `build/`.

| Step | Module | Writes |
|---|---|---|
| netlist | `ilex/kit.py`, `ilex/wrap.py` | `build/netlist/CELL.plain.sp` and `CELL.wrapped.sp` |
| fresh | `ilex/characterise/` | `build/fresh/CORNER/CELL.lib` and a `.json` record of the run, or `CELL.failed` naming each failed entry |
| check-wrapper | `ilex/checks.py` | comparisons printed, decks under `build/checks/` |
| step-study | `ilex/characterise/stepstudy.py` | the step table printed, figures in `build/step-study/CELL-CORNER.json` (not run in CI) |

The kit's `.sp` holds each cell with its Calibre parasitic children. `kit.py` pulls out the cell and its children, joins continuation lines, drops the `$` annotations, and turns each `M` device into an OSDI `N` instance without `W` (the fin count sets the width). The wrapper puts `Vbti_k g gk dc {sign*dvth_k}` in series with every gate, with sign +1 for an nFET (the gate it sees is lowered) and -1 for a pFET (raised), so a positive shift slows both. The shifts are parameters of the wrapped subcircuit, zero by default, and a deck sets them on the instance line.

Deck templates are plain ngspice decks in `ilex/decks/` with `@name@` placeholders. A delay run of a clocked arc stores one level with an initialising clock edge (the flip-flop has no easy operating point, so every transient starts with `uic`), then gives two measured clock edges with the table's input slew, the first making the output rise and the second making it fall. Measured edges follow the header's normalized driver waveform scaled to the slew. Edges that only set a state are straight ramps of the side slew (20 ps), because each of the driver waveform's seventeen corners is a breakpoint at which ngspice restarts its step. Delay is measured at the header's delay thresholds and slew between its slew thresholds, divided by `slew_derate_from_library`. An output that does not reach within 10 % of its new rail, or a failed measure, is an error for that entry, and a cell with any failed entry is left out of the written library. Pin capacitance is the charge the driver delivers over one edge divided by the swing, in every listed side state (the output holds still in each), and the greatest is written. Runs go through one process pool with one folder a worker, `set num_threads=1` and fixed counts.

The maximum transient step depends on the slews of the run's measured edges. `configs/ci.toml` lists a step for the smallest, middle and largest slew of the delay grid, chosen by `python -m ilex step-study` (see Results): `max_step_ps` for delay, slew and capacitance runs, held to the delays and slews, and `constraint_max_step_ps` for the captures of setup and hold searches, held to the constraints. An edge takes the step of the largest listed slew at or below its own, and a run takes the least step over its measured edges.

### Setup and hold

Setup and hold of D against CLK are found by bisection on the data edge, on the header's 7 by 7 constraint grid (constrained pin slew by related pin slew), with the output loaded by the delay grid's smallest load. Offsets carry Liberty's sign, so a larger setup or hold is always the easier one. Each step is a capture: two clock pulses store first the other value and then the one that makes the output switch (so that every capture has the same history, review row 22), the data pin takes its old level, the clock rests for 150 ps, and the measured clock edge comes with the data edge at the offset. The output level at a fixed time after the clock edge decides whether the capture took, a measure that cannot fail. Only where it took is the clock-to-output delay measured, from the clock edge's crossing to the output's last crossing inside the window. A flip-flop step passes when the output takes the value with a delay at most 10 % above that of a relaxed capture, whose data edge ends long before the clock edge. For hold the old value must be captured by the same rule.

The four tables of one entry are searched together, and each round of the searches is one transient that holds one capture for every offset still wanted, each in its own slot. A search starts from a value predicted from entries already found. Off the centre's row and column it is the plane through the other three entries of the square that the entry completes, with a bracket of plus and minus 0.15 ps. On them it is the parabola through the three entries before it on that line (plus and minus 0.35 ps), and next to the centre it is the centre's value (plus and minus 1 ps). The centre itself starts at 0 plus and minus 2 ps. Both ends are simulated first, and while they agree the bracket doubles outward, up to 6 times. It is then halved until it is at most 0.1 ps wide, and up to 4 more times while its failing end has no measured push-out. The value written is the offset where the push-out crosses 10 %, interpolated linearly inside the last bracket, so that the aged searches to come are not rounded to the step. A bracket that never closes is an error for that entry. Entries run in waves outward from the centre of the grid. Each starts once the entries it is predicted from are done, so the values do not depend on which worker finished first.

The values depend on the slot's own timing. They move by about 0.1 ps for each doubling of the initialising clock pulse (60 ps) or of the clock's rest before the measured edge (150 ps), and neither has settled at 800 ps (review row 25). Both are part of the definition of every value, fresh and aged, and are the same in every run.

A latch is searched through the same code. Its transparent phase is the clock's idle level, the push-out is timed from the data edge against the transparent D to Q delay, a setup step passes only if Q still holds the new value after the closing edge, and a hold step passes while Q's swing away from the held level stays under 10 % of VDD. The latch rule is tested on DLLx1 at one entry. No latch is in the written library yet.

## Results

| Figure | Value | Run |
|---|---|---|
| kit median error, delays and slews of DFFHQNx1 at tt (limit 25 %) | 4.2706 % over 196 entries | `signoff run signoff/sample-fresh.toml` on the sample of commit 7490756 |
| kit median error, the four constraint tables (not judged by signoff) | 20.372 % | same run |
| maximum step of delay, slew and capacitance runs, per slew (5, 40 and 320 ps): delay and slew within 0.05 ps or 0.2 % of a 0.1 ps reference | 1 ps at every slew (0.043, 0.044 and 0.043 ps off); at 1.25 ps 0.080, 0.086 and 0.076 ps | `python -m ilex step-study` at commit 7490756, `results/step-study/DFFHQNx1_ASAP7_75t_R-tt.txt` |
| maximum step of setup and hold captures, per slew: constraint within 0.05 ps of a 0.1 ps reference | 1.5, 3 and 1.5 ps (0.038, 0.038 and 0.0495 ps off); at 2 ps at the smallest and largest slew 0.073 and 0.084 ps, at 5 ps at the middle one 0.081 ps | same run |
| setup and hold at constrained and related slew 20 ps, bisected against a sweep of the data edge in 0.1 ps steps (limit 0.2 ps) | setup rise 9.2192, setup fall 0.2321, hold rise -4.4046, hold fall 13.3480 ps. The sweep's first passing offset equals hold rise and is 0.1 ps higher for the other three, whose capture at the bisected value fails by a push-out margin below 1e-4 | `tests/test_constraint.py::test_bisection_against_a_sweep` at commit 7490756 |
| setup rise at the same entry, interpolated crossing of the 0.1 ps search against a 0.01 ps search (limit 0.02 ps) | 9.2192 against 9.2200 ps | `tests/test_constraint.py::test_crossing_against_a_finer_search`, same run |
| DLLx1 (latch rule) at the same entry, bisected against the sweep (limit 0.2 ps) | setup rise 11.464, setup fall 3.161, hold rise -8.019 and hold fall 0.729 ps, the sweep 0.1 ps higher at each, because its capture at the bisected value fails by a margin below 1e-4 | `tests/test_latch.py::test_dllx1_sweep_agrees`, same run |
| CLK to QN at slew 10 ps, 2.88 fF, zero-shift wrapper against plain netlist (limit 0.01 ps) | rise 64.3844 against 64.3844 ps, fall 64.6357 against 64.6357 ps | `make check-wrapper` at commit 7987223 (0.4 ps step; side edges as ramps) |
| same entry, 50 mV on every pFET, wrapper against `dvtshift = 0.05` on a copy of the pFET card (limit 0.1 %) | rise 72.8839 against 72.8839 ps, fall 70.7569 against 70.7569 ps | same run |
| pin capacitance CLK, D (rise, fall), the greatest over the side states | 0.4695, 0.4696 fF; 0.5490, 0.5482 fF | `make sample` at commit 7490756 |
| CLK rise capacitance, the deck's measure against the charge integrated from the driver's current waveform (limit 5 %) | 0.4696 against 0.4697 fF (-0.02 %) | the calculation of `tests/test_characterise.py::test_capacitance_against_the_driver_charge`, run at commit 4dd1752 |
| CPU seconds of one delay run, ours (getrusage) against the analysis time ngspice prints (limit 0.95 to 1.25 times, plus 0.3 s) | within the limit | `tests/test_characterise.py::test_cpu_time_against_ngspice_own_figure` on the tree of commit 22384cb |

The QN fall at the wrapper's entry is about 1.4 ps later than the 63.274 ps of the issue's figure, and the pFET shift moves it by the same 6.12 ps. Our input edge is the header's driver waveform, whose tail is slower than a straight ramp of the same 10 to 90 % time.

Setup fall sits where the push-out rises slowly with the offset, so a small change in a capture's delay moves it most. Before every capture was given the same history (review row 22) it moved by more than the 0.1 ps resolution between runs.

## Budgets

Measured on this machine (8 cores). Every budget is a count of runs times a measured time per run. CPU times are those of the ngspice processes (getrusage of the children), taken with every worker busy, which is slower per run than one run alone.

| Item | Count | CPU time | Run |
|---|---|---|---|
| delay and slew run, CLK to QN, one table entry (both edges), 1 ps step | 49 for DFFHQNx1 at tt | 2.23 s each, 109 s in all | `make sample` at commit 7490756 (8 workers) |
| pin capacitance run, one side state (both edges) | 6 | 1.82 s each, 11 s in all | same run |
| constraint capture (one offset of one table), 1.5 ps step at most entries | 1194 for the four tables | 0.72 s each | same run |
| constraint transient (one round of an entry's searches) | 265 | 3.25 s each | same run |
| constraint entry (four tables and two relaxed captures, about 24 captures) | 49 | 17.6 s each, 861 s in all | same run |
| fresh DFFHQNx1 at tt, all tables | 49 + 6 runs and 49 entries | 16.3 CPU-min against the architecture's 20, in 174 s wall | same run |
| tests (`make test`) | 181 tests, 48 ngspice runs | 1.9 CPU-min, 82 s wall | `pytest` at commit 7490756 |
| step study (not in CI) | 87 candidate runs and 12 reference searches | 37 CPU-min | `python -m ilex step-study` at commit 7490756 |
| CI on a clean clone, with an empty HOME | venv, 181 tests, sample, signoff with one fault; 376 ngspice runs | 20.0 CPU-min, 381 s wall | `bash .ci/run` on a clean clone of commit 0e1b6e0 |

CI has not been run on a 2-core machine. Its 20.0 CPU-min of ngspice would take about 10 min of two cores, inside the specification's 60 min and the architecture's 90 CPU-min for CI.

The fresh cell was at 54.5 CPU-min at commit 22384cb (review row 26). Three changes brought it within its row. A search now starts at a value extrapolated from finished entries and takes 5.6 captures on average (1194 less the 98 relaxed captures, over 196 tables) where it took 9.9. Captures take the step that the constraints hold (1.5 ps, 3 ps at the 40 ps slew) rather than the 1 ps that delays need. The slot lost the parts that do not move the values (review row 25), so a setup capture at 40 ps slews spans 0.56 ns where it spanned 0.74 ns.

## Sign-off and open items

`signoff/sample-fresh.toml` judges the sample against the kit's own netlist: OpenSTA and Yosys read the Liberty, logic and arcs are simulated again, the kit median is at most 25 %, the committed `results/fresh/tt/DFFHQNx1_ASAP7_75t_R.lib` equals the rebuilt one, and the planted pFET-sign fault (`tests/faults/pfet_sign_flipped.patch`) must make `make check-wrapper` fail. `signoff/pending` lists every cell, arc, corner, ageing configuration, method and fault that is not built yet, and CI prints it.

The project's own review table of the design is `doc/design_review.rst`.
