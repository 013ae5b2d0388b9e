# ilex-ageing

We age the timing of ASAP7 sequential cells with the defect-centric BTI model and write the aged Liberty that sign-off reads. Every cell is taken from the kit's transistor netlist, each transistor gets a threshold-shift source in series with its gate, and the cell is characterised in ngspice, fresh at zero shift and aged with shifts drawn three ways (deterministic mean, Normal with matched moments, compound Poisson-Exponential). Every number in a table comes from our own ngspice runs. The kit's shipped Liberty is read only for its header (units, thresholds, index grids, driver waveform) and as the reference that sign-off compares against.

What is built so far is the fresh DFFHQNx1 at the tt corner, which is the CI sample, its ageing under both ageing configurations, the surrogate of the aged DFFHQNx1 at tt, and the late and early aged views of that cell under gated-idle for all three methods. The study run also characterises DFFHQNx3, the negative-edge scan flip-flop SDFLx1, the latches DLLx1 and DHLx2 and the clock gate ICGx2 fresh at tt and signs them off. The clock gate is written as a `clock_gating_integrated_cell` with a `latch` group, and its ENA and SE setup and hold are judged on GCLK over the whole clock-high time. CI builds and signs off DFFHQNx1 alone, which is the architecture's CI sample (see Budgets for what the others would cost). The surrogate has one model per table and modelled entry, fitted in CI from a committed training record of designed and sampled ngspice runs, and CI confirms it against ngspice by Monte Carlo samples at an unseen entry, by both mean vectors at every delay entry and by quantile-rank runs at the draws that set the views' values. Five of the eight tables missed the shift gate on those runs and are left out of the views, so the views hold setup_fall (late) and hold_rise and hold_fall (early) for now. Every part of the project that is not built or not met yet is listed by name in `signoff/pending`.

The surrogate predicts each table's shift from the 24 device shifts of DFFHQNx1. At every modelled entry it is scikit-learn's `LinearRegression` (ordinary least squares) on each device's shift, the square and cube of the strongest devices' shifts and the product of the strongest pairs'. We chose plain least squares because the designed runs fix each device's curve and each pair's product almost exactly and the sampled runs then weigh them against draws where every device moves, whereas a penalised fit would shrink the tail of the curves, where the aged views take their values. The delay tables are modelled at every entry but the two unseen ones, and setup and hold at a 5 by 5 subset joined by a bicubic spline, each rule chosen on measured check draws. [Aged runs and the surrogate](doc/surrogate.rst) gives the design, the record and the figures.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make sample` | makes the venv in `.venv` and runs the main job on its default configuration (`configs/ci.toml`): the fresh DFFHQNx1 at tt, written to `build/fresh/tt/`, its ageing (`build/ageing/tt/`), the surrogate fitted from the committed training record (`build/surrogate/tt/`), a recheck of some of the record's runs, propagation (`build/propagate/tt/`), the late and early views of gated-idle for every method (`build/views/`), their playback netlists (`build/playback/`), the quantile-rank runs (`build/quantile-rank/tt/`), Monte Carlo at (5, 1) (`build/montecarlo/tt/`), the mean vectors at every delay entry (`build/direct/tt/`) and the short report (`build/report/tt/`) |
| `make test` | makes the venv and runs the tests (`pytest`) |

`make signoff` runs `signoff run` on `signoff/sample-fresh.toml` and `signoff/sample-aged.toml`. `make check-wrapper`, `make check-charged`, `make check-duty` and `make check-tail` run our own checks of the wrapper, the ageing path and the views' quantiles. `make study` runs the study on `configs/study.toml`: it characterises DFFHQNx1, DFFHQNx3, SDFLx1, DLLx1, DHLx2 and ICGx2 fresh and signs them off (`signoff/study-fresh.toml`), makes the training record again, which it writes under `tests/cases/`, writes the views of both ageing configurations, and confirms the surrogate at both unseen entries and on every table. CI (`.ci/run`) runs the tests, checks the rows of `signoff/pending`, builds the sample from scratch and signs off its fresh library and its aged views.

The project needs these tools on the machine. They are not installed by the project.

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` |
| ASAP7 in `$PDK_ROOT/asap7` | cell netlists (`netlist/asap7sc7p5t_28_R.sp`) and device models (`models/ngspice/7nm_*.pm`) |
| OpenROAD flow scripts in `$FLOW_HOME` | the shipped SEQ RVT Liberty of each corner (header only) and the cells' LEF (area) |
| Yosys, OpenSTA (`sta`) | mapping and timing the counter (not built yet), and inside `signoff` |
| `signoff` | the project's sign-off of every library we write |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## Steps

The flow runs as steps under `.venv/bin/python -m ilex STEP --config configs/NAME.toml` from the project's root, each writing under `build/`. `python -m ilex STEP --help` says what a step does and lists its options. `--corner` and `--cell` narrow a step to corners that have a `[corner.NAME]` table in the configuration and to cells that have a description in `ilex/cells.py`, and anything else stops the step before it runs, naming the known ones. A step that simulates first checks that ngspice, the OSDI file and the model card of each corner are there. While the pool runs, a step prints the runs done out of the total once per wave of runs. A step writes its result files under temporary names and moves them into place together, so a step that fails leaves the files of its last good run as they were (the fresh step adds only `CELL.failed`).

| Step | Module | Writes |
|---|---|---|
| netlist | `ilex/kit.py`, `ilex/wrap.py`, `ilex/characterise/bench.py` | `build/netlist/CELL.plain.sp` and `CELL.wrapped.sp` |
| fresh | `ilex/characterise/fresh.py`, with `bench.py` (the bench and netlists of a cell), `delay.py`, `capacitance.py`, and `constraint.py` with `search.py` and `capture.py` (setup and hold); deck templates in `ilex/decks/`, each starting from `bench.sp` | `build/fresh/CORNER/CELL.lib` and a `.json` record of the run, or `CELL.failed` naming each failed entry. The cell's timing groups are first held to those of the kit's Liberty of the corner, and the kit's groups of a type we do not characterise are printed |
| check-wrapper | `ilex/checks.py` | comparisons printed, decks under `build/checks/` |
| step-study | `ilex/characterise/stepstudy.py` | the step table printed, figures in `build/step-study/CELL-CORNER.json` (not run in CI) |
| ageing | `ilex/ageing/mean.py`, with `stress.py`, `kinetics.py`, `occupancy.py` and `shifts.py` | stress, occupancy and the mean method's aged arcs at one reference entry in `build/ageing/CORNER/CELL.json` and `.md` |
| calibration | `ilex/ageing/mean.py` | the mean shift of each ageing configuration after ten years of DC at 0.7 V and 125 C, printed |
| check-charged, check-duty | `ilex/checks.py`, with `ilex/ageing/` | comparisons printed, decks under `build/checks/` |
| training | `ilex/ageing/training.py`, with `aged.py`, `rules.py` (the joining rules judged on the check draws) and `record.py` | the training record, `tests/cases/training-CELL-CORNER.npz`, and the rules' figures in `build/surrogate/CORNER/CELL-rules.txt` (study run only) |
| fit | `ilex/ageing/fitting.py`, `ilex/surrogate.py` | checks the record's digest and designed ranges against the current inputs and draws, fits, and writes `build/surrogate/CORNER/CELL.json` |
| recheck | `ilex/ageing/recheck.py` | a fixed handful of the record's runs simulated again and compared within the noise floor, printed |
| noise-floor | `ilex/ageing/noisefloor.py` | the noise floor of the shift gate, `results/noise-floor/CELL-CORNER.txt` (not part of CI or the study run) |
| montecarlo | `ilex/montecarlo.py`, `ilex/gates.py` | Monte Carlo runs at the configured unseen entries against the surrogate, with the value gate on every value, the shift error per table and entry, a histogram and a Kolmogorov-Smirnov p-value; `build/montecarlo/CORNER/CELL.json`, `.txt` and `.png`; exits 1 on a miss |
| direct | `ilex/ageing/direct.py` | both mean vectors of gated-idle at every entry of the configured tables against the surrogate, with the value gate, `build/direct/CORNER/CELL.json` and `.txt`; exits 1 on a miss |
| propagate | `ilex/propagate.py` | the surrogate over the 10^5 draws of each method and held value, each entry's shift at q and at 1 - q and the mean vectors' shifts in `build/propagate/CORNER/CELL.json`, and every draw's shift at the unseen entries in `CELL-unseen.npz` |
| views | `ilex/views.py`, with `ilex/liberty.py` | the late and early view of every configured method as Liberty, `build/views/CORNER-CONFIGURATION-METHOD-VIEW/CELL.lib`, and the shift and held value of each entry in `build/views/CORNER/CELL.json` |
| playback | `ilex/playback.py` | one shift vector per view by a minimum-norm solve, the playback netlist `build/playback/NAME/CELL.sp`, and each view's gap per table in `build/playback/CORNER/CELL.json` and `.txt` |
| quantile-rank | `ilex/quantilerank.py`, `ilex/gates.py` | the draws nearest q and 1 - q at (5, 1) for every written table and view, against the view's entry and the surrogate, `build/quantile-rank/CORNER/CELL.json` and `.txt`; exits 1 on a miss of a written table |
| check-tail | `ilex/quantilerank.py` | the planted wrong-tail fault's check: the fault's view entry propagated afresh against its quantile-rank runs, printed |
| report | `ilex/report.py` | the shifts at the unseen entries per method, their histograms with the Monte Carlo samples, and every ageing parameter as an assumption, `build/report/CORNER/CELL.md` and `CELL-shifts.png` |
| pending | `ilex/pending.py` | checks that every row of `signoff/pending` is of a known kind and that none says a check is not run in CI |

The command line is `ilex/__main__.py`, which checks corners and cells before any step runs. Every step stands on the same few modules: `ilex/config.py` (flow configurations), `ilex/cells.py` (our description of each cell), `ilex/kit.py` (the kit's netlist, Liberty header and LEF), `ilex/wrap.py` (the threshold-shift wrapper), `ilex/spice.py` (deck rendering, ngspice runs and the pool), `ilex/liberty.py` (writing Liberty), `ilex/inputs.py` (checks of the numbers and arrays a function is given) and `ilex/outputs.py` (result files put in place together). None of them imports a step, and the ageing steps import nothing of the fresh step.

How the steps work is written up in four documents:

| Document | Contents |
|---|---|
| [Characterising a cell](doc/characterisation.rst) | the kit's netlist and the wrapper, the decks and their measures, the maximum step, the setup and hold search, and the cost of the fresh cell |
| [Ageing a cell](doc/ageing.rst) | the ageing configurations, the stress run and the occupancy calculation, the mean method's aged arcs at the reference entry for both configurations, the shift draws and the checks of the ageing path |
| [Aged runs and the surrogate](doc/surrogate.rst) | aged runs and their search, the training record, the joining rules, the model, its confirmation and the first surrogate |
| [Aged views and their sign-off](doc/views.rst) | propagation, the late and early views, the quantile-rank runs and the tables they left out, the wrong-tail fault, the playback netlists, the aged sign-off and the report |

## Results

| Figure | Value | Run |
|---|---|---|
| kit median error, delays and slews of DFFHQNx1 at tt (limit 25 %) | 4.2706 % over 196 entries | `signoff run signoff/sample-fresh.toml` on the sample of commit 7490756 |
| kit median error, the four constraint tables (not judged by signoff) | 20.372 % | same run |
| kit median error per cell at tt, delays and slews (limit 25 %) | DFFHQNx1 4.271 % over 196 entries, DFFHQNx3 4.233 % over 196, SDFLx1 4.168 % over 196, DLLx1 3.965 % over 392 (CLK to Q 4.01, D to Q 3.84 %), DHLx2 3.920 % over 392 (3.97, 3.88 %), ICGx2 3.680 % over 196; all six 3.988 % (signoff's own figure) | `signoff run signoff/study-fresh.toml` on the committed libraries (DFFHQNx1 and SDFLx1 from `python -m ilex fresh --config configs/study.toml` at commit 6de0d84, the other four from the same command per cell with the code of commit 45f290a and the steps that `configs/study.toml` gives them), medians from its `models/reference.tt.csv` over entries with a nonzero kit value; SIGNOFF PASS on all six |
| kit median error per cell at tt, per table: cell_rise, cell_fall, rise_transition, fall_transition | DFFHQNx1 5.09, 6.84, 2.39, 4.00 %; DFFHQNx3 5.28, 7.18, 2.77, 3.90 %; SDFLx1 4.76, 6.07, 2.43, 4.02 %; DLLx1 4.57, 5.00, 2.18, 3.77 %; DHLx2 5.13, 5.39, 2.19, 3.63 %; ICGx2 5.13, 4.21, 2.12, 3.71 % | same run |
| kit median error per cell at tt, setup and hold tables (not judged by signoff) | DFFHQNx1 20.20 % over 195 entries (rise_constraint 32.73, fall_constraint 15.32 %), DFFHQNx3 18.89 % over 195, SDFLx1 11.25 % over 1762 (10.67, 11.72 %), DLLx1 17.81 % over 196, DHLx2 12.77 % over 196, ICGx2 9.40 % over 784 (setup 3.37 %, hold 45.85 %: with our rule a blocked cycle stays blocked with ENA rising up to 36.45 ps before CLK at slews of 20 ps, where the kit's hold rise is 21.59 ps) | same run |
| SDFLx1 CLK to QN, the largest difference between its four side states (the table takes the largest) | 0.147 ps (cell_fall), slews 0.014 ps | the fresh run of commit 6de0d84, `side_state_spread_ps` of its record |
| SDFLx1 at constrained and related slew 20 ps, bisected against a sweep of the data edge in 0.1 ps steps (limit 0.2 ps) | SE setup rise when `D * !SI` 24.4697 against 24.4697 ps; SI hold rise when `!D * SE` 12.7640 against 12.7640 ps. The sweep passes from the bisected value up and fails 0.1 ps below it | `tests/test_scan.py::test_scan_constraints_against_a_sweep` at commit 6de0d84 |
| DFFHQNx3 capture with the slot's 60 ps initialising pulse and with 120 ps | 60 ps stores nothing (QN at its power-up level before the capture), 120 ps stores and captures | `tests/test_scan.py::test_dffhqnx3_capture_pulse` at commit 6de0d84 |
| maximum step of delay, slew and capacitance runs, per slew (5, 40 and 320 ps): delay and slew within 0.05 ps or 0.2 % of a 0.1 ps reference | 1 ps at every slew (0.043, 0.044 and 0.043 ps off); at 1.25 ps 0.080, 0.086 and 0.076 ps | `python -m ilex step-study` at commit 7490756, `results/step-study/DFFHQNx1_ASAP7_75t_R-tt.txt` |
| maximum step of setup and hold captures, per slew: constraint within 0.05 ps of a 0.1 ps reference | 1.5, 3 and 1.5 ps (0.038, 0.038 and 0.0495 ps off); at 2 ps at the smallest and largest slew 0.073 and 0.084 ps, at 5 ps at the middle one 0.081 ps | same run |
| maximum steps of DFFHQNx3 by the same rule, on its own load grid (1.44 to 92.16 fF) | delays and slews 1 ps at every slew (0.0420, 0.0367 and 0.0322 ps off; 1.25 ps 0.0600, 0.0565 and 0.0605 ps); captures 1.5, 5 and 1.25 ps (0.0326, 0.0396 and 0.0356 ps off) | `python -m ilex step-study --cell DFFHQNx3_ASAP7_75t_R --workers 3` with the decks of commit 45f290a, `results/step-study/DFFHQNx3_ASAP7_75t_R-tt.txt` |
| maximum steps of SDFLx1 by the same rule | delays and slews 0.5, 0.5 and 1 ps (0.011, 0.011 and 0.037 ps off; 1 ps at the two smaller slews 0.050 and 0.053 ps off); captures 2, 2 and 1.5 ps (0.032, 0.025 and 0.029 ps off). The rule left the smallest slew undecided, because the 0.2 ps candidate's search stopped on "timestep too small", and the steps there are the rule's over the candidates that ran (`signoff/pending`) | `python -m ilex step-study --cell SDFLx1_ASAP7_75t_R`, same code, `results/step-study/SDFLx1_ASAP7_75t_R-tt.txt` |
| setup and hold at constrained and related slew 20 ps, bisected against a sweep of the data edge in 0.1 ps steps (limit 0.2 ps) | setup rise 9.2192, setup fall 0.2321, hold rise -4.4046, hold fall 13.3480 ps. The sweep's first passing offset equals hold rise and is 0.1 ps higher for the other three, whose capture at the bisected value fails by a push-out margin below 1e-4 | `tests/test_constraint.py::test_bisection_against_a_sweep` at commit 7490756 |
| setup rise at the same entry, interpolated crossing of the 0.1 ps search against a 0.01 ps search (limit 0.02 ps) | 9.2192 against 9.2200 ps | `tests/test_constraint.py::test_crossing_against_a_finer_search`, same run |
| DLLx1 and DHLx2 (latch rule) at slews of 20 ps and 0.72 fF, bisected against the sweep (limit 0.2 ps) | DLLx1 setup rise 11.464, setup fall 3.154, hold rise -8.011, hold fall 0.716 ps; DHLx2 1.180, 19.934, 2.921 and -11.762 ps; the sweep's first passing offset equals the bisected value at all eight | `tests/test_latch.py::test_latch_sweep_agrees` with each latch's own steps, at commit cc53a28 |
| D to Q of DLLx1 and DHLx2 at slew 20 ps and 2.88 fF, fresh run against a second simulation (one D edge per run on the plain netlist at a 0.1 ps step, crossings subtracted in Python; limit 0.1 ps) | DLLx1 rise 36.547 against 36.546 ps, fall 39.833 against 39.836 ps; DHLx2 33.944 against 33.943 ps, 38.992 against 39.004 ps; slews within 0.02 ps | `tests/test_latch.py::test_d_to_q_against_a_second_simulation`, same run |
| ICGx2 ENA setup at slews of 20 ps and 1.44 fF, bisected against a sweep of the ENA edge in 0.1 ps steps (limit 0.2 ps) | setup rise 43.674 against 43.674 ps, setup fall 34.306 against 34.306 ps; relaxed CLK to GCLK 20.228 ps | `tests/test_gate.py::test_enable_setup_agrees_with_a_sweep`, same run |
| ICGx2 runt case: ENA falling 34.28125 ps before CLK at the same entry | GCLK peaks at 0.2250 V (between the slew thresholds, 0.07 and 0.63 V) and the setup step fails it; 34.25 ps gives a peak of 0.6137 V and 34.3125 ps a blocked cycle (0.0020 V) | `python tests/cases/icg_runt.py` and `tests/test_gate.py::test_runt_fails_the_setup_step`, same run |
| ICGx2 CLK to GCLK, the largest difference between its three enabled side states | 0.0019 ps (cell_rise) | the fresh run of ICGx2 with the code of commit 45f290a, `side_state_spread_ps` of its record |
| maximum steps of DLLx1, DHLx2 and ICGx2 by the same rule | DLLx1: delays and slews 0.5, 1 and 0.5 ps (0.0148, 0.0418 and 0.0155 ps off), captures 0.5, 8 and 1.5 ps (0.0073, 0.0354 and 0.0436 ps off). DHLx2 on its own load grid: delays 0.5, 0.5 and 1 ps (0.0180, 0.0191, 0.0498 ps), captures 1.25, 1.5 and 2 ps (0.0492, 0.0457, 0.0477 ps). ICGx2 on its own load grid: delays 0.5 ps at every slew (0.0119, 0.0165, 0.0172 ps), captures 2 ps at every slew (0.0255, 0.0175, 0.0285 ps). The rule left the largest slew of DHLx2 and the smallest of ICGx2 undecided, as the smallest of SDFLx1 (`signoff/pending`) | `python -m ilex step-study --cell CELL --workers 3`, DLLx1 with the decks of commit 0bd4238 and the other two with those of 45f290a, each three side by side, `results/step-study/` |
| CLK to QN at slew 10 ps, 2.88 fF, zero-shift wrapper against plain netlist (limit 0.01 ps) | rise 64.3844 against 64.3844 ps, fall 64.6357 against 64.6357 ps | `make check-wrapper` at commit 7987223 (0.4 ps step; side edges as ramps) |
| same entry, 50 mV on every pFET, wrapper against `dvtshift = 0.05` on a copy of the pFET card (limit 0.1 %) | rise 72.8839 against 72.8839 ps, fall 70.7569 against 70.7569 ps | same run |
| pin capacitance CLK, D (rise, fall), the greatest over the side states | 0.4695, 0.4696 fF; 0.5490, 0.5482 fF | `make sample` at commit 7490756 |
| CLK rise capacitance, the deck's measure against the charge integrated from the driver's current waveform (limit 5 %) | 0.4696 against 0.4697 fF (-0.02 %) | the calculation of `tests/test_characterise.py::test_capacitance_against_the_driver_charge`, run at commit 4dd1752 |
| aged search against a 0.01 ps search, setup and hold at the centre entry with 40 mV on every pFET and 20 mV on every nFET (limit 0.02 ps) | 10.9145 against 10.9151, -0.4506 against -0.4516, -5.4159 against -5.4141, 16.1930 against 16.1930 ps, in 4 transients from the fresh values | `tests/test_aged.py::test_aged_search_against_a_finer_search` on the tree of commit e459087 |
| surrogate against one direct run, CLK to QN shift at (1, 5) with the same shifts (limit a quarter of the simulated shift) | cell_rise 19.812 against 19.947 ps, cell_fall 12.273 against 12.625 ps (the first surrogate: 22.286 and 16.417 ps) | `tests/test_aged.py::test_surrogate_against_a_direct_run`, fitted from the training record of commit 8cd7c88 |
| joining rules on the training record's check draws, worst error at the entries they do not model | delays: every seen entry with the neighbour rule 0.037 ps (bound 0.1 ps), the centre cross 0.750 ps; setup and hold: 5 by 5 spline over index values 0.649 ps (RMS 0.030 to 0.240 ps) | `python -m ilex training` with the code of commit 8cd7c88, `results/surrogate/tt/DFFHQNx1_ASAP7_75t_R-rules.txt` |
| shift RMS of the surrogate at the unseen entries, 50 cpe samples of gated-idle (expected at most 0.2 ps) | delays and slews 0.069 to 0.152 ps at (1, 5) and 0.084 to 0.303 ps at (5, 1); setup and hold 0.121 to 0.253 ps and 0.061 to 0.564 ps; over 0.2 ps: cell_fall at (5, 1), setup_rise at (1, 5), hold_fall at (5, 1) | `python -m ilex montecarlo --config configs/study.toml` with the code of commit 979be3f, `results/montecarlo/tt/` |
| value gate on every Monte Carlo value and on both mean vectors at all 49 entries of every table | no value past its bound; worst 0.858 ps of 4.904 ps (cell_fall) and 1.385 ps of 3 ps (hold_fall) | same run, and `python -m ilex direct --config configs/study.toml`, `results/direct/tt/` |
| quantile-rank runs at (5, 1), every table written (both gates) | value gate held on all 150 runs (worst 0.953 ps against 5.077 ps); shift gate missed on 35, in cell_rise, cell_fall, rise_transition, fall_transition and setup_rise, which are left out of the views | `python -m ilex quantile-rank` with the code of commit ff68490 |
| quantile-rank runs at (5, 1) on the written tables, gated-idle and ten-year-always-on | 66 runs, none past a gate; tightest shift gate hold_rise 0.082 ps against 0.084 ps (ten-year-always-on) and hold_fall 0.505 ps against 0.521 ps (gated-idle); the wrong-tail fault's setup_fall of ten-year-always-on, left out of its views, 2 listed misses (0.243 ps against 0.047 ps) | `python -m ilex quantile-rank --config configs/study.toml` with the code of commit dc3bbaa, `results/quantile-rank/tt/` |
| playback vectors, surrogate shift of each written table at its modelled entries against the view's (within 10 % or the noise floor) | late views met; early views 20.9 % (normal), 23.8 % (cpe) and 3.829 ps at a 0.874 ps shift (mean, between its two held values) | `python -m ilex playback --config configs/study.toml`, same code, `results/playback/tt/` |
| hand check of a view entry: one cpe device (eta 2 mV, N_T 4), the propagated quantile against the exact distribution function (limit 2 %) | late entry within 2 % at two entries, early entry 0 as the atom at zero requires | `tests/test_propagate.py::test_one_device_cpe_view_entry_against_the_exact_distribution` |
| wrong-tail check on a patched copy (late setup_fall of cpe under ten-year-always-on at (5, 1), limit 3 ps) | FAIL at 21.153, 21.126 and 21.347 ps; clean tree PASS at 0.210, 0.183 and 0.404 ps | `python -m ilex check-tail` on the tree of commit f1febde, patched and clean |
| record runs simulated again (limit the noise floor of the class) | 16 values of 4 runs, each within 0.0000 ps | `python -m ilex recheck --config configs/study.toml`, same code |
| CPU seconds of one delay run at a fifth of the configured step, ours (getrusage) against the analysis time ngspice prints (limit 0.9 to 1.25 times). ngspice 45 as installed times its analysis on the clock, so this holds while the run has a core to itself | 0.998, 0.997 and 0.999 times in three runs of the test's deck (6.8 to 8.7 s each) on an otherwise idle machine | the test's deck run three times at commit fa687bd; the test itself passed in `bash .ci/run` on clean clones of fa687bd and 5bb4a7e |

The QN fall at the wrapper's entry is about 1.4 ps later than the 63.274 ps of the issue's figure, and the pFET shift moves it by the same 6.12 ps. Our input edge is the header's driver waveform, whose tail is slower than a straight ramp of the same 10 to 90 % time.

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
| tests (`make test`) | 1090 tests | 365 s wall | `bash .ci/run` on a clean clone of commit 9f65f6d (1027 tests and 285 s at 75cea4c, 986 and 422 s at 88000e1) |
| ageing step, both configurations: 5 stress runs, a fresh and 3 aged reference entries | 43 ngspice runs | 1.99 CPU-min | `python -m ilex ageing` at commit b93437e |
| fresh DFFHQNx3 at tt (study run only) | 49 + 6 runs and 49 entries | 15.9 CPU-min in 321 s wall on its own load grid: delay runs 1.53 s each, constraint entries 17.7 s each (1184 captures in 263 transients), with 120 ps initialising pulses. On the header's grid with 0.5 ps captures at the smallest slew it took 26.5 CPU-min at commit 6de0d84 | same runs |
| fresh SDFLx1 at tt (study run only) | 196 + 56 runs and 294 entries (six conditions of three pins) | 81.1 CPU-min in 613 s wall: delay runs 2.63 s each, capacitance runs 2.97 s, constraint entries 14.2 s each (7210 captures in 1554 transients) | same run |
| fresh DLLx1 at tt (study run only) | 98 + 6 runs and 49 entries | 15.5 CPU-min in 340 s wall: delay runs 1.25 s each, constraint entries 16.3 s each (1398 captures in 396 transients) | `python -m ilex fresh --config configs/study.toml --cell DLLx1_ASAP7_75t_R --workers 3` with the decks of commit 0bd4238 and the steps of ea72110, beside a step study and another fresh run |
| fresh DHLx2 at tt (study run only) | 98 + 6 runs and 49 entries | 11.5 CPU-min in 351 s wall: delay runs 1.33 s each, constraint entries 11.3 s each (1440 captures in 437 transients) | the same command for DHLx2 with 2 workers and the code of commit 45f290a, beside the fresh runs of DFFHQNx3 and ICGx2 (3 workers each) |
| fresh ICGx2 at tt (study run only) | 147 + 20 runs and 98 entries (ENA and SE) | 21.7 CPU-min in 440 s wall: delay runs 2.13 s each, capacitance runs 2.00 s, constraint entries 9.7 s each (2170 captures in 452 transients) | same runs |
| step study (not in CI) | 87 candidate runs and 12 reference searches | 37 CPU-min | `python -m ilex step-study` at commit 7490756 |
| step study of DLLx1, DHLx2 and ICGx2 (not in CI) | 147, 147 and 87 candidate runs (the latches time CLK to Q and D to Q) and 12 reference searches each | 16.4 CPU-min (DLLx1, decks of 0bd4238); on their own load grids with the decks of 45f290a, 19.1 (DHLx2), 28.4 (ICGx2) and 31.5 (DFFHQNx3); each three side by side with 3 workers each | `python -m ilex step-study` |
| step study of DFFHQNx3 and SDFLx1 (not in CI) | the same counts per cell | 34.0 and 34.9 CPU-min, run side by side with 4 workers each | `python -m ilex step-study` with the decks of commit 6de0d84 |
| training record (study run only) | 4499 runs, of which 20 level runs failed: 376 check runs at 47 entries, 72 zero, 1544 one-device, 1172 level, 1097 pair and 238 sampled runs | 548 CPU-min against the architecture's 300: check draws 68.6 (57.3 of it setup and hold from fresh starts, 36.6 s an entry), delay designed and sampled runs 112.9 (2.0 to 2.5 s a run), setup and hold designed and sampled runs 363.1 (17.4 to 25.0 s an entry), the failed runs 3.3 | `python -m ilex training` with the code of commits 786a554 to 8cd7c88, the record's `ngspice` figures |
| noise floor (not in CI) | 44 aged runs at both steps and 22 pairs of 0.01 ps searches | 43.5 CPU-min | `python -m ilex noise-floor` with the code of commit 6941682 |
| duty check, both test workloads (`make check-duty`) | 2 stress runs and 8 delay runs | 56.7 CPU-s. CI runs it once patched, for the DF-swap fault, and the asymmetric workload alone in `tests/test_checks.py` | `python -m ilex check-duty` at commit fa687bd, with the ledger |
| Monte Carlo in CI | 50 cpe samples of gated-idle at (5, 1), each a delay run and a setup and hold search | 16.1 CPU-min against the architecture's 25, 2.16 transients per entry | `bash .ci/run` on a clean clone of commit c5a73c9 |
| mean vectors in CI | both vectors of gated-idle at the 49 delay entries, 98 runs | 3.7 CPU-min against 4 | same run (3.6 CPU-min at 88000e1) |
| quantile-rank runs in CI | 42 runs at (5, 1): the written setup_fall, hold_rise and hold_fall of normal and cpe under gated-idle, and the wrong-tail fault's setup_fall of cpe under ten-year-always-on, each a search of one table | 3.6 CPU-min against the architecture's 16 | `bash .ci/run` on a clean clone of commit 88000e1 |
| quantile-rank runs, every table written | 150 runs, of which 102 delay runs | 7.3 CPU-min | `python -m ilex quantile-rank` with the code of commit ff68490 |
| propagation, playback and the wrong-tail check (no ngspice, one core each) | 6 draw sets of 10^5 draws; 6 views, each solved for both held values; 2 sets of the fault's configuration | about 90 s, 45 s and 30 s wall, 693 MB at most | `python -m ilex propagate` with the code of commit ff68490, `playback` and `check-tail` with that of f1febde |
| record recheck in CI | 2 delay runs and 2 setup and hold runs of the record | within the CI total; not counted apart | same run |
| Monte Carlo and mean vectors in the study run | 50 samples at both unseen entries; both vectors at every entry of every table, 196 runs | 30.1 and 28.7 CPU-min | `python -m ilex montecarlo` and `direct --config configs/study.toml` with the code of commit 979be3f |
| CI on a clean clone, with an empty HOME | venv, 986 tests, the pending rows, sample with its ageing step, the fit, the recheck, propagation, the views and their playback, the quantile-rank runs, Monte Carlo at (5, 1), the mean vectors at every delay entry and the report, signoff of the fresh library with three faults and of the six aged views with one; 813 ngspice runs | 54.0 CPU-min, 1678 s wall (50.5 CPU-min and 1337 s at c5a73c9, before the views) | `bash .ci/run` on a clean clone of commit 88000e1 |
| CI on a clean clone, with an empty HOME, at commit 9f65f6d | the same steps with 1090 tests (the latch and clock-gate tests added), 880 ngspice runs, both sample sign-offs passed with their four faults caught | 29.9 CPU-min, 973 s wall (35.3 CPU-min and 1127 s at 25c5365), on the same machine and rates as the row below | `bash .ci/run` on clean clones of commits 9f65f6d and 25c5365 |
| CI on a clean clone, with an empty HOME, at commit 75cea4c | the same steps with 1027 tests, 839 ngspice runs, both sample sign-offs passed with their four faults caught | 35.7 CPU-min, 1071 s wall (29.8 CPU-min and 985 s at 3272ceb). Its runs took about half the CPU time of the same runs at 88000e1 (a delay run of the fresh DFFHQNx1 1.17 s at 3272ceb against the 2.23 s of this table's first row), so its figures do not compare with the row above or with the architecture's budget | `bash .ci/run` on clean clones of commits 75cea4c and 3272ceb |

No cell but DFFHQNx1 is built in CI. At commit 6de0d84 DFFHQNx3's fresh run took 26.5 CPU-min where DFFHQNx1's took 12.3 in the same run. Scaled to the rates of the CI row of 88000e1 (DFFHQNx1 fresh at 16.3 CPU-min), that is about 35 CPU-min, which would take CI's ngspice from 54.0 to about 89 CPU-min, over the architecture's 75. SDFLx1's 81.1 CPU-min is over it alone. Scaled the same way, DFFHQNx3 on its own grid (15.9), DLLx1 (15.5) and ICGx2 (21.7) would each take CI to about 75 CPU-min or more, and DHLx2 (11.5) to about 69. CI runs the latches' and the clock gate's own tests instead (`tests/test_latch.py`, `tests/test_gate.py`).

CI has not been run on a 2-core machine. Its 54.0 CPU-min of ngspice, within the architecture's 90 CPU-min of ngspice work for CI, would take about 27 min of two cores. On this machine the rest of the 1678 s was mostly the tests (422 s), the two sign-off runs with their four faults and the steps that run no ngspice, and how long these take on two cores was not measured. The training record is made by the study run only and costs 548 CPU-min, over its row of 300 (it stands in `signoff/pending`).

The fresh cell was brought within the architecture's budget of 20 CPU-min by three changes, which [Characterising a cell](doc/characterisation.rst) describes under Cost of the fresh cell.

## Sign-off and open items

`signoff/sample-fresh.toml` judges the sample against the kit's own netlist: OpenSTA and Yosys read the Liberty, logic and arcs are simulated again, the kit median is at most 25 %, the committed `results/fresh/tt/DFFHQNx1_ASAP7_75t_R.lib` equals the rebuilt one, and three planted faults in `tests/faults/` must each make our own check fail on an arc value: the pFET shift sign flipped (`make check-wrapper`), eta 1000 times too small (`make check-charged`) and DF swapped with 1 - DF (`make check-duty`). `signoff/pending` lists every cell, arc, corner, method and fault that is not built yet (a reason starting `not built yet:`) and every miss of a written model with its measured figure (`miss:`), and CI prints it. A row that says a written model's check is not run in CI fails CI (`python -m ilex pending`). The surrogate's accuracy checks (the record's digest and designed ranges, the recheck of its runs, Monte Carlo at (5, 1), the mean vectors at every delay entry and both gates on the quantile-rank runs of every written table) all run in CI and fail it when missed.

`signoff/study-fresh.toml` judges every cell that the study builds fresh (DFFHQNx1, DFFHQNx3 and SDFLx1 at tt) the same way, with the committed `results/fresh/tt/` libraries held to the rebuilt ones, and `make study` runs it after the fresh step. It has no planted fault of its own. The sample's three faults are planted in the wrapper and the ageing path, which these fresh libraries do not add to.

`signoff/sample-aged.toml` judges the aged views of gated-idle, a corner per method and view, each marked `unlike_kit` with its configuration, method, view and quantile, against its playback netlist. The committed `results/views/` libraries must equal the rebuilt ones, and the fourth planted fault, the quantile taken from the wrong tail, must make `make check-tail` fail. Only SIGNOFF PASS from `signoff run` is signed off.

Every failing case found in the design, with what was done about it and the test or run that covers it, is kept in the [Design review](doc/design_review.rst). Its rows are cited by name, for example `capture-history` or `duty-abstraction`.
