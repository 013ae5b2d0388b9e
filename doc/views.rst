Aged views and their sign-off
=============================

An aged library is the fresh library with every entry moved by a shift that the surrogate propagates from the
devices' threshold shifts. We write two views of it per ageing configuration and method, a late view that OpenSTA
reads with ``read_liberty -max`` for setup and an early view that it reads with ``-min`` for hold. The views' values
at the draws that set them are confirmed in ngspice by quantile-rank runs, and each view is signed off against a
playback netlist that carries one shift vector.

Propagation
-----------

``python -m ilex propagate`` evaluates the surrogate at every entry of every table for the 10^5 draws of each method
and held value (``ilex/propagate.py``). The draws run through the models in batches of 20000, and one set's tables at
all 49 entries take about 310 MB, so the step peaked at 693 MB (the record's ``peak_memory_mb`` in the study run
of commit dc3bbaa) against the architecture's 2 GB, which it checks. Each entry's shift is then taken at the stated quantile q of the ageing
configuration (0.99865 in both) and at 1 - q, with numpy's linear quantile over the draws. The mean method has one
vector per held value and so one shift per entry. The step also keeps every draw's shift at the two unseen entries,
which the quantile-rank runs and the report read.

The propagated quantile is compared with the exact distribution on a one-device case in ``tests/test_propagate.py``.
A table whose shift is a fixed multiple of one cpe device's shift (eta 2 mV, N_T 4) must take, at q, that multiple of
the device's quantile from the exact distribution function of the thesis's Equation 3.17, within 2 %. The early view must take 0,
because the atom at zero shift, exp(-4) = 0.018, lies above 1 - q. A view from the wrong tail would give 0 in the
late view, and twice the shift would be 100 % off.

The views
---------

``python -m ilex views`` writes every view as Liberty under ``build/views/NAME/CELL.lib``, where NAME is the
sign-off corner ``CORNER-CONFIGURATION-METHOD-VIEW`` (for example ``tt-gated-idle-cpe-late``), and the library is
named the same with underscores (``ilex_tt_gated_idle_cpe_late``), because OpenSTA warns when two libraries of one
name are read. The header comment names the configuration, method, view and stated quantile, and says which shift
each table takes.

=====================  ================================================  =============================================
View                   Tables and the shift each takes                   Held value taken at each entry
=====================  ================================================  =============================================
late                   cell_rise, cell_fall, rise_transition,            the larger shift
                       fall_transition, setup_rise, setup_fall at q
early                  cell_rise, cell_fall, rise_transition,            the smaller shift for delays and slews, the
                       fall_transition at 1 - q; hold_rise, hold_fall    larger for hold
                       at q
=====================  ================================================  =============================================

Under gated-idle each entry takes the worse of the two held values, so the mean method's views differ as well. For DFFHQNx1 at
tt the late view takes cell_rise from held 0 and cell_fall from held 1 at every entry, the early view the other way
round, and the early view takes hold_rise from held 0 and hold_fall from held 1. Every other group of the cell (pins,
capacitance, the ``ff`` group and area) is the fresh library's, and ``tests/test_views.py`` rebuilds the committed
fresh library from its own tables through the views' writer, character for character. Before anything is written,
the step checks that at every entry the late view's delays and slews of normal and cpe are at least the mean
method's and the early view's at most, on every table whether it is written or left out.

A table whose model misses a gate is left out of the views and stands in ``signoff/pending`` with its measured error.
The tables to leave out are listed per ageing configuration in ``[views.left_out]`` of the flow configuration, from
the quantile-rank runs below. Five of the eight tables are left out for DFFHQNx1 at tt, so the late view holds
setup_fall alone and the early view hold_rise and hold_fall. A view with no table left is not written. In the study
run that is the late view of ten-year-always-on, which loses setup_fall as well.

Quantile-rank runs
------------------

``python -m ilex quantile-rank`` takes, for every written table of each view of normal and cpe at (5, 1), the held
value that sets the view's entry there and, among that held value's propagated shifts at (5, 1), the three draws
nearest rank q and the three nearest rank 1 - q (``ilex/quantilerank.py``). The ranks come from the step's own sort
of the propagated shifts, not from the views' quantiles, so a view built from the wrong tail is judged against draws
from the right one. A draw picked for two views runs once. Each draw runs at (5, 1) alone and measures only its own
table, a delay run for a delay or slew table and a search of the one table for setup or hold, which starts at the
surrogate's prediction.

=============================  =====================================================================================
Gate                           What is compared
=============================  =====================================================================================
value, 5 % or 2 ps (3 ps for   the view's entry against each run at the view's own tail, and the surrogate's value for
setup and hold)                the draw against each run at the other tail
shift, 10 % or the noise       the surrogate's shift for the draw against the simulated shift, on every run
floor of the class
=============================  =====================================================================================

A miss of either gate on a written table fails the step and so CI. The runs of a table that is left out of its
configuration's views are still made, and their misses are printed as listed misses that do not fail the step.

The first run, with every table written (``python -m ilex quantile-rank --config configs/ci.toml`` with the code of
commit ff68490), made 150 runs in 7.3 CPU-min. The value gate held on every run, worst 0.953 ps against 5.077 ps
(cell_fall of the cpe late view). The shift gate missed on 35 runs, all in five tables and all but two at the draws
nearest 1 - q. There a delay or slew shift lies within a few tenths of a ps of zero, so its bound is the 0.0178 ps
floor, and the surrogate was up to 0.4 ps off, mostly 0.1 to 0.3 ps too high (design review ``quantile-rank-misses``). Those five
tables were left out:

=================  ====================  ==============================================================================
Table              Runs past the gate    Largest error against its bound
=================  ====================  ==============================================================================
cell_rise          6 of 30               0.290 ps against 0.034 ps (normal, held 0, at 1 - q, simulated -0.337 ps)
cell_fall          10 of 24              0.402 ps against 0.376 ps (normal, held 0, at 1 - q, simulated -3.757 ps)
rise_transition    3 of 24               0.088 ps against 0.080 ps (cpe, held 0, at 1 - q)
fall_transition    14 of 24              0.273 ps against 0.018 ps (cpe, held 1, at 1 - q, simulated -0.083 ps)
setup_rise         2 of 12               0.149 ps against 0.093 ps (normal, held 1, at 1 - q)
=================  ====================  ==============================================================================

With them left out, CI makes 42 runs, in 3.6 CPU-min on a clean clone of commit 88000e1, and no written table
misses. In the study run, which also
checks the ten-year-always-on views, 66 runs took 5.0 CPU-min, and the tightest figures were hold_rise of
ten-year-always-on (0.082 ps against 0.084 ps) and hold_fall of gated-idle (0.505 ps against 0.521 ps).

The planted wrong-tail fault
----------------------------

The fault ``quantile-wrong-tail`` of ``signoff/sample-aged.toml`` swaps q and 1 - q where propagation takes its
tails. Its check, ``make check-tail``, propagates ten-year-always-on afresh with the patched code, builds the late view
of cpe for setup_fall at (5, 1), and holds it to the three quantile-rank runs nearest rank q from the last
quantile-rank step. That entry's shift spreads 20.9 ps between the runs at q and at 1 - q, against twice the value
gate's 3 ps, which the quantile-rank step checks every time. On a patched copy the check printed three FAIL lines,
each about 21 ps against 3 ps, and on a clean tree three PASS lines, 0.18 to 0.40 ps.

The fault's six runs are quantile-rank runs like the others, but setup_fall is left out of the ten-year-always-on
views, because two of its runs at 1 - q missed the shift gate (0.243 and 0.130 ps against 0.047 ps). They stay in CI
as listed misses. The fault first took cell_rise, whose runs held both gates, and moved to setup_fall when cell_rise
was left out of every gated-idle view.

Playback netlists
-----------------

``python -m ilex playback`` finds one shift vector per written view and writes the wrapped cell with that vector as
its parameters' defaults, ``build/playback/NAME/CELL.sp`` (``ilex/playback.py``). The vector is the point of least
norm in the standard-normal space of the method's marginals whose surrogate shift of every written table, at the
table's modelled entries, lies within 10 % of the view's shift, or within the noise floor of the table's class where
that is larger. The floor keeps a target of a thousandth of a ps from ruling the solve. Each device's normal shift is
eta N_T + eta sqrt(2 N_T) z, and its cpe shift is the exact quantile at Phi(z) from a table of the distribution
function, zero below the atom. ``tests/test_playback.py`` holds that table within 1e-4 of the exact quantile off
its grid points, in its last interval and at two upper-tail points. The solve is a least-squares stage on the relative gaps followed by SLSQP on |z|^2 under the two-sided limits, with a fixed start at
z = 0 and iteration limits. It is tried for each held value, and the solution that meets every target, then the one
with the smaller worst gap against its limit, is kept.

The mean method's marginals are points. Its vector is one held value's mean vector, or, under gated-idle, a vector
that lies device by device between the two held values' (low + Phi(z) (high - low)), found by the same solve.

The late views meet every target. No early view does, because it takes hold_rise and hold_fall each at its own
quantile, and one vector can't sit at the 0.99865 quantile of two tables at once. For the mean method the two holds
also come from different held values.

=====================  =========================  ====================================================================
View (gated-idle)      Held value of the vector   Worst gap per table
=====================  =========================  ====================================================================
mean late              held 0                     setup_fall 0.000 ps
mean early             between held 0 and 1       hold_rise 3.829 ps at a 0.874 ps shift, hold_fall 2.100 ps
normal late            held 0                     setup_fall 0.844 ps (10.0 %)
normal early           held 0                     hold_rise 0.194 ps, hold_fall 2.757 ps (20.9 %)
cpe late               held 1                     setup_fall 0.850 ps (10.0 %)
cpe early              held 0                     hold_rise 0.462 ps, hold_fall 0.729 ps (23.8 %)
=====================  =========================  ====================================================================

These come from ``python -m ilex playback --config configs/study.toml`` with the code of commit dc3bbaa
(``results/playback/tt/DFFHQNx1_ASAP7_75t_R.txt``, which also has the ten-year-always-on views). The early views' gaps
stand in ``signoff/pending``.

Sign-off
--------

``signoff/sample-aged.toml`` has a corner per method and view of gated-idle at tt, each with ``unlike_kit`` naming the
configuration, method, view and quantile, and its library is simulated against its playback netlist
(``netlist = "build/playback/{corner}/{cell}.sp"``, included as it is). In CI on a clean clone of commit 88000e1 it
passed every check on all six corners (rebuilt, liberty, logic, arcs and the fault), noting the arcs that the views
leave out. The committed views under
``results/views/`` are held to the rebuilt ones by ``[[rebuilt]]``, and the wrong-tail fault must make
``make check-tail`` fail.

The report
----------

``python -m ilex report`` writes ``build/report/CORNER/CELL.md`` with the shift at q and 1 - q of every table at both
unseen entries per method and held value, a histogram of each method's propagated shift at those entries with the
Monte Carlo samples over them (``CELL-shifts.png``), and every parameter of each ageing configuration stated as an
assumption. A parameter that the report does not know stops it, so none can go unstated. The committed report under
``results/report/tt/`` comes from the study run, and its Monte Carlo samples from the study's Monte Carlo run with the
code of commit 979be3f, whose surrogate is the one fitted here.
