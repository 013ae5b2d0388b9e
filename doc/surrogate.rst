Aged runs and the surrogate
===========================

The surrogate predicts how far each timing table of a cell moves when its devices' thresholds shift. It is
fitted per cell and corner from ngspice runs at fixed shift vectors, one linear model per table and modelled entry,
and the modelled entries are joined into whole tables by a rule chosen on measured draws. The runs are costly, so
they are kept in a committed training record, from which CI fits the surrogate afresh and against which CI checks it.

Aged runs
---------

An aged run sets all of one shift vector on the wrapped cell and measures one class of table at one entry: one delay
run for both CLK to QN edges (cell_rise, cell_fall and the two transitions), or one search of the four setup and hold
tables, whose captures share each transient (``ilex/ageing/aged.py``). A run is one job of the pool in one worker's
folder. Each transient of a search is its own ngspice batch run, because the search picks each transient's offsets
from the last one's margins (design review ``aged-run-batches``).

The aged search (``search.Crossing``) starts with two captures 0.05 ps either side of a predicted value, so a
prediction within 0.05 ps ends it in one transient. From then on it estimates where the push-out crosses 10 %, from
the measured margins nearest the bracket, and places a pair of captures 0.1 ps apart around each estimate. After a
round whose captures all fell on one side it also captures the bracket's middle, because on a flat, curved push-out
the estimates from one side creep toward the crossing a fraction of a ps a round (a hold_fall search of M14 alone at
(4, 4) crept from 5.6 to 8.1 ps and stopped at its limit of 20 transients, ``tests/test_crossing.py``). It ends with a
failing and a passing capture at most 0.1 ps apart, and its value is the crossing interpolated between them, which
agrees with a 0.01 ps search within 0.02 ps (Results and budgets, section Ageing and the surrogate). The start was
0.25 ps either side until the second record. On 50 runs of the first record, started where that record started them,
a pair at 0.05 ps cost 8.9 CPU-s a run against 12.7 at 0.25 ps, and every value stayed within 0.009 ps. At the largest slews a single device moves a setup or hold by tens of ps,
because an input stage's switching point moves against a slow edge, and the capture's delay is measured from the
start of its watch (design review ``slow-edge-captures``).

The training record
-------------------

``python -m ilex training`` makes every run of the record in five waves of the pool. A shift vector is given in mV
per device, and each device's designed levels are the two edges of its training box (the smallest and largest draw
over every method, configuration and held value, widened by 10 % of the range) and the 99th percentile of the pooled
draws. The box edges make every draw lie within the designed range, and the 99th percentile is the level of the pairs.
No other set of levels was run for comparison, so the choice of three levels rests on these two needs alone.

=====================  ===========================================================================================
Kind of run            What it is
=====================  ===========================================================================================
check                  tail draws of the random methods (from each draw set the draw nearest the 99th percentile of
                       its summed shift) at every entry but the unseen ones, six for the delay tables and two for setup
                       and hold, used only to judge the joining rules; the constraint ones run last, started from the
                       devices' curves joined across entries by the spline
zero                   no shift, at every modelled entry
one                    each device alone at its 99th percentile, at every delay entry and at both screening entries
                       (0, 0) and (6, 6) of setup and hold; at the other constraint entries only the devices that
                       move a constraint table by 5 % of its largest change at either screening entry
level                  the same device at its other two levels, for the devices that get curvature at that entry
screen                 every pair among the twelve devices with the largest one-device change at a screen entry,
                       both at their 99th percentiles, at the four corners for delays and slews and at (0, 0) and
                       (6, 6) for setup and hold
pair                   the pairs picked by the screen, at every other modelled entry where both devices run alone
sampled                draws of the normal and cpe samplers, four at each delay entry and two at each constraint entry
=====================  ===========================================================================================

At each entry a device gets a square and a cube when its one-device change is at least 5 % of the table's largest,
and only the strongest of them (eight for delays and slews, three for setup and hold). A pair gets a product by its
measured interaction, the screen run less its two one-device runs and plus the zero run. A pair whose interaction on
a table reaches twice the class's noise floor (0.036 ps for delays and slews, 0.094 ps for setup and hold) at a
screen entry gets a product in that table, the strongest sixteen pairs for delays and slews and eight for setup and
hold. Until the second record a pair was picked when both its devices were strong alone, which missed the pairs that
interact most (design review ``pairs-by-interaction``). The counts are in ``[surrogate]`` of ``configs/ci.toml``. Every constraint search starts from a prediction: a device's
level from its 99th-percentile change scaled by the level, a pair from the sum of its two devices' changes, a sampled
draw from the sum of each device's curve through its one-device runs, and the one-device runs away from the screening
entries from the screening changes taken along the line between the two screening entries.

The record (``tests/cases/training-DFFHQNx1_ASAP7_75t_R-tt.npz``) holds the shift vectors, and per run its kind,
class, entry, aged and fresh values, start, transient count and CPU time. Its header names the commit of the code that
made the runs, the digest of the ageing configurations and kit files (netlist, OSDI file, the corner's model card and
Liberty), each device's designed range and levels, the design settings and the joining rules. ``python -m ilex fit``
refuses a record whose digest differs from the current files or whose designed range leaves out any current draw
(design review ``stale-record``), and ``python -m ilex recheck`` simulates the first and last sampled run of each class
again, which must give the record's values within the noise floor of its class. A training run interrupted part way
goes on where it stopped, because each finished run is kept in the runs folder under a digest of its vector, entry,
class and start, and only while the simulation settings, the fresh tables and the measurement code (the fresh
step's modules, the decks, the aged run, the wrapper and the ngspice driver) are those it was made with.

Joining rules
-------------

The check draws judge each rule at the entries it does not model. The rule that models every entry but the unseen
ones is judged by leaving out, in turn, each entry whose eight neighbours are seen.

The figures below are from the training run with the code of commit 8cd7c88
(``results/surrogate/tt/DFFHQNx1_ASAP7_75t_R-rules.txt``), RMS and worst error over the judged entries and check draws.

==========  ================================  ========  ======  =========================================
Class       Rule                              Modelled  Judged  RMS per table (worst), ps
==========  ================================  ========  ======  =========================================
delay       centre row and column (cross)     13        34      0.010 to 0.091 (0.750 on cell_fall)
delay       every seen entry (neighbours)     47        17      0.001 to 0.011 (0.037 on fall_transition)
constraint  centre row and column             13        34      0.134 to 1.360 (4.858 on hold_fall)
constraint  4 by 4 spline, positions          16        31      0.225 to 0.323 (0.776 on hold_fall)
constraint  5 by 5 spline, positions          25        22      0.046 to 0.259 (0.828 on hold_fall)
constraint  5 by 5 spline, index values       25        22      0.030 to 0.240 (0.649 on hold_fall)
constraint  0, 2, 3, 4, 6 spline, positions   25        22      0.165 to 0.259 (0.815 on hold_fall)
==========  ================================  ========  ======  =========================================

The delay tables are modelled at every entry but the unseen ones, and each unseen entry is the mean of the four
crosses through its nearest neighbours, f(i + a, j) + f(i, j + b) - f(i + a, j + b) for a and b of -1 and 1. The
centre row and column alone, with every other entry as the row's shift plus the column's less the centre's, missed
the rule's bound of 0.1 ps along the column of largest load on cell_fall and along the row of largest slew on
fall_transition (design review ``delay-cross-rule``). Setup and hold are modelled on the 5 by 5 subset of indices 0,
2, 4, 5 and 6 and joined by an interpolating bicubic spline over the index values, the best option measured
(design review ``constraint-rule``). Both keep the unseen entries (1, 5) and (5, 1) off the modelled ones.

The model
---------

At each modelled entry a table's model is scikit-learn's ``LinearRegression`` on features of the shifts, each scaled by
its device's largest designed level: every device's shift, the square and cube of its curved devices' shifts, and the
product of each strong pair's. It predicts the shift, aged minus fresh at the same entry. We use ordinary least
squares because the designed runs fix each curve and product almost exactly (a curved device has four points with the
zero run for its three terms, a pair one run for its product), and the sampled runs then weigh every term against
draws where all devices move together. A penalised fit would pull the designed curves towards zero in the tail, which
is where the views take their values. The fit refuses a design whose features are not of full rank. At setup and
hold entries away from the screening entries, devices that moved no constraint table at either screening entry are
left out of the model, and their part of a sampled shift is left in its residual.

The record of commit f9a4e2f holds 4650 runs at 420 shift vectors in 240 kB and cost 258.0 ngspice CPU-min, 75.5 on
the delay tables and 182.5 on setup and hold (its ``ngspice`` table gives every kind of run and class). It was made
by ``python -m ilex training --config configs/study.toml`` at that commit, going on from the runs folder of a run
at commit 61d297e, whose delay runs and screening runs had the same measurement code and were taken from its store.
Its header says "with uncommitted changes", because ``doc/surrogate.rst`` and ``signoff/pending`` differed from the
commit then. The screen picked 16 delay pairs, among them M0 with M12, M22 with M23, M10 with M11 and M11 with M18,
and 8 setup and hold pairs. Twenty level runs failed as in the first record, all of M18 at its box's high edge of
200.2 mV at the setup and hold entries with a related slew of at most 160 ps, where the cell no longer captures (the
QN before the first capture was high), and M18 has a square but no cube there. Sixteen of the 24 devices move a setup
or hold table by 5 % at a screening entry, and these run alone at every constraint entry. The fit's residual RMS on
its own runs is 0.045 to 0.080 ps on the delay tables and 0.156 to 0.234 ps on setup and hold, and ``python -m ilex
recheck`` gave the values of its four runs again to 0.0000 ps. The first record (commit 8cd7c88, 4479 runs) cost 548
CPU-min, mostly in setup and hold searches of 3.46 transients started 0.25 ps either side of poorer predictions.

Confirmation
------------

Monte Carlo draws 50 cpe samples of gated-idle, 25 for each held value (seeds 70 and 71), and runs each at the
configured unseen entries: (5, 1) in CI, both (1, 5) and (5, 1) in the study run. The value gate holds on every value
and fails the step when missed. The shift error is reported per table and entry as RMS, worst and a histogram, and the
samples' shifts are compared with the surrogate's shifts over the 2 x 10^5 stored cpe draws of gated-idle by a
two-sample Kolmogorov-Smirnov test, reported with its p-value at the level 0.01.

==========  =========================================================================================
Gate        Bound
==========  =========================================================================================
aged value  5 % of the simulated value or 2 ps, whichever is larger; 3 ps for setup and hold
shift       10 % of the simulated shift or the noise floor of the class of table, whichever is larger
==========  =========================================================================================

The shift gate belongs to the quantile-rank runs at q (design review ``shift-gate-runs`` and
``shift-gate-at-1-q``), which Aged libraries and their sign-off describes. Its noise
floor is the largest change of a shift at the corners, mid-edges and centre of the grid and at both unseen entries
when the maximum step is halved, and for setup and hold also when both crossings come from 0.01 ps searches. It is
0.0178 ps for delays and slews and 0.0467 ps for setup and hold (``python -m ilex noise-floor`` with the code of commit
6941682, ``results/noise-floor/DFFHQNx1_ASAP7_75t_R-tt.txt``).

``python -m ilex direct`` simulates both mean vectors of gated-idle at every entry, the delay tables in CI and every
table in the study run, and holds each value to the value gate.

The study run with the record of commit f9a4e2f (``results/montecarlo/tt/`` and ``results/direct/tt/``) gave these
figures. No value was past the value gate, in Monte Carlo or in the direct runs of the mean vectors.

=================  ===================  ===================  ==========================
Table              Shift RMS (worst)    Shift RMS (worst)    Value gate, worst of the
                   at (1, 5), ps        at (5, 1), ps        mean vectors, ps
=================  ===================  ===================  ==========================
cell_rise          0.061 (0.160)        0.050 (0.135)        0.100 of 5.617
cell_fall          0.107 (0.236)        0.111 (0.256)        0.163 of 4.017
rise_transition    0.131 (0.265)        0.041 (0.152)        0.148 of 2.000
fall_transition    0.071 (0.381)        0.099 (0.219)        0.151 of 2.000
setup_rise         0.243 (0.725)        0.179 (0.539)        0.742 of 3.000
setup_fall         0.233 (0.467)        0.077 (0.236)        0.335 of 3.000
hold_rise          0.199 (0.401)        0.064 (0.155)        1.065 of 3.000
hold_fall          0.180 (0.346)        0.540 (1.162)        1.159 of 3.000
=================  ===================  ===================  ==========================

The Kolmogorov-Smirnov p-values were 0.179 to 0.997, none below the level. Every delay and slew table is now within
the 0.2 ps expected of the shift (cell_fall at (5, 1) was 0.303 ps with the first record, every sample
over-predicted), which the pairs picked by their interaction bought (design review ``pairs-by-interaction``). Three
constraint tables are above it and stand in ``signoff/pending``: setup_rise (0.243 ps) and setup_fall (0.233 ps) at
(1, 5) and hold_fall at (5, 1) (0.540 ps), the entry where hold_fall of ten-year-always-on missed the shift gate
(``ten-year-hold-fall``).

Monte Carlo at both entries took 19.2 ngspice CPU-min for 50 runs, with 2.39 setup and hold transients per entry
from the surrogate's predictions, and the direct runs of every table 17.5 CPU-min for 196 runs (30.1 and 28.7 with
the first record). CPU times of different days differ on this machine: 50 runs of the first record, made again
with their own starts, took 12.7 CPU-s each against the 20.9 they were recorded with, at the same transient counts.

The first surrogate
-------------------

The first surrogate had one linear model per table over all entries, with each active device's shift times the
scaled index values, from 108 sampled runs at nine entries after screening at two. It held the value gate and missed
the shift gate on every table, by 0.31 to 2.79 ps RMS per table and entry on 50 cpe samples at both unseen entries
(``python -m ilex montecarlo`` with the code of commit f3e5533). The review of that surrogate located the error in the
carrying of sensitivities across entries and in the devices left out by screening (design review ``per-entry-models``
and ``screening-shift-gate``), which led to the form above.
