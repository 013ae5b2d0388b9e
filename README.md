# ilex-ageing

We age the timing of ASAP7 sequential cells with the defect-centric BTI model and write the aged Liberty that sign-off reads. Every cell is taken from the kit's transistor netlist, each transistor gets a threshold-shift source in series with its gate, and the cell is characterised in ngspice, fresh at zero shift and aged with shifts drawn three ways (deterministic mean, Normal with matched moments, compound Poisson-Exponential). Every number in a table comes from our own ngspice runs. The kit's shipped Liberty is read only for its header (units, thresholds, index grids, driver waveform) and as the reference that sign-off compares against.

So far we build the fresh DFFHQNx1 at tt, which is the architecture's CI sample, its ageing under both ageing configurations, the surrogate of the aged DFFHQNx1 at tt, and the late and early aged libraries of that cell for all three methods. The study run also characterises DFFHQNx1, DFFHQNx3, the negative-edge scan flip-flop SDFLx1, the latches DLLx1 and DHLx2 and the clock gate ICGx2 fresh at tt, ss and ff and signs them off (ICGx2's run fails at ss and SDFLx1's at ff, so neither has a library there), and runs DFFHQNx1's ageing step at all three corners. CI builds and signs off DFFHQNx1 at tt alone and checks the wrapper at every corner (see Budgets for what the others would cost).

The surrogate predicts each table's shift from the 24 device shifts of DFFHQNx1, with one least-squares model (scikit-learn's `LinearRegression`) per table and modelled entry. CI fits it from a committed training record of designed and sampled ngspice runs and confirms it against ngspice by Monte Carlo samples at an unseen entry, by both mean vectors at every delay entry and by quantile-rank runs at the draws that set the libraries' values. The late library (read with `read_liberty -max`) carries every table at the stated quantile, and the early one (`-min`) the fresh delays and slews with setup and hold at that quantile, because no model reaches the least-aged tail. Under gated-idle every table is written, and under ten-year-always-on the hold group is left out for a missed hold_fall. Every part of the project that is not built or not met yet is listed by name in `signoff/pending`. [Aged runs and the surrogate](doc/surrogate.rst), section The model, gives its terms and why.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make sample` | makes the venv in `.venv` and runs the main job on its default configuration (`configs/ci.toml`): the fresh DFFHQNx1 at tt, written to `build/fresh/tt/`, its ageing (`build/ageing/tt/`), the surrogate fitted from the committed training record (`build/surrogate/tt/`), a recheck of some of the record's runs, propagation (`build/propagate/tt/`), the late and early views of gated-idle for every method (`build/views/`), their playback netlists (`build/playback/`), the quantile-rank runs (`build/quantile-rank/tt/`), Monte Carlo at (5, 1) (`build/montecarlo/tt/`), the mean vectors at every delay entry (`build/direct/tt/`) and the short report (`build/report/tt/`) |
| `make test` | makes the venv and runs the tests (`pytest`) |

`make signoff` runs `signoff run` on `signoff/sample-fresh.toml` and `signoff/sample-aged.toml`. `make check-wrapper`, `make check-charged`, `make check-duty` and `make check-tail` run our own checks of the wrapper (at tt, ss and ff), the ageing path and the views' quantiles. `make study` runs the study on `configs/study.toml`. It characterises the six cells above fresh at tt, ss and ff and signs them off (`signoff/study-fresh.toml`), runs the ageing step of DFFHQNx1 at the three corners, makes the training record at tt again under `tests/cases/`, writes the views of both ageing configurations, and confirms the surrogate at both unseen entries and on every table. CI (`.ci/run`) runs the tests, checks the rows of `signoff/pending`, builds the sample from scratch and signs off its fresh library and its aged views.

The project needs these tools on the machine. They are not installed by the project.

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` |
| ASAP7 in `$PDK_ROOT/asap7` | cell netlists (`netlist/asap7sc7p5t_28_R.sp`) and device models (`models/ngspice/7nm_*.pm`) |
| OpenROAD flow scripts in `$FLOW_HOME` | the shipped SEQ RVT Liberty of each corner (header only) and the cells' LEF (area) |
| Yosys, OpenSTA (`sta`) | mapping and timing the counter (not built yet), and inside `signoff` |
| `signoff` | the project's sign-off of every library we write |

## Steps

Every step runs as `.venv/bin/python -m ilex STEP --config configs/NAME.toml` from the project's root and writes under `build/`, and `python -m ilex STEP --help` says what it does and lists its options. `--corner` and `--cell` narrow a step to corners with a `[corner.NAME]` table in the configuration and cells described in `ilex/cells.py`, and any other name stops the step, listing the known ones. A step that simulates first checks that ngspice, the OSDI file and each corner's model card are there, and prints the runs done once per wave. Result files are moved into place together from temporary names, so a failed step leaves those of its last good run (the fresh step adds only `CELL.failed`, naming each failed entry). `montecarlo`, `direct` and `quantile-rank` exit 1 on a miss.

| Step | Module | Writes |
|---|---|---|
| netlist | `kit.py`, `wrap.py`, `characterise/bench.py` | `build/netlist/CELL.plain.sp`, `CELL.wrapped.sp` |
| fresh | `characterise/` (`fresh.py`, `bench.py`, `delay.py`, `capacitance.py`, `constraint.py`, `search.py`, `capture.py`), decks in `ilex/decks/` | `build/fresh/CORNER/CELL.lib` and `.json` |
| check-wrapper, check-charged, check-duty | `checks.py`, `ageing/` | decks under `build/checks/` |
| check-histories (not in CI) | `characterise/histories.py`, `constraint.py` | `build/histories/CORNER/CELL.txt` |
| step-study (not in CI) | `characterise/stepstudy.py` | `build/step-study/CELL-CORNER.json` |
| ageing, calibration | `ageing/mean.py`, `stress.py`, `kinetics.py`, `occupancy.py`, `shifts.py`, `corners.py` | `build/ageing/CORNER/CELL.json`, `.md`, and with two corners or more `build/ageing/CELL-corners.md` |
| training (study run) | `ageing/training.py`, `aged.py`, `rules.py`, `record.py` | `tests/cases/training-CELL-CORNER.npz`, `build/surrogate/CORNER/CELL-rules.txt` |
| fit | `ageing/fitting.py`, `surrogate.py` | `build/surrogate/CORNER/CELL.json` |
| recheck | `ageing/recheck.py` | printed |
| noise-floor (not in CI or the study run) | `ageing/noisefloor.py` | `results/noise-floor/CELL-CORNER.txt` |
| montecarlo | `montecarlo.py`, `gates.py` | `build/montecarlo/CORNER/CELL.json`, `.txt`, `.png` |
| direct | `ageing/direct.py` | `build/direct/CORNER/CELL.json`, `.txt` |
| propagate | `propagate.py` | `build/propagate/CORNER/CELL.json`, `CELL-unseen.npz` |
| views | `views.py`, `liberty.py`, `sta/read.py` | `build/views/CORNER-CONFIGURATION-METHOD-VIEW/CELL.lib`, `build/views/CORNER/CELL.json` |
| playback | `playback.py` | `build/playback/NAME/CELL.sp`, `build/playback/CORNER/CELL.json`, `.txt` |
| quantile-rank, check-tail | `quantilerank.py`, `gates.py` | `build/quantile-rank/CORNER/CELL.json`, `.txt` |
| report | `report.py` | `build/report/CORNER/CELL.md`, `CELL-shifts.png` |
| pending | `pending.py` | printed |

Modules are under `ilex/`. The command line is `ilex/__main__.py`, which checks corners and cells before any step runs. Every step stands on `config.py` (flow configurations), `cells.py` (our description of each cell), `kit.py` (the kit's netlist, Liberty header and LEF), `wrap.py` (the threshold-shift wrapper), `spice.py` (deck rendering, ngspice runs and the pool), `liberty.py` (writing Liberty), `inputs.py` (checks of a function's numbers and arrays) and `outputs.py` (result files put in place together). None of them imports a step, and the ageing steps import nothing of the fresh step.

How the steps work is written up in [Characterising a cell](doc/characterisation.rst) (netlist, fresh, check-histories and step-study), [Ageing a cell](doc/ageing.rst) (ageing, calibration and the checks of the ageing path), [Aged runs and the surrogate](doc/surrogate.rst) (training, fit, recheck, noise-floor, montecarlo and direct) and [Aged libraries and their sign-off](doc/views.rst) (propagate, views, quantile-rank, check-tail, playback and report).

## Results

| Figure | Value | Run |
|---|---|---|
| kit median error, DFFHQNx1 at tt, delays and slews (limit 25 %) | 4.2706 % over 196 entries, and 20.372 % on the four constraint tables (not judged) | `signoff run signoff/sample-fresh.toml` on the sample of commit 7490756 |
| kit median error of the study's fresh libraries, delays and slews (limit 25 %) | tt 3.988 %, ss 6.385 % and ff 2.370 % (the median over every cell built at the corner, from the runs' reference tables below); SIGNOFF PASS at each corner, with ICGx2 at tt and ff only and SDFLx1 at tt and ss only | `signoff run` on `signoff/study-fresh.toml`, `study-fresh-icgx2.toml` and `study-fresh-sdflx1.toml` on the libraries of `python -m ilex fresh --config configs/study.toml` at each corner with the code of commit 5a08fdc |
| setup and hold under each cell's other histories, toggled and open for the latches and the clock gate and open for the flip-flops (each value at most 5 % or 2 ps, whichever is larger, short of the worst history) | DLLx1 takes 26, 40 and 12 values under another history at tt, ss and ff, DHLx2 3, 0 and 2, ICGx2 2 and 0 at tt and ff; the largest move is DLLx1's setup_rise at ss, 37.859 to 57.044 ps left open. Left open, DFFHQNx1 and DFFHQNx3 take 3 setup_rise values each at ss and none at tt and ff, and SDFLx1 217 and 231 values at tt and ss, up to 6.74 ps; DFFHQNx1's setup rise at ss along related 320 ps was up to 2.229 ps optimistic before | `python -m ilex fresh --config configs/study.toml` with the code of commits 8cea714 (latches), b008ace (ICGx2) and 95d6f06 (flip-flops), `python -m ilex check-histories` with the code of 95d6f06 on the flip-flop libraries that held, and in CI `tests/test_history.py` |
| the wrapper at ss and ff: CLK to QN at 10 ps and 2.88 fF, 50 mV on every pFET through the series sources against `dvtshift = 0.05` on the corner's pFET card (limit 0.1 %), and zero shift against the plain netlist (limit 0.01 ps) | ss 111.8100 and 111.5228 ps, ff 50.5985 and 48.3522 ps, each equal to the second simulation to 0.0001 ps; the shift slows QN by 14.84 and 11.36 ps at ss and 4.96 and 3.08 ps at ff | `python -m ilex check-wrapper --corner tt --corner ss --corner ff` with the code of commit bf4f85c, and in CI `tests/test_checks.py::test_wrapper_against_second_simulations` at each corner |
| shift RMS of the surrogate at the unseen entries, 50 cpe samples of gated-idle (expected at most 0.2 ps) | delays and slews 0.041 to 0.131 ps, setup and hold 0.064 to 0.540 ps. Over 0.2 ps are setup_rise and setup_fall at (1, 5) and hold_fall at (5, 1). The value gate held on every value | `python -m ilex montecarlo --config configs/study.toml` with the training record of commit f9a4e2f |
| quantile-rank runs at q at (5, 1), every written table of both configurations | 87 runs, none past either gate. hold_fall of ten-year-always-on missed the shift gate on 5 of 6 runs (0.629 ps against 0.494 ps) and its hold group is left out | `python -m ilex quantile-rank --config configs/study.toml` with the same record |
| aged libraries against their playback netlists | SIGNOFF PASS on all twelve libraries of both configurations (arcs 156 of 156) | `signoff run signoff/study-aged.toml` in the study run of that record |

The kit median error per cell, corner and class of table, in percent, is taken from the same sign-off runs' `models/reference.CORNER.csv` over the entries with a nonzero kit value. signoff holds delays and slews to 25 % and does not judge setup and hold. ICGx2's fresh run at ss failed on three SE hold entries and SDFLx1's at ff on an SE entry that ngspice stopped with "timestep too small", so neither has a library there (`signoff/pending`). At tt the same run rebuilt all six cells, and each library matched the committed one bit for bit, so the tt column is that of the earlier runs in [Results and budgets](doc/results.rst). The latches and the clock gate were then built again with their setup and hold checked under the toggled and open histories, and their setup and hold columns come from `signoff run signoff/study-fresh.toml --only logic,liberty,arcs,reference` and the same on `study-fresh-icgx2.toml` with the code of commit 0bc12a9. Those four groups passed in both; the rebuilt group was left out, because the flip-flop libraries it would compare were copied from `results/` and not built again. SDFLx1 at tt and ss was then built again with its values checked left open, and its setup and hold columns come from `signoff run signoff/study-fresh-sdflx1.toml` with the code of commit d184760 (SIGNOFF PASS, arcs 96 of 96); its delays and slews did not change, nor did DFFHQNx1's and DFFHQNx3's medians at ss on their rebuilt libraries.

| Cell | tt delays | tt slews | tt setup and hold | ss delays | ss slews | ss setup and hold | ff delays | ff slews | ff setup and hold |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | 6.17 | 3.44 | 20.20 | 8.17 | 5.42 | 13.34 | 4.95 | 1.78 | 27.71 |
| DFFHQNx3 | 6.57 | 3.81 | 18.89 | 8.39 | 5.89 | 14.41 | 5.31 | 2.14 | 22.01 |
| SDFLx1 | 5.35 | 3.43 | 8.44 | 7.55 | 5.96 | 7.02 | no library |  |  |
| DLLx1 | 4.96 | 2.70 | 18.51 | 6.65 | 4.25 | 14.36 | 3.61 | 1.41 | 19.61 |
| DHLx2 | 5.29 | 2.51 | 13.26 | 7.32 | 4.46 | 13.40 | 4.05 | 1.38 | 14.61 |
| ICGx2 | 4.52 | 2.24 | 9.29 | no library |  |  | 3.10 | 1.24 | 12.15 |

The kit comparison per cell and table, the checks of the fresh flow, the step study and the rest of the ageing and surrogate figures are in [Results and budgets](doc/results.rst), sections Kit median error, Checks of the fresh flow, Step study, and Ageing and the surrogate.

## Budgets

Measured on this machine (8 cores), as a count of runs times a measured time per run. CPU times are those of the ngspice processes (getrusage of the children), taken with every worker busy, which is slower per run than one run alone. [Results and budgets](doc/results.rst), section Budget detail, breaks the larger rows down and works out why no cell but DFFHQNx1 is built in CI.

| Item | Count | CPU time | Run |
|---|---|---|---|
| delay and slew run, CLK to QN, one entry (both edges), 1 ps step | 49 for DFFHQNx1 at tt | 2.23 s each, 109 s in all | `make sample` at commit 7490756 (8 workers) |
| pin capacitance run, one side state (both edges) | 6 | 1.82 s each, 11 s in all | same run |
| constraint capture | 1194 | 0.72 s each | same run |
| constraint transient (one round of an entry's searches) | 265 | 3.25 s each | same run |
| constraint entry | 49 | 17.6 s each, 861 s in all | same run |
| fresh DFFHQNx1 at tt, all tables | 49 + 6 runs and 49 entries | 16.3 CPU-min against the architecture's 20, in 174 s wall | same run |
| fresh DFFHQNx1 at tt, every setup and hold value also checked open | 49 + 6 runs and 49 entries, 196 checks | 10.0 CPU-min against the architecture's 20, in 113 s wall (rates differ from day to day: the CI of 2e94ce2 spent 52.7 CPU-min on 944 runs and that of e37716f 25.1 on 1301, so this row does not compare with the one above) | `bash .ci/run` on a clean clone of commit e37716f |
| tests (`make test`) | 1147 tests | 403 s wall | `bash .ci/run` on a clean clone of commit 5c3bc0b (1090 tests and 365 s at 9f65f6d) |
| ageing step, both configurations | 43 ngspice runs | 1.99 CPU-min | `python -m ilex ageing` at commit b93437e |
| fresh SDFLx1 at tt (study only) | 196 + 56 runs and 294 entries, each value checked open | 123.0 CPU-min in 1861 s wall (81.1 CPU-min in 613 s unchecked at commit 6de0d84, 8 workers) | `python -m ilex fresh --config configs/study.toml --cell SDFLx1_ASAP7_75t_R` with the code of commit 95d6f06, 4 workers beside the same run at ss |
| fresh DLLx1 at tt (study only) | 98 + 6 runs and 49 entries, each value checked under toggled and open | 34.0 CPU-min in 830 s wall | the same command for DLLx1, DHLx2 and ICGx2 side by side, with the code of commits 8cea714 (latches) and b008ace (ICGx2), up to 13 workers on the 8 cores |
| fresh DHLx2 at tt (study only) | 98 + 6 runs and 49 entries, checked the same way | 23.5 CPU-min in 655 s wall | same runs |
| fresh DFFHQNx3 at tt (study only) | 49 + 6 runs and 49 entries, not checked open (its check is a row below) | 15.9 CPU-min in 321 s wall, on its own load grid | the same command for DFFHQNx3 with the code of commit 45f290a |
| fresh ICGx2 at tt (study only) | 147 + 20 runs and 98 entries, checked the same way | 54.7 CPU-min in 1161 s wall | the runs of DLLx1 at tt |
| fresh at ss (study only) | each cell's runs as at tt | DFFHQNx1 7.9, DFFHQNx3 10.2, SDFLx1 76.0, DLLx1 21.4 and DHLx2 21.7 CPU-min, 137.2 in all (ICGx2 failed) | `python -m ilex fresh --config configs/study.toml --corner ss`, the flip-flops with the code of commit 95d6f06 and two runs of 4 workers side by side (18.4, 27.5 and 162.2 CPU-min unchecked with that of 5a08fdc and up to 15 workers on the 8 cores), and for the latches the runs of DLLx1 at tt |
| fresh at ff (study only) | the same, the flip-flops not checked open (their check is the next row) | DFFHQNx1 26.0, DFFHQNx3 35.1, DLLx1 27.4, DHLx2 29.1 and ICGx2 100.6 CPU-min, 218.2 in all (SDFLx1 failed) | the same command at ff with the same code and load, and for the latches and ICGx2 the runs of DLLx1 at tt |
| check-histories of the flip-flop libraries that held (not in CI) | 196 values each, one check run per value and one relaxed run per entry | DFFHQNx1 3.2 and 3.6, DFFHQNx3 3.2 and 28.9 CPU-min at tt and ff | `python -m ilex check-histories --config configs/study.toml` with the code of commit 95d6f06 (8 workers) |
| step study at ss and ff (not in CI) | 87 to 147 candidate runs and 12 reference searches per cell and corner | 598.4 CPU-min for the twelve, 25.3 (DLLx1 at ff) to 84.1 (SDFLx1 at ss) each | `python -m ilex step-study --config configs/study.toml`, ss with the code of commit 5a08fdc and ff with the decks of 002586c |
| ageing step at ss and ff (study only) | the runs of the row at tt, per corner | 1.9 (ss) and 3.9 (ff) CPU-min | `python -m ilex ageing --config configs/study.toml --corner tt --corner ss --corner ff` with the code of commit 5a08fdc |
| step study (not in CI) | 87 candidate runs and 12 reference searches | 37 CPU-min | `python -m ilex step-study` at commit 7490756 |
| step study of DLLx1, DHLx2 and ICGx2 (not in CI) | 147, 147 and 87 candidate runs, 12 reference searches each | 16.4, 19.1 and 28.4 CPU-min (DFFHQNx3 beside them 31.5) | `python -m ilex step-study`, DLLx1 with the decks of commit 0bd4238, the others with those of 45f290a |
| step study of DFFHQNx3 and SDFLx1 (not in CI) | the same counts per cell | 34.0 and 34.9 CPU-min | `python -m ilex step-study` with the decks of commit 6de0d84 |
| training record (study run only) | 4650 runs, of which 20 failed | 258.0 CPU-min against the architecture's 300: delays 75.5, setup and hold 182.5 (the first record took 548) | `python -m ilex training --config configs/study.toml` at commit f9a4e2f |
| noise floor (not in CI) | 44 aged runs and 22 pairs of searches | 43.5 CPU-min | `python -m ilex noise-floor` with the code of commit 6941682 |
| duty check (`make check-duty`) | 2 stress runs and 8 delay runs | 56.7 CPU-s | `python -m ilex check-duty` at commit fa687bd |
| Monte Carlo in CI | 50 cpe samples of gated-idle at (5, 1) | 7.7 CPU-min against the architecture's 25 (16.1 at c5a73c9) | `bash .ci/run` on a clean clone of commit 5c3bc0b |
| mean vectors in CI | 98 runs at the 49 delay entries | 2.1 CPU-min against 4 (3.7 at c5a73c9) | same run |
| record recheck in CI | 2 delay and 2 setup and hold runs | within the CI total, not counted apart | same run |
| quantile-rank runs in CI | 54 runs at q at (5, 1), every table of gated-idle and the fault's table, none past a gate | 1.9 CPU-min against the architecture's 16 | `bash .ci/run` on a clean clone of commit 5c3bc0b |
| quantile-rank runs, every table written at both tails | 150 runs, of which 102 delay runs | 7.3 CPU-min | `python -m ilex quantile-rank` with the code of commit ff68490 |
| quantile-rank runs at q in the study run | 87 runs at (5, 1), both configurations | 3.6 CPU-min | `python -m ilex quantile-rank --config configs/study.toml` with the record of commit f9a4e2f |
| propagation, playback and the wrong-tail check (no ngspice) | 6 draw sets of 10^5 draws, 6 views, 2 fault sets | about 90 s, 45 s and 30 s wall, 693 MB at most | `python -m ilex propagate` with the code of commit ff68490, `playback` and `check-tail` with that of f1febde |
| Monte Carlo and mean vectors in the study run | 50 samples at both unseen entries, 196 runs | 19.2 and 17.5 CPU-min (30.1 and 28.7 at 979be3f) | `python -m ilex montecarlo` and `direct --config configs/study.toml` with the record of commit f9a4e2f |
| CI on a clean clone, with an empty HOME | 986 tests and every CI step, 813 ngspice runs | 54.0 CPU-min, 1678 s wall (50.5 CPU-min and 1337 s at c5a73c9, before the views) | `bash .ci/run` on a clean clone of commit 88000e1 |
| the same CI at commit e37716f | 1192 tests, 1301 ngspice runs, SIGNOFF PASS on sample-fresh (arcs 14 of 14, 3 faults caught) and sample-aged (arcs 84 of 84, 1 fault caught) | 25.1 CPU-min against the architecture's 75, 851 s wall | `bash .ci/run` on a clean clone of commit e37716f, with an empty HOME |
| the same CI at commit 2e94ce2 | 1189 tests, 944 ngspice runs, SIGNOFF PASS on sample-fresh (arcs 14 of 14, 3 faults caught) and sample-aged (arcs 84 of 84, 1 fault caught) | 52.7 CPU-min against the architecture's 75, 1976 s wall | `bash .ci/run` on a clean clone of commit 2e94ce2, with an empty HOME |
| the same CI at commit 5c3bc0b | 1147 tests, 878 ngspice runs, SIGNOFF PASS on sample-fresh (3 faults caught) and sample-aged (arcs 84 of 84, 1 fault caught) | 33.1 CPU-min against the architecture's 75, 1270 s wall | `bash .ci/run` on a clean clone of commit 5c3bc0b |
| the same CI at commit 9f65f6d | 1090 tests, 880 ngspice runs, both sample sign-offs passed | 29.9 CPU-min, 973 s wall (35.3 CPU-min and 1127 s at 25c5365) | `bash .ci/run` on clean clones of commits 9f65f6d and 25c5365 |
| the same CI at commit 75cea4c | 1027 tests, 839 ngspice runs, both sample sign-offs passed | 35.7 CPU-min, 1071 s wall (29.8 CPU-min and 985 s at 3272ceb) | `bash .ci/run` on clean clones of commits 75cea4c and 3272ceb |

The CI runs of 75cea4c and 9f65f6d took about half the CPU time of the same runs at 88000e1, and that of 5c3bc0b about as much as they did, so none of them compares with that row or with the architecture's rates. The training record of commit f9a4e2f costs 258.0 CPU-min against its row of 300, where the first one cost 548. It was measured at the faster rates too (1.3 CPU-s a delay run against the architecture's 2.2 to 2.3): 50 runs of the first record made again took 12.7 CPU-s each against the 20.9 they were recorded with, so at the first record's rates the second would come to about 425 CPU-min, and `signoff/pending` says so. [Results and budgets](doc/results.rst), section Budget detail, breaks it down by kind of run. [Characterising a cell](doc/characterisation.rst), section Cost of the fresh cell, says how the fresh cell was brought within its budget of 20 CPU-min.

## Sign-off and open items

`signoff` is the project's sign-off, a tool the project needs on the machine (see Set-up and use). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

`signoff/sample-fresh.toml` judges the sample against the kit's own netlist: OpenSTA and Yosys read the Liberty, logic and arcs are simulated again, the kit median is at most 25 %, the committed `results/fresh/tt/DFFHQNx1_ASAP7_75t_R.lib` equals the rebuilt one, and three planted faults in `tests/faults/` must each make our own check fail on an arc value: the pFET shift sign flipped (`make check-wrapper`), eta 1000 times too small (`make check-charged`) and DF swapped with 1 - DF (`make check-duty`). `signoff/study-fresh.toml` judges the cells that the study builds fresh the same way at tt, ss and ff, with the committed `results/fresh/CORNER/` libraries held to the rebuilt ones, and `make study` runs it after the fresh step. ICGx2 has no library at ss and SDFLx1 none at ff, so `study-fresh-icgx2.toml` and `study-fresh-sdflx1.toml` judge each at its other two corners. It has no planted fault of its own, because the sample's three faults sit in the wrapper and the ageing path, which these libraries do not add to.

`signoff/sample-aged.toml` judges the aged libraries of gated-idle, a corner per method and library, each marked `unlike_kit` with its configuration, method, library and quantile, against its playback netlist, with setup and hold in `differs` because the netlist's lie at or below the library's. The committed `results/views/` libraries must equal the rebuilt ones, and the fourth planted fault, the quantile taken from the wrong tail, must make `make check-tail` fail. `signoff/study-aged.toml` does the same for the twelve libraries of both configurations, and `make study` runs it.

`signoff/pending` lists every cell, arc, corner, method and fault that is not built yet (a reason starting `not built yet:`) and every miss of a written model with its measured figure (`miss:`), and CI prints it. A row that says a written model's check is not run in CI fails CI (`python -m ilex pending`). The surrogate's accuracy checks (the record's digest and designed ranges, the recheck of its runs, Monte Carlo at (5, 1), the mean vectors at every delay entry and both gates on the quantile-rank runs of every written table) all run in CI and fail it when missed.

Every failing case found in the design, with what was done about it and the test or run that covers it, is kept in the [Design review](doc/design_review.rst). Its rows are cited by name, for example `capture-history` or `duty-abstraction`.
