Aged runs and the surrogate
===========================

An aged run sets all of one draw's shifts on the wrapped cell and measures every table at the entries it is given: one
delay run per entry for both CLK to QN edges, and one search of the four setup and hold tables, whose captures share
each transient (``ilex/ageing/aged.py``). A run is one job of the pool in one worker's folder. The architecture asks
for one ngspice process, but the search picks each transient's offsets from the last one's margins, so each transient
is its own batch run (design review ``aged-run-batches``).

The aged search
---------------

The aged search (``search.Crossing``) starts with two captures 0.25 ps either side of a predicted value. From then on
it estimates where the push-out crosses 10 %, from the measured margins nearest the bracket (inverse quadratic through
three, the line through two), and places a pair of captures 0.1 ps apart around each estimate. It ends with a failing
and a passing capture at most 0.1 ps apart, both with a measured push-out, and its value is the crossing interpolated
between them. Without a bracket yet it steps out by up to three times the span of its captures, at most 6 times, and a
bracket whose failing end never switched is cut in three. It may take 20 transients. Screening starts each search at
the fresh value, training at the fresh value plus the screening's linear guess of the shift, and Monte Carlo at the
fresh value plus the surrogate's prediction.

At the largest slews a single device moves a setup or hold by tens of ps, because an input stage's switching point
moves against a slow edge (design review ``slow-edge-captures``). The capture's delay is therefore measured from the
start of its watch, so an output that moves before the clock's 50 % crossing gets a negative delay, and an output
still moving at the probe whose crossing could not be measured is a failed capture without a push-out.

Screening
---------

Screening runs the cell at zero shift and with each of its 24 devices alone at its largest draw over every method,
configuration and held value, at the centre entry (3, 3) and the corner of largest slew and load (6, 6). A device is
active for a table when its change at either entry is at least 5 % of the table's largest change (``share`` in
``configs/ci.toml``). Devices that are active for no table are held at their mean in training. The run with the code
of commit 6941682 gave these active sets.

===============  ============================
Table            Active devices
===============  ============================
cell_rise        M0 M7 M13 M23
cell_fall        M0 M11 M12 M13 M18 M19
rise_transition  M23
fall_transition  M11 M18 M19
setup_rise       M0 M2 M3 M12 M14 M18
setup_fall       M0 M2 M6 M12 M13 M14 M15
hold_rise        M0 M2 M3 M6 M12 M14 M16 M18
hold_fall        M0 M4 M5 M13 M14 M15 M18 M19
===============  ============================

The largest single changes were at (6, 6): M23, the QN pull-up, moved cell_rise by 110 ps, and M14, the data input
pFET, moved hold_fall by -83 ps.

Training
--------

Training takes three runs per coefficient of the largest table model, rounded up to a multiple of the nine training
entries (the four corners, the four mid-edges and the centre). The stored runs were made for the first form of the
model (below), whose 35 coefficients for 8 active devices gave 12 runs at each entry (the training count of the
README's budget table). The form now used has 30 coefficients for those 8 devices, for which the step runs 90. Each
run is one draw at one entry. A draw follows each active device's marginal through the empirical quantile of the
pooled draws (10^5 per random method, configuration and held value, and the mean shifts), from a Latin hypercube. A
fifth of the runs (``tail_share``) are tail points, in which every active device takes its lower or its upper 1 %
band, each by a coin of its own.

The model
---------

Each table has its own ``LinearRegression`` from scikit-learn. Its inputs per active device are the shift dv in mV, dv
x and dv y, then x, y, x squared, y squared and x y, where x and y are the entry's index values (slew and load, or the
two slews) scaled linearly so that each axis runs from -1 to 1. It predicts the shift, aged minus fresh at the same
entry. We chose it because a moved switching point shifts a constraint in proportion to the slew and an output
device's share of a delay grows with the load, so each device's sensitivity linear in the index values is the expected
first order. The terms in x and y alone carry the part of the devices held at their mean, which differs from entry to
entry. A linear least-squares fit keeps the coefficient count, and with it the training count, explicit: 3 per device
and 6 more, so 30 for the 8 devices of hold rise and hold fall. The grids are geometric, so the positions 0 to 6 would
have made the dependence on the index exponential (design review ``geometric-grid``). Screening runs are fitted too.

The first fit had dv squared per device and only x and y as terms of their own. Four forms were compared on the stored
screening and training runs alone, each fitted with one of the five inner training entries left out and scored there,
and the form above had the smallest worst RMS error over the tables (1.90 ps, against 2.90 ps for the first fit,
2.07 ps with dv x y added and 2.77 ps with dv squared added), and 13 of its left-out runs past the value gate against
28 (design review ``model-form``). Its residuals on its own runs are larger at the extremes, up to 25.9 ps on
rise_transition, on the screening run with M23 alone at its largest draw, 112.5 mV, at (6, 6).

Confirmation and its gates
--------------------------

Monte Carlo draws 50 cpe samples of gated-idle, 25 for each held value (seeds 60 and 61), and runs each at the two
unseen entries (1, 5) and (5, 1) in one job. Both gates are checked on every table of every sample, and
``python -m ilex montecarlo`` exits 1 when either misses.

==========  =========================================================================================
Gate        Bound
==========  =========================================================================================
aged value  5 % of the simulated value or 2 ps, whichever is larger; 3 ps for setup and hold
shift       10 % of the simulated shift or the noise floor of the class of table, whichever is larger
==========  =========================================================================================

The noise floor is the largest change of a shift at the nine training and two unseen entries when the maximum step is
halved, and for setup and hold also when both crossings come from 0.01 ps searches, for the mean shifts of gated-idle
with held value 0. It is 0.0178 ps for delays and slews and 0.0467 ps for setup and hold
(``python -m ilex noise-floor`` with the code of commit 6941682, ``results/noise-floor/DFFHQNx1_ASAP7_75t_R-tt.txt``).

The surrogate holds the value gate and misses the shift gate. In ``python -m ilex montecarlo`` with the code of commit
f3e5533 (``results/montecarlo/tt/DFFHQNx1_ASAP7_75t_R.txt``) the worst aged value was 0.661 to 4.092 ps from ngspice,
within its bound on every table. The predicted shift was past its bound in 528 of the 800 comparisons, on every table,
with worst errors of 0.52 to 1.74 ps against bounds of 0.018 to 0.050 ps. The RMS error of the predicted shift was
0.31 to 2.79 ps per table and entry. Each table stands in ``signoff/pending`` with these figures, and no aged table is
written from the surrogate. Part of the miss is the screening itself: the devices held at their mean for a table still
vary in the samples, and by a linear estimate from their screened changes they alone move setup and hold by more than
10 % of the whole shift in 15 to 26 of the 50 samples at the centre entry (design review ``screening-shift-gate``).

Earlier forms of the model
--------------------------

The first form of the model (dv squared per device, no quadratic in the indices) was confirmed on the 50 samples of
seed 50 with the code of commit f1df09d. It missed the value gate on rise_transition (7.011 ps against 2 ps),
setup_rise (3.013 against 3 ps) and hold_fall (3.084 against 3 ps), and the shift gate in 559 of 800 comparisons.

Before the form was changed, other feature sets were also fitted on the stored runs and scored on the Monte Carlo
points of seed 50, outside the repository, so those points are not unseen for them, and that seed is no longer used. A
model linear in each device's shift with dv x and dv y and an offset quadratic in x and y held the value gate there on
all eight tables and missed the shift gate in 44 to 77 of 100 comparisons per table. Giving every table all 16 devices
that training varies did not help, nor did adding dv x y.
