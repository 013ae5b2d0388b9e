Characterising a cell
=====================

Netlist and wrapper
-------------------

The kit's ``.sp`` holds each cell with its Calibre parasitic children. ``kit.py`` pulls out the cell and its
children, joins continuation lines, drops the ``$`` annotations, and turns each ``M`` device into an OSDI ``N``
instance without ``W`` (the fin count sets the width). The wrapper puts ``Vbti_k g gk dc {sign*dvth_k}`` in series
with every gate, with sign +1 for an nFET (the gate it sees is lowered) and -1 for a pFET (raised), so a positive
shift slows both. The shifts are parameters of the wrapped subcircuit, zero by default, and a deck sets them on the
instance line.

Cells and their arcs
--------------------

Each cell is described in ``ilex/cells.py``: its pins, its ``ff`` or ``latch`` group, the clocked arcs and the arcs
through logic or an open latch to characterise, and the constraint arcs with the levels of their side pins. The
Liberty we write holds one timing group for each (pin, related pin, ``timing_type``, ``when``) of the description,
and the fresh step reads the same list from the kit's Liberty of the corner and stops when the two differ in any
timing type we characterise (edge and combinational arcs, setup and hold). A kit group without a ``timing_type`` is
combinational, as Liberty defines. The kit's ``min_pulse_width`` groups, and ICGx2's two ``combinational_fall``
groups with a condition, are printed as not characterised.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Cell
     - Delay arcs
     - Setup and hold
   * - DFFHQNx1, DFFHQNx3
     - CLK to QN, ``rising_edge``
     - D against CLK rising, no condition
   * - SDFLx1
     - CLK to QN, ``falling_edge``, the slowest of four side states
     - D when ``!SE * SI`` and ``!SE * !SI``, SE when ``D * !SI`` and ``!D * SI``, SI when ``D * SE`` and
       ``!D * SE``, each against CLK falling, and for each pin a group without a condition
   * - DLLx1 (open while CLK is low)
     - CLK to Q, ``falling_edge``; D to Q, ``combinational`` with CLK low
     - D against CLK rising, by the latch rule
   * - DHLx2 (open while CLK is high)
     - CLK to Q, ``rising_edge``; D to Q, ``combinational`` with CLK high
     - D against CLK falling, by the latch rule
   * - ICGx2
     - CLK to GCLK, ``combinational``, the slowest of ENA and SE at (1, 0), (0, 1) and (1, 1)
     - ENA when ``!SE`` and SE when ``!ENA`` against CLK rising, judged on GCLK, and for each pin a group
       without a condition

SDFLx1 is a scan flip-flop that captures on the falling clock edge, D while SE is low and SI while it is high. Its
clock-to-output delay hardly depends on the side pins, but Liberty has one table for it, so the delay run is made
with the data edge on D (SE low, SI at either level) and on SI (SE high, D at either level), and each entry takes
the largest of the four. In the fresh run of commit 6de0d84 the four differed by at most 0.147 ps (cell_fall) and
the slews by at most 0.014 ps (``side_state_spread_ps`` in the fresh step's record). A data pin's setup and hold are
searched once per condition of the kit's Liberty, with the other two pins at the levels that make the pin choose the
captured value. The condition decides the sense: with D high and SI low a rising SE captures SI's low, so QN rises
with SE, and with D low and SI high it falls. The group without a condition takes the larger value of the pin's two
at every entry, which is what a timer must meet when it does not know the side levels.

A latch's CLK to Q is timed from the opening edge, with D already at the new level, so Q follows D as the latch
opens. Its D to Q is timed with the clock held at the open level. Every table of a cell takes the cell's own load
grid from the kit's Liberty of the corner, and the slews of the header's template. The x1 cells' grid is the
template's, 0.72 to 46.08 fF, and the kit gives its x2 and x3 cells (DFFHQNx3, DHLx2 and ICGx2) twice that, 1.44 to
92.16 fF, so their tables span the loads they are sold for. The output's ``max_capacitance`` is the grid's last load,
and setup and hold take its first.

Decks and measures
------------------

Deck templates are plain ngspice decks in ``ilex/decks/`` with ``@name@`` placeholders. They start from the opening
they share in ``ilex/decks/bench.sp`` (title line, includes, temperature, options, supplies and the cell's instance).
A delay run of a clocked arc stores one level with an initialising clock edge (the flip-flop has no easy operating
point, so every transient starts with ``uic``), then gives two measured clock edges with the table's input slew, the
first making the output rise and the second making it fall. A run of an arc through logic or an open latch holds the
side pins at their levels and takes the related pin up and then down. Measured edges follow the header's normalized
driver waveform scaled to the slew. Edges that only set a state are straight ramps of the side slew (20 ps), because
each of the driver waveform's seventeen corners is a breakpoint at which ngspice restarts its step. Delay is measured
at the header's delay thresholds and slew between its slew thresholds, divided by ``slew_derate_from_library``. An
output that does not reach within 10 % of its new rail, or a failed measure, is an error for that entry, and a cell
with any failed entry is left out of the written library. Pin capacitance is the charge the driver delivers over one
edge divided by the swing, in every listed side state (the output holds still in each), and the greatest is written.
Runs go through one process pool with one folder a worker, ``set num_threads=1`` and fixed counts.

Maximum step
------------

The maximum transient step depends on the cell and on the slews of the run's measured edges. For every cell and
corner, ``[steps.CORNER.CELL]`` in the flow configuration lists a step for the smallest, middle and largest slew of
the delay grid, chosen by ``python -m ilex step-study`` (its tables are in ``results/step-study/`` and its figures
in Results and budgets, section Step study): ``max_step_ps`` for delay, slew and capacitance runs, held to the
delays and slews, and ``constraint_max_step_ps`` for the captures of setup and hold searches, held to the
constraints. An edge at a listed slew takes its step, one between two listed slews the lesser of their two, and one
beyond the list the step of its end. A run takes the least step over its measured edges, and a cell without its own
steps at the corner does not run. The steps differ between cells more than the cells' sizes suggest: DLLx1's
captures hold at 0.5 ps at the smallest slew where DFFHQNx1's hold at 1.5 ps, and the delays of SDFLx1, the latches
and the clock gate need 0.5 ps at some or all slews. The study of a cell with more than one timing type of delay arc
(a latch's CLK to Q and D to Q) holds the step to both. Its 0.2 ps candidate's setup and hold transient stopped on
"timestep too small" at the smallest slew for SDFLx1 and ICGx2 and at the largest for DHLx2, so that slew is
undecided by the rule and takes the rule's step over the candidates that ran (design review
``step-study-timestep``).

Corners
-------

Every cell is characterised at the kit's three corners. A corner takes its process's model card (``7nm_TT.pm``,
``7nm_SS.pm`` or ``7nm_FF.pm``) and its supply, temperature, thresholds, grids and driver waveform from the kit's SEQ
Liberty of the same corner: 0.7 V and 25 C at tt, 0.63 V and 100 C at ss, 0.77 V and 0 C at ff. The three headers
have the same index grids and driver waveform, so a cell's tables line up across corners.

The decks' time allowances were sized at tt, and at ss the cells are 1.5 to 1.65 times slower. With tt's allowances
a delay run at DFFHQNx1's largest load ended its window with QN at 84 % of VDD, a capture's probe came with QN at
47 %, and a 60 ps initialising pulse, 1.13 times the kit's minimum pulse width at ss, stored nothing in the aged cell.
Each ``[corner.NAME]`` table of the flow configuration therefore gives a ``settle`` factor that multiplies the
settling allowance of a delay run, the probe time of a capture, and a capture's initialising pulses with their data
lead. It is 1.75 at ss and 1 at tt and ff, whose decks are as before (design review ``ss-settle`` and
``ss-initialising-pulse``).

Each cell has its own steps at each corner, chosen by the step study there (Results and budgets, section Step
study). At ff the edges are faster, and every cell's delays and slews need 0.5 ps at every slew, where DFFHQNx1 and
DFFHQNx3 hold at 1 ps at tt. At ss the slower edges allow 1 to 2 ps for the delays of every cell, where SDFLx1 and
the latches need 0.5 ps at some slews at tt, except ICGx2's two smaller slews (0.5 ps). As at tt, a 0.2 ps candidate
that stopped on "timestep too small" leaves its slew to the rule's step over the candidates that ran. That happened
at some slew of every cell at one corner or both. At ss ICGx2's hold_rise at the middle slew held at no candidate,
whose values from 0.2 to 3 ps lie within 0.017 ps of one another and 0.062 to 0.079 ps from the 0.1 ps reference,
so it takes 2 ps, at which the other three tables hold (design review ``icg-ss-hold-step``). Each such slew stands in
``signoff/pending``.

Two cells have no library at one corner. ICGx2's SE hold at ss passed at one offset and failed at the more relaxed
one at related slews of 320 ps, so its search stopped (design review ``icg-ss-se-hold``), and one of SDFLx1's SE
searches at ff stopped on "timestep too small" (``sdfl-ff-timestep``). Each is left out of that corner's libraries,
judged at its other two corners by its own signoff configuration, and listed in ``signoff/pending`` with its
failing entries.

Setup and hold
--------------

Setup and hold of D against CLK are found by bisection on the data edge, on the header's 7 by 7 constraint grid
(constrained pin slew by related pin slew), with the output loaded by the delay grid's smallest load. Offsets carry
Liberty's sign, so a larger setup or hold is always the easier one. Each step is a capture: two clock pulses store
first the other value and then the one that makes the output switch (so that every capture has the same history,
design review ``capture-history``), the data pin takes its old level, the clock rests for 150 ps, and the measured
clock edge comes with the data edge at the offset. Each value found is then checked under the cell's other
histories (section Capture histories). The output level at a fixed time after the clock edge decides
whether the capture took, a measure that cannot fail. Only where it took is the clock-to-output delay measured, from
the clock edge's crossing to the output's last crossing inside the window. A flip-flop step passes when the output
takes the value with a delay at most 10 % above that of a relaxed capture, whose data edge ends long before the clock
edge. For hold the old value must be captured by the same rule.

The four tables of one entry are searched together, and each round of the searches is one transient that holds one
capture for every offset still wanted, each in its own slot. A search starts from a value predicted from entries
already found. Off the centre's row and column it is a plane through the other three entries of the square that the
entry completes, with a bracket of plus and minus 0.15 ps. On them it is the parabola through the three entries
before it on that line (plus and minus 0.35 ps), and next to the centre it is the centre's value (plus and minus 1
ps). The centre itself starts at 0 plus and minus 2 ps. Both ends are simulated first, and while they agree the
bracket doubles outward, up to 6 times. It is then halved until it is at most 0.1 ps wide, and up to 4 more times
while its failing end has no measured push-out. The value written is the offset where the push-out crosses 10 %,
interpolated linearly inside the last bracket, so that the aged searches to come are not rounded to the step. A
bracket that never closes is an error for that entry. Entries run in waves outward from the centre of the grid. Each
starts once the entries it is predicted from are done, so the values do not depend on which worker finished first.

The initialising pulses must be longer than the cell's minimum pulse width. DFFHQNx3's kit Liberty gives a minimum
high pulse of 63 ps, and a 60 ps pulse stored nothing, so its captures take 120 ps pulses (``capture_pulse`` in its
description, ``tests/test_scan.py::test_dffhqnx3_capture_pulse``). Every other cell takes the slot's 60 ps.

The values depend on the slot's own timing. They move by about 0.1 ps for each doubling of the initialising clock
pulse (60 ps) or of the clock's rest before the measured edge (150 ps), and neither had settled at the longest value
tried, 120 ps of pulse and 800 ps of rest (design review ``slot-timing``). Both are part of the definition of every
value, fresh and aged, and are the same in every run.

Setup fall sits where the push-out rises slowly with the offset, so a small change in a capture's delay moves it
most. Before every capture was given the same history (design review ``capture-history``) it moved by more than the
0.1 ps resolution between runs.

A latch is searched through the same code. Its transparent phase is the clock's idle level, the push-out is timed
from the data edge against the transparent D to Q delay, a setup step passes only if Q still holds the new value
after the closing edge, and a hold step passes while Q's swing away from the held level stays under 10 % of VDD. The
latch rule is tested on DLLx1 and DHLx2 at one entry against a sweep of the data edge (``tests/test_latch.py``).

Capture histories
-----------------

What a cell did before the measured edge moves its setup and hold, through nodes of its storage loop that nothing
drives while the cell is open. In DLLx1 the node between M12 and M13, the pFET stack of the feedback, is tied to
VDD while the latch is open with D low, is lifted to about 0.7 V when D rises through the open latch, and is pulled
to about 0.1 V by a closing edge with D high, after which it floats and leaks back up over hundreds of nanoseconds.
The latch's hold of D falling then depends on the level this node closed at.

A capture can therefore be run under three histories:

.. list-table::
   :header-rows: 1

   * - History
     - What comes before the measured edge
   * - stored (the slot's own)
     - the cycle before stores the value that the cell holds at the measured edge, and the clock rests 150 ps
   * - toggled
     - the cycle before stores the other value, and the data moves to the held one while the cell is open and
       stays for 150 ps
   * - open
     - nothing: the run starts from the operating point with the clock at its idle level and the data at its old
       level, as for a cell left open for good behind a clock gate that is off

Under open every capture needs its own run. A flip-flop's output must hold its old level, so its cycle before
stored that level and it has no toggled history. Left open, its master follows the data for good while its slave
holds, and its slave can hold either level at the operating point, so the gates of the transistors that drive its
output are held at the level that gives the output its old value while ngspice finds that point (an ``.ic``).
That point often takes Newton's method more than ngspice's default of 100 iterations, and gmin stepping up to
thousands a step. An open run tries ``itl1`` of 300, then 300 with a node voltage tolerance (``vntol``) of 100 uV
in place of 1 uV, then 3000, then 10000 with gmin stepping at once (``noopiter``), then 100000, and fails when
none finds it. A run that finds the point but stops on too small a step tries the next setting too: two of SDFLx1's
SE entries at slews of 5 ps at tt stopped so at 300 and ran with the tolerance. Of the 216 open runs of the probe
``tests/cases/operating_point.py`` on the three flip-flops (``results/histories/operating-point/``), 300 ran 169,
none of them DFFHQNx1's with D low at tt and ff, and the tolerance ran 212; the other four were one SDFLx1 hold_fall
at tt and DFFHQNx3's three hold_rise at ff, which of the probe's settings only ``itl1`` of 10000 without
``noopiter`` ran. SDFLx1's point at tt was not found in scratch runs at ``itl1`` up to 100000, with the ``.ic`` moved
to the devices' side of the shift sources, or with a ``.nodeset`` of every node from a stored run. The tolerance
holds for the whole run: put first, it moved DFFHQNx1's setup rise at ss along related 320 ps left open by at most
0.002 ps, and DLLx1's four values at ss (20, 320) left open by 0.079 ps at most (``tests/cases/history.py``), within
a search's resolution of 0.1 ps. It comes second, so that a run whose point is found at 300 is as before.

Every value is searched under the slot's own history. Each value is then checked under the cell's other
histories, toggled and open for a latch or a clock gate and open for a flip-flop, by one capture at the value
relaxed by the specification's bound, 5 % or 2 ps, whichever is larger. Where that capture fails, the table is
searched again under that history from the failing capture, with the same relaxed delays, and the larger value is
written. So every written value is at most the bound short of the worst of the cell's histories, and where the
others stay within it the value is the slot's own. Predictions of the next entries read the slot's own values, so
a value taken under another history does not move its neighbours' searches. The fresh record lists each value so
taken (``constraint_histories``), and ``python -m ilex check-histories`` runs the same check on a committed
library (``build/histories/CORNER/CELL.txt``).

An aged value is searched under the slot's own history alone. An aged flip-flop moves further left open: with
30 mV on every transistor, DFFHQNx1's setup rise at tt and constrained and related slews of 320 ps is 16.017 ps
left open against 13.203 ps in the slot, 2.814 ps apart (the probe below with ``--shift 30`` at commit 0bc12a9).
This stands in ``signoff/pending``.

The rest before the measured edge lies between these histories. At constrained and related slews of 320 ps, a rest
of 150 ps, 1, 5 and 20 ns under stored moved DFFHQNx1's setup rise at ss from 17.262 to 17.834, 18.399 and 18.745
ps, against 18.807 ps open, and under toggled DLLx1's hold fall at ss from 27.585 to 27.220, 26.757 and 26.455 ps,
against 26.381 ps open (``python tests/cases/history.py``, the probe of these histories, with each rest and the
code of commit 42f9f9f). A latch's
worst case is toggled for some tables and open for others.

Clock gate
----------

ICGx2 holds ENA + SE in a latch that is open while CLK is low, and GCLK is CLK gated by it. Its Liberty has
``clock_gating_integrated_cell : latch_posedge_precontrol``, the ``clock_gate_clock_pin``, ``clock_gate_enable_pin``,
``clock_gate_test_pin`` and ``clock_gate_out_pin`` attributes on CLK, ENA, SE and GCLK, a ``latch`` group with
``enable : "!CLK"`` and ``data_in : "(ENA + SE)"``, and GCLK's function ``(CLK * IQ)``. The kit writes the same
logic as a ``statetable``.

ENA's setup and hold are searched with SE low and SE's with ENA low, the only states in which the pin decides the
cycle. A capture is judged on GCLK over the whole clock-high time, which runs from the measured clock edge to the
point where the clock starts to fall. A cycle that the old level (hold) or the new level (setup) blocks passes only
if GCLK's peak in that time stays below the low slew threshold (10 % of VDD). A cycle that it enables passes only if
GCLK's last rising crossing comes within the push-out limit of a relaxed capture's and GCLK is still at its high slew
threshold where the clock starts to fall. A level read at a fixed time after the edge, as for a flip-flop, takes a
runt or a late full pulse for a blocked cycle (design review ``icg-gclk-window``). The runt case of
``tests/cases/icg_runt.py`` is such a step: with ENA falling 34.28125 ps before CLK at constrained and related slew
20 ps, GCLK rises to 0.225 V and drops back, and the setup step fails it
(``tests/test_gate.py::test_runt_fails_the_setup_step``).

The hold of a blocked cycle is where our values and the kit's part most. At slews of 20 ps ENA's hold rise is -36.45
ps in our library (the committed one of commit cc53a28) and -21.59 ps in the kit's, because our blocked cycle passes
for as long as GCLK's peak stays under the low slew threshold, and the kit's Liberty does not state its own
criterion. Over the grid the kit median of the clock gate's hold tables is 45.85 % and of its setup tables 3.37 %
(Results and budgets, section Kit median error).

Cost of the fresh cell
----------------------

The fresh cell was at 54.5 CPU-min at commit 22384cb (design review ``fresh-cell-cost``). Three changes brought it
within the architecture's budget of 20 CPU-min. A search now starts at a value extrapolated from finished entries
and takes 5.6 captures on average in ``make sample`` at commit 7490756 (the constraint captures of the README's
budget table, less the 98 relaxed captures, over 196 tables) where it took 9.9. Captures take the step that the
constraints hold rather than the one that delays need (both are in Results and budgets, section Step study). The
slot lost the parts that do not move the values (design review ``slot-timing``), so a setup capture at 40 ps slews
spans 0.56 ns where it spanned 0.74 ns.

The other five cells are built by the study run only. SDFLx1 took 81.1 CPU-min in the fresh run of commit 6de0d84,
where DFFHQNx1 took 12.3, and 69.7 of them went to its six conditions of 49 constraint entries each. DFFHQNx3 took
15.9 CPU-min on its own load grid, with initialising pulses twice as long as DFFHQNx1's, and DLLx1, DHLx2 and ICGx2
took 15.5, 11.5 and 21.7 CPU-min (the README's budget table names the runs). The latches have twice the delay runs of
a flip-flop (CLK to Q and D to Q), and the clock gate three side states of CLK to GCLK and two pins' setup and hold.
The six cells took 158.0 CPU-min at tt against the architecture's 294 CPU-min for all six at three corners, which
stands in ``signoff/pending``. At ss the five cells built took 244.7 CPU-min (SDFLx1 alone 162.2) and at ff the
five built 179.0 (ICGx2 alone 75.6, 64.5 of it on its 98 constraint entries), in the study run with the code of commit
5a08fdc and up to 15 workers on the 8 cores, so the sixteen libraries came to 581.8 CPU-min.