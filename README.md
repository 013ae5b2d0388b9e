# ilex-ageing

We age the timing of ASAP7 sequential cells with the defect-centric BTI model and write the aged Liberty that sign-off reads. Every cell is taken from the kit's transistor netlist, each transistor gets a threshold-shift source in series with its gate, and the cell is characterised in ngspice, fresh at zero shift and aged with shifts drawn three ways (deterministic mean, Normal with matched moments, compound Poisson-Exponential). Every number in a table comes from our own ngspice runs. The kit's shipped Liberty is read only for its header (units, thresholds, index grids, driver waveform) and as the reference that sign-off compares against.

What is built so far is the fresh DFFHQNx1 at the tt corner, which is the CI sample, and its ageing by the mean method at one reference entry under both ageing configurations. The surrogate of the aged DFFHQNx1 (screening, training, the fit and its Monte Carlo confirmation) is built as steps of their own, outside CI. Its models hold the aged-value gate and miss the shift gate, so no aged table is written from it yet. Everything of the specification that is not built or not met yet is listed by name in `signoff/pending`.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make sample` | makes the venv in `.venv` and runs the main job on its default configuration (`configs/ci.toml`): the fresh DFFHQNx1 at tt, written to `build/fresh/tt/`, and its mean-method ageing at one reference entry, written to `build/ageing/tt/` |
| `make test` | makes the venv and runs the tests (`pytest`) |

`make signoff` runs `signoff run signoff/sample-fresh.toml` on the sample. `make check-wrapper`, `make check-charged` and `make check-duty` run our own checks of the wrapper and of the ageing path. CI (`.ci/run`) runs the tests, builds the sample from scratch and signs it off.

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

The flow runs as steps under `.venv/bin/python -m ilex STEP --config configs/NAME.toml` from the project's root, each writing under `build/`. `python -m ilex STEP --help` says what a step does and lists its options. `--corner` and `--cell` narrow a step to corners that have a `[corner.NAME]` table in the configuration and to cells that have a description in `ilex/cells.py`, and anything else stops the step before it runs, naming the known ones. A step that simulates first checks that ngspice, the OSDI file and the model card of each corner are there. While the pool runs, a step prints the runs done out of the total once per wave of runs. A step writes its result files under temporary names and moves them into place together, so a step that fails leaves the files of its last good run as they were (the fresh step adds only `CELL.failed`).

| Step | Module | Writes |
|---|---|---|
| netlist | `ilex/kit.py`, `ilex/wrap.py` | `build/netlist/CELL.plain.sp` and `CELL.wrapped.sp` |
| fresh | `ilex/characterise/` | `build/fresh/CORNER/CELL.lib` and a `.json` record of the run, or `CELL.failed` naming each failed entry |
| check-wrapper | `ilex/checks.py` | comparisons printed, decks under `build/checks/` |
| step-study | `ilex/characterise/stepstudy.py` | the step table printed, figures in `build/step-study/CELL-CORNER.json` (not run in CI) |
| ageing | `ilex/ageing/` | stress, occupancy and the mean method's aged arcs at one reference entry in `build/ageing/CORNER/CELL.json` and `.md` |
| calibration | `ilex/ageing/mean.py` | the mean shift of each ageing configuration after ten years of DC at 0.7 V and 125 C, printed |
| check-charged, check-duty | `ilex/checks.py` | comparisons printed, decks under `build/checks/` |
| screening | `ilex/ageing/training.py` | each device's change of every table and the active devices, `build/surrogate/CORNER/CELL-screening.json` (not run in CI) |
| training, fit | `ilex/ageing/training.py`, `ilex/surrogate.py` | the training runs in `CELL-runs.json` and the fitted models in `CELL.json`; `fit` refits from the stored runs without ngspice; `surrogate` runs screening, training and fit (not run in CI) |
| noise-floor | `ilex/ageing/noisefloor.py` | the noise floor of the shift gate, `results/noise-floor/CELL-CORNER.txt` (not run in CI) |
| montecarlo | `ilex/montecarlo.py` | Monte Carlo runs at the unseen entries against the surrogate, both gates, `build/montecarlo/CORNER/CELL.json` and `.txt`; exits 1 on a miss (not run in CI) |

The kit's `.sp` holds each cell with its Calibre parasitic children. `kit.py` pulls out the cell and its children, joins continuation lines, drops the `$` annotations, and turns each `M` device into an OSDI `N` instance without `W` (the fin count sets the width). The wrapper puts `Vbti_k g gk dc {sign*dvth_k}` in series with every gate, with sign +1 for an nFET (the gate it sees is lowered) and -1 for a pFET (raised), so a positive shift slows both. The shifts are parameters of the wrapped subcircuit, zero by default, and a deck sets them on the instance line.

Deck templates are plain ngspice decks in `ilex/decks/` with `@name@` placeholders. A delay run of a clocked arc stores one level with an initialising clock edge (the flip-flop has no easy operating point, so every transient starts with `uic`), then gives two measured clock edges with the table's input slew, the first making the output rise and the second making it fall. Measured edges follow the header's normalized driver waveform scaled to the slew. Edges that only set a state are straight ramps of the side slew (20 ps), because each of the driver waveform's seventeen corners is a breakpoint at which ngspice restarts its step. Delay is measured at the header's delay thresholds and slew between its slew thresholds, divided by `slew_derate_from_library`. An output that does not reach within 10 % of its new rail, or a failed measure, is an error for that entry, and a cell with any failed entry is left out of the written library. Pin capacitance is the charge the driver delivers over one edge divided by the swing, in every listed side state (the output holds still in each), and the greatest is written. Runs go through one process pool with one folder a worker, `set num_threads=1` and fixed counts.

The maximum transient step depends on the slews of the run's measured edges. `configs/ci.toml` lists a step for the smallest, middle and largest slew of the delay grid, chosen by `python -m ilex step-study` (see Results): `max_step_ps` for delay, slew and capacitance runs, held to the delays and slews, and `constraint_max_step_ps` for the captures of setup and hold searches, held to the constraints. An edge at a listed slew takes its step, one between two listed slews the lesser of their two, and one beyond the list the step of its end. A run takes the least step over its measured edges.

### Setup and hold

Setup and hold of D against CLK are found by bisection on the data edge, on the header's 7 by 7 constraint grid (constrained pin slew by related pin slew), with the output loaded by the delay grid's smallest load. Offsets carry Liberty's sign, so a larger setup or hold is always the easier one. Each step is a capture: two clock pulses store first the other value and then the one that makes the output switch (so that every capture has the same history, review row 22), the data pin takes its old level, the clock rests for 150 ps, and the measured clock edge comes with the data edge at the offset. The output level at a fixed time after the clock edge decides whether the capture took, a measure that cannot fail. Only where it took is the clock-to-output delay measured, from the clock edge's crossing to the output's last crossing inside the window. A flip-flop step passes when the output takes the value with a delay at most 10 % above that of a relaxed capture, whose data edge ends long before the clock edge. For hold the old value must be captured by the same rule.

The four tables of one entry are searched together, and each round of the searches is one transient that holds one capture for every offset still wanted, each in its own slot. A search starts from a value predicted from entries already found. Off the centre's row and column it is the plane through the other three entries of the square that the entry completes, with a bracket of plus and minus 0.15 ps. On them it is the parabola through the three entries before it on that line (plus and minus 0.35 ps), and next to the centre it is the centre's value (plus and minus 1 ps). The centre itself starts at 0 plus and minus 2 ps. Both ends are simulated first, and while they agree the bracket doubles outward, up to 6 times. It is then halved until it is at most 0.1 ps wide, and up to 4 more times while its failing end has no measured push-out. The value written is the offset where the push-out crosses 10 %, interpolated linearly inside the last bracket, so that the aged searches to come are not rounded to the step. A bracket that never closes is an error for that entry. Entries run in waves outward from the centre of the grid. Each starts once the entries it is predicted from are done, so the values do not depend on which worker finished first.

The values depend on the slot's own timing. They move by about 0.1 ps for each doubling of the initialising clock pulse (60 ps) or of the clock's rest before the measured edge (150 ps), and neither had settled at the longest value tried, 120 ps of pulse and 800 ps of rest (review row 25). Both are part of the definition of every value, fresh and aged, and are the same in every run.

A latch is searched through the same code. Its transparent phase is the clock's idle level, the push-out is timed from the data edge against the transparent D to Q delay, a setup step passes only if Q still holds the new value after the closing edge, and a hold step passes while Q's swing away from the held level stays under 10 % of VDD. The latch rule is tested on DLLx1 at one entry. No latch is in the written library yet.

## Ageing: workload, stress and occupancy

An ageing configuration (`configs/ten-year-always-on.toml`, `configs/gated-idle.toml`) holds every parameter of the defect model: per polarity the defect density, the mean impact at unit gate area and tinv, the mean and Cholesky factor of the eight kinetic coefficients with the population averaged over and its seed, the workload phases with their repeat count, and the study's quantile, draws and seeds. Every number in them is an assumption of the study, not kit data. The two share their defects and kinetics and differ only in the workload: ten years with the clock enable on, or each day one hour on and 23 hours gated, 3653 times. They are calibrated so that ten years of DC at 0.7 V and 125 C give a mean pFET shift of 49.80 mV (nFET 24.95 mV), near the 50 mV mean degradation margin of the BTI variability thesis (Section 8.2), from the thesis's FinFET impact of 4.6 mV at 1400 nm^2 (Table 7.2). `python -m ilex calibration` prints that figure. The loader (`ilex/ageing/configuration.py`) rejects an unknown or missing key, a negative duration or density, a clock duty or data activity outside [0, 1] and a non-positive tinv, naming the key.

Step 3 (`ilex/ageing/stress.py`) runs the fresh cell with the stimulus of its place in the counter, after two settling cycles. DFFHQNx1 is a register behind the clock gate, so an enabled phase gives it 16 cycles of the running clock and data that changes in a seeded share of the cycles equal to the data activity. A gated phase holds its clock low while it holds one value, which is DC and needs one cycle. Every gated phase runs once for each held value, and both results go on. ICGx2 sees the running root clock in every phase, with ENA high while enabled and low while gated and SE low, and holds no value. Its stress run is built and tested, but the cell is not characterised yet. A device is under stress while its gate bias (gate to source for an nFET, source to gate for a pFET, the source being the lower or higher channel end) is above VDD/2. A device that crosses that level gets its duty factor DF, frequency f, and mean biases VH and VL while stressed and not. One that never crosses it gets its mean bias as a DC level.

Step 4 (`ilex/ageing/kinetics.py`, `occupancy.py`) follows Algorithm 5 of the thesis. Each defect of the fixed-seed population has capture and emission times `tau = exp(a + b V/tinv + c/T + d V/(tinv T))`. A switching phase is the closed form of Equations 5.35 to 5.37, which is exactly the periodic steady state at the end of a stress part, and a DC phase is exact single-level relaxation. Phases and repeats chain through Equation 5.38, composed into one affine map and raised to the repeat count in closed form. The steady state at zero bias and the first phase's temperature is subtracted, and `expm1` and `log1p` keep duty 0 and 1 and extreme time constants exact. Each device gets `N_T = nd W L <P - P0>`, with `W = nfin (2 hfin + tfin)` from the kit's model card, and `eta = eta_area / (W L)`. The mean method shifts each device by `eta N_T`.

`python -m ilex ageing` (part of `make sample`) runs steps 3 and 4 for both configurations and simulates CLK to QN at the centre of the delay table and the four setup and hold values at the centre of the constraint table, fresh and with the mean shifts, side by side. Each aged search starts 0.35 ps either side of the fresh value. It writes `build/ageing/tt/DFFHQNx1_ASAP7_75t_R.json` and the tables below, committed as `results/ageing/tt/DFFHQNx1_ASAP7_75t_R.md`. Each row gives a device's stress per phase (DF while switching, the DC level otherwise), its N_T and its shift. The aged setup and hold values come from the same search as the fresh ones. No aged value was compared with a sweep.

#### Configuration ten-year-always-on

| device | run | N_T | shift mV |
|---|---|---|---|
| M0 (n, 2 fins) | DF 0.500 | 8.20 | 18.73 |
| M1 (n, 2 fins) | DF 0.500 | 8.20 | 18.72 |
| M2 (n, 3 fins) | DF 0.625 | 13.06 | 19.88 |
| M3 (n, 3 fins) | DF 0.316 | 11.41 | 17.37 |
| M4 (n, 1 fin) | DF 0.314 | 3.84 | 17.54 |
| M5 (n, 1 fin) | DF 0.626 | 4.38 | 20.02 |
| M6 (n, 1 fin) | DF 0.375 | 3.92 | 17.89 |
| M7 (n, 1 fin) | DF 0.188 | 3.38 | 15.41 |
| M8 (n, 1 fin) | DF 0.189 | 3.57 | 16.30 |
| M9 (n, 1 fin) | DF 0.380 | 3.94 | 18.01 |
| M10 (n, 1 fin) | DF 0.622 | 4.33 | 19.77 |
| M11 (n, 3 fins) | DF 0.622 | 12.98 | 19.77 |
| M12 (p, 2 fins) | DF 0.501 | 16.45 | 37.57 |
| M13 (p, 2 fins) | DF 0.502 | 16.50 | 37.68 |
| M14 (p, 3 fins) | DF 0.375 | 23.44 | 35.68 |
| M15 (p, 3 fins) | DF 0.190 | 20.74 | 31.58 |
| M16 (p, 1 fin) | DF 0.189 | 7.17 | 32.76 |
| M17 (p, 1 fin) | DF 0.375 | 7.87 | 35.93 |
| M18 (p, 1 fin) | DF 0.626 | 8.72 | 39.84 |
| M19 (p, 1 fin) | DF 0.318 | 7.41 | 33.83 |
| M20 (p, 1 fin) | DF 0.310 | 7.66 | 34.98 |
| M21 (p, 1 fin) | DF 0.620 | 8.77 | 40.05 |
| M22 (p, 1 fin) | DF 0.378 | 7.81 | 35.67 |
| M23 (p, 3 fins) | DF 0.378 | 23.42 | 35.66 |

| arc | fresh ps | aged - fresh ps, enabled | taken by the view |
|---|---|---|---|
| cell_rise | 87.607 | +9.977 | late: enabled, early: enabled |
| cell_fall | 87.367 | +9.087 | late: enabled, early: enabled |
| rise_transition | 62.218 | +6.068 | late: enabled, early: enabled |
| fall_transition | 55.219 | +3.606 | late: enabled, early: enabled |
| setup_rise | 9.303 | +1.749 | late: enabled |
| setup_fall | -1.626 | +0.768 | late: enabled |
| hold_rise | -4.681 | -0.830 | early: enabled |
| hold_fall | 16.934 | -0.241 | early: enabled |

#### Configuration gated-idle

| device | active, held 0 | gated, held 0 | N_T, held 0 | shift mV, held 0 | active, held 1 | gated, held 1 | N_T, held 1 | shift mV, held 1 |
|---|---|---|---|---|---|---|---|---|
| M0 (n, 2 fins) | DF 0.500 | DC 0.00 V | 2.23 | 5.09 | DF 0.500 | DC 0.00 V | 2.23 | 5.09 |
| M1 (n, 2 fins) | DF 0.500 | DC 0.70 V | 10.79 | 24.65 | DF 0.500 | DC 0.70 V | 10.79 | 24.65 |
| M2 (n, 3 fins) | DF 0.625 | DC 0.00 V | 3.54 | 5.40 | DF 0.625 | DC 0.70 V | 16.23 | 24.71 |
| M3 (n, 3 fins) | DF 0.316 | DC 0.08 V | 3.85 | 5.86 | DF 0.316 | DC 0.70 V | 16.17 | 24.62 |
| M4 (n, 1 fin) | DF 0.314 | DC 0.00 V | 1.03 | 4.68 | DF 0.314 | DC 0.00 V | 1.03 | 4.68 |
| M5 (n, 1 fin) | DF 0.626 | DC 0.00 V | 1.17 | 5.36 | DF 0.626 | DC 0.70 V | 5.42 | 24.73 |
| M6 (n, 1 fin) | DF 0.375 | DC 0.70 V | 5.38 | 24.58 | DF 0.375 | DC 0.00 V | 1.08 | 4.95 |
| M7 (n, 1 fin) | DF 0.188 | DC 0.00 V | 0.91 | 4.16 | DF 0.188 | DC 0.00 V | 0.91 | 4.16 |
| M8 (n, 1 fin) | DF 0.189 | DC 0.70 V | 5.39 | 24.62 | DF 0.189 | DC 0.09 V | 1.21 | 5.55 |
| M9 (n, 1 fin) | DF 0.380 | DC 0.70 V | 5.39 | 24.61 | DF 0.380 | DC 0.00 V | 1.08 | 4.93 |
| M10 (n, 1 fin) | DF 0.622 | DC 0.00 V | 1.17 | 5.33 | DF 0.622 | DC 0.70 V | 5.41 | 24.71 |
| M11 (n, 3 fins) | DF 0.622 | DC 0.00 V | 3.50 | 5.33 | DF 0.622 | DC 0.70 V | 16.23 | 24.71 |
| M12 (p, 2 fins) | DF 0.501 | DC 0.70 V | 21.55 | 49.21 | DF 0.501 | DC 0.70 V | 21.55 | 49.21 |
| M13 (p, 2 fins) | DF 0.502 | DC 0.00 V | 4.55 | 10.39 | DF 0.502 | DC 0.00 V | 4.55 | 10.39 |
| M14 (p, 3 fins) | DF 0.375 | DC 0.70 V | 32.23 | 49.07 | DF 0.375 | DC 0.00 V | 6.57 | 10.00 |
| M15 (p, 3 fins) | DF 0.190 | DC 0.70 V | 32.21 | 49.03 | DF 0.190 | DC 0.04 V | 6.34 | 9.66 |
| M16 (p, 1 fin) | DF 0.189 | DC 0.00 V | 1.91 | 8.70 | DF 0.189 | DC 0.00 V | 1.91 | 8.70 |
| M17 (p, 1 fin) | DF 0.375 | DC 0.70 V | 10.75 | 49.12 | DF 0.375 | DC 0.00 V | 2.18 | 9.97 |
| M18 (p, 1 fin) | DF 0.626 | DC 0.00 V | 2.40 | 10.96 | DF 0.626 | DC 0.70 V | 10.80 | 49.33 |
| M19 (p, 1 fin) | DF 0.318 | DC 0.00 V | 2.04 | 9.31 | DF 0.318 | DC 0.00 V | 2.04 | 9.31 |
| M20 (p, 1 fin) | DF 0.310 | DC 0.05 V | 2.38 | 10.86 | DF 0.310 | DC 0.70 V | 10.76 | 49.13 |
| M21 (p, 1 fin) | DF 0.620 | DC 0.00 V | 2.39 | 10.94 | DF 0.620 | DC 0.70 V | 10.81 | 49.37 |
| M22 (p, 1 fin) | DF 0.378 | DC 0.70 V | 10.75 | 49.09 | DF 0.378 | DC 0.00 V | 2.17 | 9.93 |
| M23 (p, 3 fins) | DF 0.378 | DC 0.70 V | 32.25 | 49.09 | DF 0.378 | DC 0.00 V | 6.52 | 9.92 |

| arc | fresh ps | aged - fresh ps, held 0 | aged - fresh ps, held 1 | taken by the view |
|---|---|---|---|---|
| cell_rise | 87.607 | +8.687 | +2.287 | late: held 0, early: held 1 |
| cell_fall | 87.367 | +1.855 | +6.978 | late: held 1, early: held 0 |
| rise_transition | 62.218 | +8.648 | +1.520 | late: held 0, early: held 1 |
| fall_transition | 55.219 | +0.929 | +4.019 | late: held 1, early: held 0 |
| setup_rise | 9.303 | +0.378 | +4.283 | late: held 1 |
| setup_fall | -1.626 | +6.066 | +0.087 | late: held 0 |
| hold_rise | -4.681 | +0.396 | -3.058 | early: held 0 |
| hold_fall | 16.934 | -5.185 | +0.783 | early: held 1 |

Delays and slews at 40 ps and 5.76 fF, setup and hold at 40 and 40 ps, from `python -m ilex ageing` at commit b93437e.

Under gated-idle the held value decides which half of the devices sits under DC stress for 23 hours a day, so holding 0 slows QN rising by 8.7 ps and holding 1 slows QN falling by 7.0 ps. The last column names the held value that each view will take for that arc: the late view the larger delay, slew and setup, the early view the smaller delay and slew and the larger hold.

### Shift draws

`ilex/ageing/shifts.py` draws each device's shift by the three methods from its eta and N_T: the mean method's single vector `eta N_T`, a Normal with mean `eta N_T` and variance `2 eta^2 N_T` (thesis Equation 3.19, negative draws kept), and the compound Poisson-Exponential shift, a Gamma of shape `N ~ Poisson(N_T)` and scale eta, zero when `N = 0` (Equations 3.12 to 3.14). Its exact distribution function is the Poisson-weighted sum of regularised lower incomplete gamma functions with the atom at zero (Equation 3.17). The ageing step draws 10^5 vectors per random method, configuration and held value with fixed seeds, and builds the training box around all of them: each device's smallest and largest draw, widened by 10 % of the range. The count of draws outside the box is computed and must be zero, and it was 0 in `python -m ilex ageing` at commit e60e9d6. The sampler is held to the exact distribution function at a tail of 1e-4 with 10^7 draws (`tests/test_shifts.py` at commit e60e9d6, seed 11): the fraction beyond that point was 1.027e-4 and 0.945e-4 at N_T 8 and 1.5 (bound 1e-4 plus or minus 1.04e-5, two-sided 99.9 %), and a sampler with eta 5 % high gave 2.109e-4 and 1.597e-4 and fails.

### Checks of the ageing path

| Check | Result | Run |
|---|---|---|
| occupancy: the closed form and its chain against scipy's LSODA integration of the two-state Markov equation over square waves, at DF 0, DF 1, DF 0.2 and 0.8, DC phases of a device that does not switch, and three unlike phases repeated three times, with scaled kinetics (limit 1e-6 on every defect's occupancy) | worst difference 3.66e-11, at a DC phase of 0.7 V | `tests/test_markov_ode.py` on the tree of commit 40a0ddd |
| all-charged: CLK to QN at slew 10 ps, 2.88 fF, with the occupancy path's shifts under a DC test phase in which every defect ends charged (`tests/cases/all-charged.toml`), against `nd eta_area` (56.028 mV pFET, 28.014 mV nFET) on both model cards through `dvtshift` (limit 0.1 %) | rise 76.9911 against 76.9911 ps, fall 76.2606 against 76.2605 ps | `make check-charged` at commit 74da43f |
| duty: the same arc under two time-scaled test workloads, `tests/cases/asymmetric.toml` (20 % clock duty, data in a quarter of the cycles) and `tests/cases/symmetric.toml` (the sample's 1 GHz at 50 % duty, data in half the cycles). The closed form on DF, f, VH and VL is compared with a reference chain that integrates the two-state Markov equation over a square wave taken from each device's gate waveform, at its time-weighted VH and VL between its own interpolated VDD/2 crossings (limit 10 % of that chain's ageing). The closed form's error against the chain over the gate waveform itself is the two-level abstraction's own, and is printed as a figure that never fails the check (review row 27) | asymmetric: rise 68.7533 against 68.7478 ps (+0.13 % of 4.360 ps ageing), fall 66.8810 against 66.8749 ps (+0.27 % of 2.239 ps). Symmetric: rise 69.0200 against 69.0102 ps (+0.21 % of 4.623 ps), fall 69.6005 against 69.6043 ps (-0.08 % of 4.968 ps). Abstraction error: asymmetric -0.2417 ps (-5.2 %) rise and -0.2924 ps (-11.5 %) fall, symmetric -0.2036 ps (-4.2 %) rise and -0.2690 ps (-5.1 %) fall | `python -m ilex check-duty` at commit fa687bd |
| planted faults: eta 1000 times too small, DF swapped with 1 - DF (`tests/faults/`) | eta too small makes its check fail on both edges. With DF swapped the closed form is 2.4823 and 5.5525 ps above the square-wave chain on the asymmetric workload (57 % and 248 % of its ageing), so both edges fail. On the symmetric workload the rise edge fails at 2.1603 ps (47 %) and the fall edge passes at 0.3216 ps (6.5 %), because the clock's devices switch at DF 0.50, which the swap leaves in place | `signoff run signoff/sample-fresh.toml` at commit 74da43f (3 of 3 faults caught), and for the DF figures `python -m ilex check-duty` on a copy of commit fa687bd patched with `tests/faults/df_swapped.patch` |

## Aged runs and the surrogate

An aged run sets all of one draw's shifts on the wrapped cell and measures every table at the entries it is given: one delay run per entry for both CLK to QN edges, and one search of the four setup and hold tables, whose captures share each transient (`ilex/ageing/aged.py`). A run is one job of the pool in one worker's folder. The architecture asks for one ngspice process, but the search picks each transient's offsets from the last one's margins, so each transient is its own batch run (review row 33).

The aged search (`constraint.Crossing`) starts with two captures 0.25 ps either side of a predicted value. From then on it estimates where the push-out crosses 10 %, from the measured margins nearest the bracket (inverse quadratic through three, the line through two), and places a pair of captures 0.1 ps apart around each estimate. It ends with a failing and a passing capture at most 0.1 ps apart, both with a measured push-out, and its value is the crossing interpolated between them. Without a bracket yet it steps out by up to three times the span of its captures, at most 6 times, and a bracket whose failing end never switched is cut in three. It may take 20 transients. Screening starts each search at the fresh value, training at the fresh value plus the screening's linear guess of the shift, and Monte Carlo at the fresh value plus the surrogate's prediction.

At the largest slews a single device moves a setup or hold by tens of ps, because an input stage's switching point moves against a slow edge (review row 29). The capture's delay is therefore measured from the start of its watch, so an output that moves before the clock's 50 % crossing gets a negative delay, and an output still moving at the probe whose crossing could not be measured is a failed capture without a push-out.

### Screening and training

Screening runs the cell at zero shift and with each of its 24 devices alone at its largest draw over every method, configuration and held value, at the centre entry (3, 3) and the corner of largest slew and load (6, 6). A device is active for a table when its change at either entry is at least 5 % of the table's largest change (`share` in `configs/ci.toml`). Devices that are active for no table are held at their mean in training. The run with the code of commit 6941682 gave these active sets.

| Table | Active devices |
|---|---|
| cell_rise | M0 M7 M13 M23 |
| cell_fall | M0 M11 M12 M13 M18 M19 |
| rise_transition | M23 |
| fall_transition | M11 M18 M19 |
| setup_rise | M0 M2 M3 M12 M14 M18 |
| setup_fall | M0 M2 M6 M12 M13 M14 M15 |
| hold_rise | M0 M2 M3 M6 M12 M14 M16 M18 |
| hold_fall | M0 M4 M5 M13 M14 M15 M18 M19 |

The largest single changes were at (6, 6): M23, the QN pull-up, moved cell_rise by 110 ps, and M14, the data input pFET, moved hold_fall by -83 ps.

Training takes three runs per coefficient of the largest table model, rounded up to a multiple of the nine training entries (the four corners, the four mid-edges and the centre). The stored runs were made for the first form of the model (below), whose 35 coefficients for 8 active devices gave 108 runs, 12 at each entry. The form now used has 30 coefficients for those 8 devices, for which the step runs 90. Each run is one draw at one entry. A draw follows each active device's marginal through the empirical quantile of the pooled draws (10^5 per random method, configuration and held value, and the mean shifts), from a Latin hypercube. A fifth of the runs (`tail_share`) are tail points, in which every active device takes its lower or its upper 1 % band, each by a coin of its own.

### The model

Each table has its own `LinearRegression` from scikit-learn. Its inputs per active device are the shift dv in mV, dv x and dv y, then x, y, x squared, y squared and x y, where x and y are the entry's index values (slew and load, or the two slews) scaled linearly so that each axis runs from -1 to 1. It predicts the shift, aged minus fresh at the same entry. We chose it because a moved switching point shifts a constraint in proportion to the slew and an output device's share of a delay grows with the load, so each device's sensitivity linear in the index values is the expected first order. The terms in x and y alone carry the part of the devices held at their mean, which differs from entry to entry. A linear least-squares fit keeps the coefficient count, and with it the training count, explicit: 3 per device and 6 more, so 30 for the 8 devices of hold rise and hold fall. The grids are geometric, so the positions 0 to 6 would have made the dependence on the index exponential (review row 30). Screening runs are fitted too.

The first fit had dv squared per device and only x and y as terms of their own. Four forms were compared on the stored screening and training runs alone, each fitted with one of the five inner training entries left out and scored there, and the form above had the smallest worst RMS error over the tables (1.90 ps, against 2.90 ps for the first fit, 2.07 ps with dv x y added and 2.77 ps with dv squared added), and 13 of its left-out runs past the value gate against 28 (review row 35). Its residuals on its own runs are larger at the extremes, up to 25.9 ps on rise_transition, on the screening run with M23 alone at its largest draw, 112.5 mV, at (6, 6).

### Confirmation and its gates

Monte Carlo draws 50 cpe samples of gated-idle, 25 for each held value (seeds 60 and 61), and runs each at the two unseen entries (1, 5) and (5, 1) in one job. Both gates are checked on every table of every sample, and `python -m ilex montecarlo` exits 1 when either misses.

| Gate | Bound |
|---|---|
| aged value | 5 % of the simulated value or 2 ps, whichever is larger; 3 ps for setup and hold |
| shift | 10 % of the simulated shift or the noise floor of the class of table, whichever is larger |

The noise floor is the largest change of a shift at the nine training and two unseen entries when the maximum step is halved, and for setup and hold also when both crossings come from 0.01 ps searches, for the mean shifts of gated-idle with held value 0. It is 0.0178 ps for delays and slews and 0.0467 ps for setup and hold (`python -m ilex noise-floor` with the code of commit 6941682, `results/noise-floor/DFFHQNx1_ASAP7_75t_R-tt.txt`).

The surrogate holds the value gate and misses the shift gate. In `python -m ilex montecarlo` with the code of commit f3e5533 (`results/montecarlo/tt/DFFHQNx1_ASAP7_75t_R.txt`) the worst aged value was 0.661 to 4.092 ps from ngspice, within its bound on every table. The predicted shift was past its bound in 528 of the 800 comparisons, on every table, with worst errors of 0.52 to 1.74 ps against bounds of 0.018 to 0.050 ps. The RMS error of the predicted shift was 0.31 to 2.79 ps per table and entry. Each table stands in `signoff/pending` with these figures, and no aged table is written from the surrogate. Part of the miss is the screening itself: the devices held at their mean for a table still vary in the samples, and by a linear estimate from their screened changes they alone move setup and hold by more than 10 % of the whole shift in 15 to 26 of the 50 samples at the centre entry (review row 34).

The first form of the model (dv squared per device, no quadratic in the indices) was confirmed on the 50 samples of seed 50 with the code of commit f1df09d. It missed the value gate on rise_transition (7.011 ps against 2 ps), setup_rise (3.013 against 3 ps) and hold_fall (3.084 against 3 ps), and the shift gate in 559 of 800 comparisons.

Before the form was changed, other feature sets were also fitted on the stored runs and scored on the Monte Carlo points of seed 50, outside the repository, so those points are not unseen for them, and that seed is no longer used. A model linear in each device's shift with dv x and dv y and an offset quadratic in x and y held the value gate there on all eight tables and missed the shift gate in 44 to 77 of 100 comparisons per table. Giving every table all 16 devices that training varies did not help, nor did adding dv x y.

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
| aged search against a 0.01 ps search, setup and hold at the centre entry with 40 mV on every pFET and 20 mV on every nFET (limit 0.02 ps) | 10.9145 against 10.9151, -0.4506 against -0.4516, -5.4159 against -5.4141, 16.1930 against 16.1930 ps, in 4 transients from the fresh values | `tests/test_aged.py::test_aged_search_against_a_finer_search` on the tree of commit e459087 |
| surrogate against one direct run, CLK to QN shift at (1, 5) with the same shifts (limit half the simulated shift) | cell_rise 22.286 against 19.947 ps, cell_fall 16.417 against 12.625 ps (19.377 and 11.919 ps with the first form) | `tests/test_aged.py::test_surrogate_against_a_direct_run` with `results/surrogate/tt/DFFHQNx1_ASAP7_75t_R.json` of commit f3e5533 |
| CPU seconds of one delay run at a fifth of the configured step, ours (getrusage) against the analysis time ngspice prints (limit 0.9 to 1.25 times). ngspice 45 as installed times its analysis on the clock, so this holds while the run has a core to itself | 0.998, 0.997 and 0.999 times in three runs of the test's deck (6.8 to 8.7 s each) on an otherwise idle machine | the test's deck run three times at commit fa687bd; the test itself passed in `bash .ci/run` on clean clones of fa687bd and 5bb4a7e |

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
| tests (`make test`) | 746 tests | 342 s wall | `bash .ci/run` on a clean clone of commit fa687bd, with a run of `python -m ilex check-duty` sharing the machine for its first two minutes (704 tests and 239 s at 5cae8d9) |
| ageing step, both configurations: 5 stress runs, a fresh and 3 aged reference entries | 43 ngspice runs | 1.99 CPU-min | `python -m ilex ageing` at commit b93437e |
| step study (not in CI) | 87 candidate runs and 12 reference searches | 37 CPU-min | `python -m ilex step-study` at commit 7490756 |
| screening (not in CI) | 25 aged runs at 2 entries, 253 setup and hold transients, 1496 captures | 60.0 s a run, 25.0 CPU-min against the architecture's 8 | `python -m ilex screening` with the code of commit 6941682 (8 workers) |
| training (not in CI) | 108 aged runs at 1 entry, 606 transients, 3674 captures | 35.7 s a run (16.6 s at the centre, 54.3 s at (0, 6)), 64.2 CPU-min against 24 | `python -m ilex training`, same code |
| Monte Carlo (not in CI) | 50 aged runs at 2 entries, 364 transients, 2618 captures | 56.3 s a run, 46.9 CPU-min against 18 | `python -m ilex montecarlo` with the code of commit f3e5533 (43.3 CPU-min and 403 transients at f1df09d) |
| noise floor (not in CI) | 44 aged runs at both steps and 22 pairs of 0.01 ps searches | 43.5 CPU-min | `python -m ilex noise-floor` with the code of commit 6941682 |
| duty check, both test workloads (`make check-duty`) | 2 stress runs and 8 delay runs | 56.7 CPU-s. CI runs it once patched, for the DF-swap fault, and the asymmetric workload alone in `tests/test_checks.py` | `python -m ilex check-duty` at commit fa687bd, with the ledger |
| CI on a clean clone, with an empty HOME | venv, 746 tests, sample with its ageing step, signoff with three faults; 465 ngspice runs | 28.2 CPU-min, 1024 s wall, the tests 328 s of it (30.8 CPU-min and 1144 s at fa687bd, with a check-duty run sharing the machine at first; 28.4 CPU-min and 817 s at d43f77e) | `bash .ci/run` on a clean clone of commit 5bb4a7e |

CI has not been run on a 2-core machine. Its 23.0 to 30.8 CPU-min of ngspice would take about 12 to 16 min of two cores, inside the specification's 60 min and the architecture's 90 CPU-min for CI. Screening, training and Monte Carlo are not in CI. With them, at the figures above, CI's ngspice work would be about 165 CPU-min.

The fresh cell was at 54.5 CPU-min at commit 22384cb (review row 26). Three changes brought it within its row. A search now starts at a value extrapolated from finished entries and takes 5.6 captures on average (1194 less the 98 relaxed captures, over 196 tables) where it took 9.9. Captures take the step that the constraints hold (1.5 ps, 3 ps at the 40 ps slew) rather than the 1 ps that delays need. The slot lost the parts that do not move the values (review row 25), so a setup capture at 40 ps slews spans 0.56 ns where it spanned 0.74 ns.

## Sign-off and open items

`signoff/sample-fresh.toml` judges the sample against the kit's own netlist: OpenSTA and Yosys read the Liberty, logic and arcs are simulated again, the kit median is at most 25 %, the committed `results/fresh/tt/DFFHQNx1_ASAP7_75t_R.lib` equals the rebuilt one, and three planted faults in `tests/faults/` must each make our own check fail on an arc value: the pFET shift sign flipped (`make check-wrapper`), eta 1000 times too small (`make check-charged`) and DF swapped with 1 - DF (`make check-duty`). `signoff/pending` lists every cell, arc, corner, method and fault that is not built yet, and CI prints it.

The project's own review table of the design is `doc/design_review.rst`.
