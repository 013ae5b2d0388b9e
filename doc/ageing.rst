Ageing a cell
=============

An ageing configuration (``configs/ten-year-always-on.toml``, ``configs/gated-idle.toml``) holds every parameter of
the defect model: per polarity the defect density, the mean impact at unit gate area and tinv, the mean and Cholesky
factor of the eight kinetic coefficients with the population averaged over and its seed, the workload phases with
their repeat count, and the study's quantile, draws and seeds. Every number in them is an assumption of the study, not
kit data. The two share their defects and kinetics and differ only in the workload: ten years with the clock enable
on, or each day one hour on and 23 hours gated, 3653 times. They are calibrated so that ten years of DC at 0.7 V and
125 C give a mean pFET shift of 49.80 mV (nFET 24.95 mV), near the 50 mV mean degradation margin of the BTI
variability thesis (Section 8.2), from the thesis's FinFET impact of 4.6 mV at 1400 nm^2 (Table 7.2).
``python -m ilex calibration`` prints that figure. The loader (``ilex/ageing/configuration.py``) rejects an unknown or
missing key, a negative duration or density, a clock duty or data activity outside [0, 1] and a non-positive tinv,
naming the key.

Stress
------

The stress run (``ilex/ageing/stress.py``) simulates the fresh cell with the stimulus of its place in the counter,
after two settling cycles. DFFHQNx1 is a register behind the clock gate, so an enabled phase gives it 16 cycles of the
running clock and data that changes in a seeded share of the cycles equal to the data activity. A gated phase holds
its clock low while it holds one value, which is DC and needs one cycle. Every gated phase runs once for each held
value, and both results go on. ICGx2 sees the running root clock in every phase, with ENA high while enabled and low
while gated and SE low, and holds no value. Its stress run is built and tested, but the cell is not characterised yet.
A device is under stress while its gate bias (gate to source for an nFET, source to gate for a pFET, the source being
the lower or higher channel end) is above VDD/2. A device that crosses that level gets its duty factor DF, frequency
f, and mean biases VH and VL while stressed and not. One that never crosses it gets its mean bias as a DC level.

Occupancy
---------

The occupancy calculation (``ilex/ageing/kinetics.py``, ``occupancy.py``) follows Algorithm 5 of the thesis. Each
defect of the fixed-seed population has capture and emission times ``tau = exp(a + b V/tinv + c/T + d V/(tinv T))``. A
switching phase is the closed form of Equations 5.35 to 5.37, which is exactly the periodic steady state at the end of
a stress part, and a DC phase is exact single-level relaxation. Phases and repeats chain through Equation 5.38,
composed into one affine map and raised to the repeat count in closed form. The steady state at zero bias and the
first phase's temperature is subtracted, and ``expm1`` and ``log1p`` keep duty 0 and 1 and extreme time constants
exact. Each device gets ``N_T = nd W L <P - P0>``, with ``W = nfin (2 hfin + tfin)`` from the kit's model card, and
``eta = eta_area / (W L)``. The mean method shifts each device by ``eta N_T``.

Aged arcs at the reference entry
--------------------------------

``python -m ilex ageing`` (part of ``make sample``) makes the stress runs and the occupancy calculation for both
configurations and simulates CLK to QN at the centre of the delay table and the four setup and hold values at the
centre of the constraint table, fresh and with the mean shifts, side by side. Each aged search starts 0.35 ps either
side of the fresh value. It writes ``build/ageing/tt/DFFHQNx1_ASAP7_75t_R.json`` and the tables below, committed as
``results/ageing/tt/DFFHQNx1_ASAP7_75t_R.md``. Each row gives a device's stress per phase (DF while switching, the DC
level otherwise), its N_T and its shift. The aged setup and hold values come from the same search as the fresh ones.
No aged value was compared with a sweep.

Configuration ten-year-always-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============  ========  =====  ========
device           run       N_T    shift mV
===============  ========  =====  ========
M0 (n, 2 fins)   DF 0.500  8.20   18.73
M1 (n, 2 fins)   DF 0.500  8.20   18.72
M2 (n, 3 fins)   DF 0.625  13.06  19.88
M3 (n, 3 fins)   DF 0.316  11.41  17.37
M4 (n, 1 fin)    DF 0.314  3.84   17.54
M5 (n, 1 fin)    DF 0.626  4.38   20.02
M6 (n, 1 fin)    DF 0.375  3.92   17.89
M7 (n, 1 fin)    DF 0.188  3.38   15.41
M8 (n, 1 fin)    DF 0.189  3.57   16.30
M9 (n, 1 fin)    DF 0.380  3.94   18.01
M10 (n, 1 fin)   DF 0.622  4.33   19.77
M11 (n, 3 fins)  DF 0.622  12.98  19.77
M12 (p, 2 fins)  DF 0.501  16.45  37.57
M13 (p, 2 fins)  DF 0.502  16.50  37.68
M14 (p, 3 fins)  DF 0.375  23.44  35.68
M15 (p, 3 fins)  DF 0.190  20.74  31.58
M16 (p, 1 fin)   DF 0.189  7.17   32.76
M17 (p, 1 fin)   DF 0.375  7.87   35.93
M18 (p, 1 fin)   DF 0.626  8.72   39.84
M19 (p, 1 fin)   DF 0.318  7.41   33.83
M20 (p, 1 fin)   DF 0.310  7.66   34.98
M21 (p, 1 fin)   DF 0.620  8.77   40.05
M22 (p, 1 fin)   DF 0.378  7.81   35.67
M23 (p, 3 fins)  DF 0.378  23.42  35.66
===============  ========  =====  ========

===============  ========  ========================  =============================
arc              fresh ps  aged - fresh ps, enabled  taken by the view
===============  ========  ========================  =============================
cell_rise        87.607    +9.977                    late: enabled, early: enabled
cell_fall        87.367    +9.087                    late: enabled, early: enabled
rise_transition  62.218    +6.068                    late: enabled, early: enabled
fall_transition  55.219    +3.606                    late: enabled, early: enabled
setup_rise       9.303     +1.749                    late: enabled
setup_fall       -1.626    +0.768                    late: enabled
hold_rise        -4.681    -0.830                    early: enabled
hold_fall        16.934    -0.241                    early: enabled
===============  ========  ========================  =============================

Configuration gated-idle
~~~~~~~~~~~~~~~~~~~~~~~~

===============  ==============  =============  ===========  ================  ==============  =============  ===========  ================
device           active, held 0  gated, held 0  N_T, held 0  shift mV, held 0  active, held 1  gated, held 1  N_T, held 1  shift mV, held 1
===============  ==============  =============  ===========  ================  ==============  =============  ===========  ================
M0 (n, 2 fins)   DF 0.500        DC 0.00 V      2.23         5.09              DF 0.500        DC 0.00 V      2.23         5.09
M1 (n, 2 fins)   DF 0.500        DC 0.70 V      10.79        24.65             DF 0.500        DC 0.70 V      10.79        24.65
M2 (n, 3 fins)   DF 0.625        DC 0.00 V      3.54         5.40              DF 0.625        DC 0.70 V      16.23        24.71
M3 (n, 3 fins)   DF 0.316        DC 0.08 V      3.85         5.86              DF 0.316        DC 0.70 V      16.17        24.62
M4 (n, 1 fin)    DF 0.314        DC 0.00 V      1.03         4.68              DF 0.314        DC 0.00 V      1.03         4.68
M5 (n, 1 fin)    DF 0.626        DC 0.00 V      1.17         5.36              DF 0.626        DC 0.70 V      5.42         24.73
M6 (n, 1 fin)    DF 0.375        DC 0.70 V      5.38         24.58             DF 0.375        DC 0.00 V      1.08         4.95
M7 (n, 1 fin)    DF 0.188        DC 0.00 V      0.91         4.16              DF 0.188        DC 0.00 V      0.91         4.16
M8 (n, 1 fin)    DF 0.189        DC 0.70 V      5.39         24.62             DF 0.189        DC 0.09 V      1.21         5.55
M9 (n, 1 fin)    DF 0.380        DC 0.70 V      5.39         24.61             DF 0.380        DC 0.00 V      1.08         4.93
M10 (n, 1 fin)   DF 0.622        DC 0.00 V      1.17         5.33              DF 0.622        DC 0.70 V      5.41         24.71
M11 (n, 3 fins)  DF 0.622        DC 0.00 V      3.50         5.33              DF 0.622        DC 0.70 V      16.23        24.71
M12 (p, 2 fins)  DF 0.501        DC 0.70 V      21.55        49.21             DF 0.501        DC 0.70 V      21.55        49.21
M13 (p, 2 fins)  DF 0.502        DC 0.00 V      4.55         10.39             DF 0.502        DC 0.00 V      4.55         10.39
M14 (p, 3 fins)  DF 0.375        DC 0.70 V      32.23        49.07             DF 0.375        DC 0.00 V      6.57         10.00
M15 (p, 3 fins)  DF 0.190        DC 0.70 V      32.21        49.03             DF 0.190        DC 0.04 V      6.34         9.66
M16 (p, 1 fin)   DF 0.189        DC 0.00 V      1.91         8.70              DF 0.189        DC 0.00 V      1.91         8.70
M17 (p, 1 fin)   DF 0.375        DC 0.70 V      10.75        49.12             DF 0.375        DC 0.00 V      2.18         9.97
M18 (p, 1 fin)   DF 0.626        DC 0.00 V      2.40         10.96             DF 0.626        DC 0.70 V      10.80        49.33
M19 (p, 1 fin)   DF 0.318        DC 0.00 V      2.04         9.31              DF 0.318        DC 0.00 V      2.04         9.31
M20 (p, 1 fin)   DF 0.310        DC 0.05 V      2.38         10.86             DF 0.310        DC 0.70 V      10.76        49.13
M21 (p, 1 fin)   DF 0.620        DC 0.00 V      2.39         10.94             DF 0.620        DC 0.70 V      10.81        49.37
M22 (p, 1 fin)   DF 0.378        DC 0.70 V      10.75        49.09             DF 0.378        DC 0.00 V      2.17         9.93
M23 (p, 3 fins)  DF 0.378        DC 0.70 V      32.25        49.09             DF 0.378        DC 0.00 V      6.52         9.92
===============  ==============  =============  ===========  ================  ==============  =============  ===========  ================

===============  ========  =======================  =======================  ===========================
arc              fresh ps  aged - fresh ps, held 0  aged - fresh ps, held 1  taken by the view
===============  ========  =======================  =======================  ===========================
cell_rise        87.607    +8.687                   +2.287                   late: held 0, early: held 1
cell_fall        87.367    +1.855                   +6.978                   late: held 1, early: held 0
rise_transition  62.218    +8.648                   +1.520                   late: held 0, early: held 1
fall_transition  55.219    +0.929                   +4.019                   late: held 1, early: held 0
setup_rise       9.303     +0.378                   +4.283                   late: held 1
setup_fall       -1.626    +6.066                   +0.087                   late: held 0
hold_rise        -4.681    +0.396                   -3.058                   early: held 0
hold_fall        16.934    -5.185                   +0.783                   early: held 1
===============  ========  =======================  =======================  ===========================

Delays and slews at 40 ps and 5.76 fF, setup and hold at 40 and 40 ps, from ``python -m ilex ageing`` at commit
b93437e.

Under gated-idle the held value decides which half of the devices sits under DC stress for 23 hours a day, so holding
0 slows QN rising by 8.7 ps and holding 1 slows QN falling by 7.0 ps. The last column names the held value that each
view will take for that arc: the late view the larger delay, slew and setup, the early view the smaller delay and slew
and the larger hold.

Across corners
--------------

The step runs at ss and ff as at tt, each corner on its own model card and kit Liberty header, and given two corners
or more (``--corner tt --corner ss --corner ff``, as ``make study`` runs it) it also writes
``build/ageing/CELL-corners.md`` with every device's mean shift and the reference entry's aged - fresh arcs side by
side. The committed copy is ``results/ageing/DFFHQNx1_ASAP7_75t_R-corners.md``, from the run with the code of commit
5a08fdc, and the per-corner tables are beside it under ``results/ageing/ss/`` and ``ff/``.

The workload's phases fix the stress voltage and temperature, so the corner reaches the shifts only through the
stress waveforms of the internal nodes. No device's mean shift moves by more than 0.22 mV from tt's (M8 held at 1
under gated-idle, 5.55 mV at tt and 5.77 mV at ss). The same shifts cost more time at the slow corner. Under
ten-year-always-on CLK to QN rise ages by 9.98 ps at tt, 17.12 ps at ss and 5.98 ps at ff (11.4, 13.1 and 9.7 % of
the fresh value), and the rise slew by 9.8, 11.8 and 7.1 %. setup_rise and hold_rise keep that order, and the two
shifts below 1 ps do not: under ten-year-always-on setup_fall moves by +0.77, +0.61 and +0.66 ps and hold_fall by
-0.24, +0.44 and -0.53 ps at tt, ss and ff.

Shift draws
-----------

``ilex/ageing/shifts.py`` draws each device's shift by the three methods from its eta and N_T: the mean method's
single vector ``eta N_T``, a Normal with mean ``eta N_T`` and variance ``2 eta^2 N_T`` (thesis Equation 3.19, negative
draws kept), and the compound Poisson-Exponential shift, a Gamma of shape ``N ~ Poisson(N_T)`` and scale eta, zero
when ``N = 0`` (Equations 3.12 to 3.14). Its exact distribution function is the Poisson-weighted sum of regularised
lower incomplete gamma functions with the atom at zero (Equation 3.17). The ageing step draws 10^5 vectors per random
method, configuration and held value with fixed seeds, and builds the training box around all of them: each device's
smallest and largest draw, widened by 10 % of the range. The count of draws outside the box is computed and must be
zero, and it was 0 in ``python -m ilex ageing`` at commit e60e9d6. The sampler is held to the exact distribution
function at a tail of 1e-4 with 10^7 draws (``tests/test_shifts.py`` at commit e60e9d6, seed 11): the fraction beyond
that point was 1.027e-4 and 0.945e-4 at N_T 8 and 1.5 (bound 1e-4 plus or minus 1.04e-5, two-sided 99.9 %), and a
sampler with eta 5 % high gave 2.109e-4 and 1.597e-4 and fails.

Checks of the ageing path
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Check
     - Result
     - Run
   * - occupancy: the closed form and its chain against scipy's LSODA integration of the two-state Markov equation
       over square waves, at DF 0, DF 1, DF 0.2 and 0.8, DC phases of a device that does not switch, and three unlike
       phases repeated three times, with scaled kinetics (limit 1e-6 on every defect's occupancy)
     - worst difference 3.66e-11, at a DC phase of 0.7 V
     - ``tests/test_markov_ode.py`` on the tree of commit 40a0ddd
   * - all-charged: CLK to QN at slew 10 ps, 2.88 fF, with the occupancy path's shifts under a DC test phase in which
       every defect ends charged (``tests/cases/all-charged.toml``), against ``nd eta_area`` (56.028 mV pFET,
       28.014 mV nFET) on both model cards through ``dvtshift`` (limit 0.1 %)
     - rise 76.9911 against 76.9911 ps, fall 76.2606 against 76.2605 ps
     - ``make check-charged`` at commit 74da43f
   * - duty: the same arc under two time-scaled test workloads, ``tests/cases/asymmetric.toml`` (20 % clock duty, data
       in a quarter of the cycles) and ``tests/cases/symmetric.toml`` (the sample's 1 GHz at 50 % duty, data in half
       the cycles). The closed form on DF, f, VH and VL is compared with a reference chain that integrates the
       two-state Markov equation over a square wave taken from each device's gate waveform, at its time-weighted VH
       and VL between its own interpolated VDD/2 crossings (limit 10 % of that chain's ageing). The closed form's
       error against the chain over the gate waveform itself is the two-level abstraction's own, and is printed as a
       figure that never fails the check (design review ``duty-abstraction``)
     - asymmetric: rise 68.7533 against 68.7478 ps (+0.13 % of 4.360 ps ageing), fall 66.8810 against 66.8749 ps
       (+0.27 % of 2.239 ps). Symmetric: rise 69.0200 against 69.0102 ps (+0.21 % of 4.623 ps), fall 69.6005 against
       69.6043 ps (-0.08 % of 4.968 ps). Abstraction error: asymmetric -0.2417 ps (-5.2 %) rise and -0.2924 ps
       (-11.5 %) fall, symmetric -0.2036 ps (-4.2 %) rise and -0.2690 ps (-5.1 %) fall
     - ``python -m ilex check-duty`` at commit fa687bd
   * - planted faults: eta 1000 times too small, DF swapped with 1 - DF (``tests/faults/``)
     - eta too small makes its check fail on both edges. With DF swapped the closed form is 2.4823 and 5.5525 ps above
       the square-wave chain on the asymmetric workload (57 % and 248 % of its ageing), so both edges fail. On the
       symmetric workload the rise edge fails at 2.1603 ps (47 %) and the fall edge passes at 0.3216 ps (6.5 %),
       because the clock's devices switch at DF 0.50, which the swap leaves in place
     - ``signoff run signoff/sample-fresh.toml`` at commit 74da43f (3 of 3 faults caught), and for the DF figures
       ``python -m ilex check-duty`` on a copy of commit fa687bd patched with ``tests/faults/df_swapped.patch``
