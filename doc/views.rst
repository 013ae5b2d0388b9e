Aged libraries and their sign-off
=================================

An aged library is the fresh library with its entries moved by the shift that the surrogate propagates from the
devices' threshold shifts. For each cell, corner, ageing configuration and method we write two of them. The late
library, which OpenSTA reads with ``read_liberty -max``, carries every table at the stated quantile q. The early
library, read with ``-min``, keeps the fresh delays and slews and carries setup and hold at q. Quantile-rank runs in
ngspice confirm the entries at the draws that set them, and each library is signed off against a playback netlist
that carries one shift vector.

Propagation
-----------

``python -m ilex propagate`` evaluates the surrogate at all 49 entries of each table for the 10^5 draws of each method
and held value (``ilex/propagate.py``). The draws run through the models in batches of 20000, and one set's tables at
all 49 entries take about 310 MB, so the step peaked at 693 MB (the record's ``peak_memory_mb`` in the study run
of commit dc3bbaa) against the architecture's 2 GB, which it checks. Each entry's shift is then taken at the stated
quantile q of the ageing configuration (0.99865 in both) and at 1 - q, with numpy's linear quantile over the draws.
Only the shift at q goes into a library, and the report shows the one at 1 - q. The mean method has one vector per
held value and so one shift per entry. The step also keeps each draw's shift at the two unseen entries, which the
quantile-rank runs and the report read.

The propagated quantile is compared with the exact distribution on a one-device case in ``tests/test_propagate.py``.
A table whose shift is a fixed multiple of one cpe device's shift (eta 2 mV, N_T 4) must take, at q, that multiple of
the device's quantile from the exact distribution function of the thesis's Equation 3.17, within 2 %. A library
built from the wrong tail would take 0 there, because the atom at zero shift, exp(-4) = 0.018, lies above 1 - q, and
twice the shift would be 100 % off. The same test checks that the early library takes no delay shift and takes hold at q within the same 2 %.

The libraries
-------------

``python -m ilex views`` writes each library as Liberty under ``build/views/NAME/CELL.lib`` (``ilex/views.py``).
NAME is the sign-off corner ``CORNER-CONFIGURATION-METHOD-VIEW``, where VIEW is late or early, for example
``tt-gated-idle-cpe-late``. The library in it is named ``ilex_CORNER_CONFIGURATION_METHOD_VIEW_CELL``
(``ilex_tt_gated_idle_cpe_late_DFFHQNx1_ASAP7_75t_R``). The cell is part of the name because OpenSTA warns "library
already exists" when the counter reads two aged cells of one corner (design review ``library-names-with-cell``).

=======  ===================  ===================================================================================
Library  Read with            Entries
=======  ===================  ===================================================================================
late     ``read_liberty       cell_rise, cell_fall, rise_transition, fall_transition, setup_rise, setup_fall,
         -max``               hold_rise and hold_fall, each the fresh entry plus the shift at q of the held value
                              whose shift is larger there
early    ``read_liberty       the fresh cell_rise, cell_fall, rise_transition and fall_transition, and setup_rise,
         -min``               setup_fall, hold_rise and hold_fall as in the late library but not below fresh
=======  ===================  ===================================================================================

The mean method takes the shift of each held value's mean vector in place of the shift at q. Under gated-idle the
larger shift comes from different held values on different tables, so even the mean method's libraries are not
those of one vector. For DFFHQNx1 at tt the late library takes cell_rise and rise_transition from held 0 and
cell_fall and fall_transition from held 1. The header comment names the configuration, method, library and stated
quantile, and says what each table takes. Every other group of the cell (pins, capacitance, the ``ff`` group and
area) is the fresh library's, and ``tests/test_views.py`` rebuilds the committed fresh library from its tables
through the same writer, character for character. Before anything is written, the step checks that at each entry
the late library's delays and slews of normal and cpe are at least the mean method's, on all four tables whether
they are written or left out.

The early library is signed off against a netlist with no shift, which can't meet a setup or hold time shorter than
the fresh one. Its setup and hold therefore don't go below fresh. Only the mean method has entries that would, 7 of
hold_rise under gated-idle and 12 of setup_rise and 21 of setup_fall under ten-year-always-on, and these keep the
fresh value. The header comment counts them.

No library carries the least-aged tail. No model meets the shift gate at 1 - q (design review
``shift-gate-at-1-q``), so a clock-to-QN that ageing makes faster than fresh is in neither library. This is a listed
miss in ``signoff/pending`` (row ``ilex:aged:DFFHQNx1_ASAP7_75t_R:tt:early-tail``), and the short report shows the
propagated shift at 1 - q beside the Monte Carlo samples (see The report, below).

After writing, the step has OpenSTA read each library alone and then each late and early pair together as ``-max``
and ``-min``, each in a run of its own, and it fails on any warning or error (``ilex/sta/read.py``).

Groups left out
~~~~~~~~~~~~~~~

Liberty's unit is the timing group, so we write a group whole or leave it out whole (design review
``whole-groups``). The groups are clock to output (the four delay and slew tables), setup and hold. A table that
misses a gate takes its group out of both libraries of its configuration, and the header comment names each arc
left out with the table's error. The tables to leave out are listed per ageing configuration in
``[views.left_out]`` of the flow configuration, each with the miss that put it there, and each stands in
``signoff/pending``. The quantile-rank step makes no runs of a group that is left out, and a library with no group
left would not be written.

In the study run all tables are written under gated-idle. Under ten-year-always-on the hold group is left out of both
libraries of all three methods, because 5 of 6 quantile-rank runs at q of hold_fall missed the shift gate. There the
surrogate was 0.33 to 0.63 ps below ngspice on shifts of 3.3 to 4.9 ps, with the largest error 0.629 ps against a
bound of 0.494 ps for normal and 0.569 ps against 0.352 ps for cpe (``python -m ilex quantile-rank --config
configs/study.toml`` with the training record of commit f9a4e2f, before the group was left out).

Quantile-rank runs
------------------

``python -m ilex quantile-rank`` confirms the libraries at the unseen entry (5, 1) (``ilex/quantilerank.py``). For
each written table of normal and cpe it takes the held value that sets the late library's entry there and, among
that held value's propagated shifts, the three draws nearest rank q. The early library's setup and hold are the
same values, so the same runs judge both libraries, and a draw picked for both runs once. The ranks come from the
step's own sort of the propagated shifts, not from the libraries' quantiles, so a library built from the wrong tail
is judged against draws from the right one. Each draw runs at (5, 1) alone and measures only its table, with a delay
run for a delay or slew table and a search of the one table for setup or hold, started at the surrogate's
prediction.

=============================  =====================================================================================
Gate                           What is compared
=============================  =====================================================================================
value, 5 % or 2 ps (3 ps for   the library's entry against each of its runs
setup and hold)
shift, 10 % or the noise       the surrogate's shift for the draw against the simulated shift
floor of the class
=============================  =====================================================================================

Both gates judge each run at q, and a miss on a written table fails the step and so CI. The table of the planted
wrong-tail fault (setup_fall of cpe under ten-year-always-on, below) also runs its three draws nearest 1 - q. They set
no written value and neither gate judges them. They only show that the two tails lie more than twice the value
gate's bound apart, which the step checks every time, and the step prints them as spread runs with their distance
from the surrogate's shift.

The first run, with all tables written at both tails (commit ff68490), put 35 of 150 runs past the shift gate, all
but two at 1 - q, and the runs at 1 - q went when the libraries moved to q (design review ``shift-gate-at-1-q``).

In the study run (``python -m ilex quantile-rank --config configs/study.toml`` with the training record of commit
f9a4e2f, ``results/quantile-rank/tt/``) 87 runs took 3.6 CPU-min, and no comparison of a written table was past a
gate. The tightest was the shift gate of fall_transition in the ten-year-always-on cpe library, and under gated-idle
fall_transition passes too. The fault's table spread 20.740 ps between q and 1 - q against twice 3 ps, and its spread
runs were 0.051, 0.021 and 0.367 ps from the surrogate's shift.

================  ========================  ========================  ===========================================
Table             Value gate, worst         Shift gate, worst         Run of the worst shift error
                  against bound (ps)        against bound (ps)
================  ========================  ========================  ===========================================
cell_rise         0.165 of 5.002            0.165 of 1.365            gated-idle, cpe, held 0
cell_fall         0.371 of 5.465            0.384 of 2.236            ten-year-always-on, normal
rise_transition   0.214 of 2.000            0.214 of 0.687            gated-idle, cpe, held 0
fall_transition   0.533 of 2.000            0.530 of 0.533            ten-year-always-on, cpe
setup_rise        0.672 of 3.000            0.672 of 1.636            ten-year-always-on, cpe
setup_fall        0.266 of 3.000            0.263 of 2.087            ten-year-always-on, cpe (the fault's table)
hold_rise         0.142 of 3.000            0.142 of 0.376            gated-idle, cpe, held 0
hold_fall         0.287 of 3.000            0.288 of 0.757            gated-idle, cpe, held 1
================  ========================  ========================  ===========================================

CI runs the same step on gated-idle and the fault's table (``configs/ci.toml``). CI's quantile-rank runs on a clean
clone are in the README's budget table.

The planted wrong-tail fault
----------------------------

The fault ``quantile-wrong-tail`` of ``signoff/sample-aged.toml`` swaps q and 1 - q where propagation takes its
tails. Its check, ``make check-tail``, propagates ten-year-always-on afresh with the patched code, builds the late
entry of cpe for setup_fall at (5, 1), and holds it to the three quantile-rank runs nearest rank q from the last
quantile-rank step. In the study run that entry's shift spread 20.740 ps between the runs at q and at 1 - q,
against twice the value gate's 3 ps, so an entry from the wrong tail must miss. On a patched copy of commit
f1febde, with the first training record, the check printed three FAIL lines, each about 21 ps against 3 ps, and on a
clean tree three PASS lines, 0.18 to 0.40 ps.

Playback netlists
-----------------

``python -m ilex playback`` finds one shift vector per late library and writes the wrapped cell with that vector as
its parameters' defaults, ``build/playback/NAME/CELL.sp`` (``ilex/playback.py``). The early library's delays and
slews are the fresh ones, which only an unshifted netlist reproduces, so its netlist has no shift.

The vector is the point of least norm in the standard-normal space of the method's marginals that meets the
library's targets at the modelled entries of its written tables. On delays and slews the target is two-sided. The
surrogate's shift must lie within 10 % of the library's shift, or within the noise floor of 0.0178 ps where that is
larger, so that a target of a thousandth of a ps does not rule the solve. On setup and hold it is one-sided. The
library takes each of them at its own quantile and held value, and no one vector reaches them all, so the netlist's
shift need only lie at or below the library's, up to 1e-6 ps of rounding.

Each device's normal shift is eta N_T + eta sqrt(2 N_T) z, and its cpe shift is the exact quantile at Phi(z) from a
table of the distribution function, zero below the atom. ``tests/test_playback.py`` holds that table within 1e-4 of
the exact quantile off its grid points, in its last interval and at two upper-tail points. Every shift is kept
inside the training box, where the surrogate was trained. A cpe vector outside it (\|z\| 16) had put the surrogate
6 ps off at one entry and failed signoff's arcs check.

The solve is a least-squares stage on the relative gaps followed by SLSQP on \|z\|^2 under the limits, with a fixed
start at z = 0 and iteration limits. We hand SLSQP its limits tightened by 0.1 % of their width, because it can end
a hair outside an active limit and the exact check would then fail the point. When no point meets every target, a
last stage finds the least overshoot on the delays and slews and keeps setup and hold on their limit. The solve is
tried on each held value's marginals, on the larger of the two held values' shifts device by device at the same z
("larger of held 0 and held 1", class ``Envelope``), and for the mean method on a vector between the two held values'
mean vectors (low + Phi(z) (high - low)). The envelope is there because one held value's marginals reach only half
of the gated-idle late library, whose rising delay and slew come from held 0 and falling ones from held 1. The solution
that meets every target, then the one with the smaller worst gap against its limit, is kept.

The table gives the study run's vectors (``python -m ilex playback --config configs/study.toml`` with the training
record of commit f9a4e2f, ``results/playback/tt/DFFHQNx1_ASAP7_75t_R.txt``). The gated-idle libraries have 288
targets and the ten-year-always-on ones, without hold, 238. A gap is the surrogate's shift at the vector less the
library's, and a setup or hold gap must be at most 0. For delays and slews the table gives the largest gap as a
share of the library's shift and the largest in ps, which can lie in different tables.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 6 24 16

   * - Late library
     - Vector
     - \|z\|
     - Met
     - Delay and slew gap, worst share and largest
     - Setup and hold gap, highest
   * - gated-idle, mean
     - between held 0 and held 1
     - 2.745
     - yes
     - 10.0 %, 1.724 ps (cell_fall)
     - -0.909 ps (setup_rise)
   * - gated-idle, normal
     - larger of held 0 and held 1
     - 4.558
     - yes
     - 10.0 %, 4.494 ps (fall_transition)
     - -3.219 ps (setup_rise)
   * - gated-idle, cpe
     - held 0
     - 15.609
     - no
     - 10.1 %, 5.289 ps (fall_transition)
     - -0.052 ps (setup_fall)
   * - ten-year-always-on, mean
     - enabled
     - 0.000
     - yes
     - 0.0 %, 0.000 ps
     - 0.000 ps
   * - ten-year-always-on, normal
     - enabled
     - 4.530
     - yes
     - 10.0 %, 3.177 ps (cell_fall)
     - -8.209 ps (setup_rise)
   * - ten-year-always-on, cpe
     - enabled
     - 13.867
     - no
     - 10.4 %, 5.468 ps (cell_fall)
     - -0.037 ps (setup_fall)

The targets of the cpe late libraries can't be met. At the least overshoot all four delay and slew tables lie
10.1 % of the shift off under gated-idle and 10.4 % under ten-year-always-on, with setup and hold at or below the
library's. They stand in ``signoff/pending`` (row ``ilex:playback:DFFHQNx1_ASAP7_75t_R:cpe-late``), and both
libraries still passed signoff against these netlists. The early libraries' playback misses of the earlier design,
where one vector had to sit at the quantile of hold_rise and of hold_fall at once, are gone.

Sign-off
--------

Each sign-off corner simulates one library against its playback netlist
(``netlist = "build/playback/{corner}/{cell}.sp"``, included as it is).

==============================  ===============  ================================================================
Configuration                   Run by           Corners
==============================  ===============  ================================================================
``signoff/sample-aged.toml``    CI               one per method and library of gated-idle at tt, 6 in all
``signoff/study-aged.toml``     ``make study``   one per configuration, method and library at tt, 12 in all
==============================  ===============  ================================================================

Every corner has ``unlike_kit`` naming the configuration, method, library and quantile. Both configurations name
setup and hold in ``differs`` of ``[models]``, because the late netlist's setup and hold lie at or below the
library's and the early netlist's are the fresh ones. signoff still checks that the cell works at each.
``[[rebuilt]]`` holds the committed libraries under ``results/views/`` to the rebuilt ones, and the wrong-tail fault
of ``signoff/sample-aged.toml`` must make ``make check-tail`` fail.

``signoff run signoff/study-aged.toml`` gave SIGNOFF PASS with the libraries and netlists of the study run (training
record of commit f9a4e2f), with 12 of 12 libraries rebuilt, 84 of 84 liberty checks, 12 of 12 logic checks and 156
of 156 arcs.

The report
----------

``python -m ilex report`` writes ``build/report/CORNER/CELL.md`` with the shift at q and 1 - q of each table at both
unseen entries per method and held value. The 1 - q columns are marked "not written", because no library takes
them. A second table puts the cpe shift at 1 - q of each held value beside the least and greatest simulated shift of
the Monte Carlo samples, per table and sampled entry, which shows how far below fresh the least-aged tail reaches.
The report also draws a histogram of each method's propagated shift at the unseen entries with the Monte Carlo
samples over it (``CELL-shifts.png``), and states each parameter of each ageing configuration as an assumption. A
parameter that the report does not know stops it, so none can go unstated. The committed report under
``results/report/tt/`` comes from the study run with the training record of commit f9a4e2f, and its samples from
that run's ``python -m ilex montecarlo``.
