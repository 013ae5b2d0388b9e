"""The capture transient of a setup and hold search: its deck, its measures and each capture's outcome."""

import dataclasses

import numpy as np

from .. import FlowError, spice
from .bench import Waveform
from .delay import SETTLE_PER_LOAD

# push-out limit of a passing capture, and the largest glitch of a held output as a share of VDD
PUSHOUT = 0.10
GLITCH = 0.10

# slot timing: data to the initialising clock edge, that edge's pulse, the time an old data level is held
# before the measured clock edge, and the gap between other events. The values found move by about 0.1 ps for
# each doubling of the pulse or of the rest (design review, slot-timing), so both are part of the definition of every
# fresh and aged value. Cutting the set-up time from 50 ps and the gap from 40 ps moved them by at most 0.02 ps.
INIT_SETUP = 30e-12
PULSE = 60e-12
HELD = 150e-12
GAP = 15e-12
# the probe's time after the start of the measured clock edge: the edge, then this, and SETTLE_PER_LOAD per F
SETTLE = 60e-12
HISTORIES = ("stored", "toggled", "open")
# ngspice's settings for an open run's operating point, each tried in turn while none is found. A flip-flop's
# point often takes Newton's method more than its default 100 iterations, and gmin stepping thousands a step. One
# run of DFFHQNx1 at ss took 0.7 CPU-s with the first, where 100000 iterations took 29 to 81 CPU-s, and one at tt
# with 30 mV on every transistor needed gmin stepping at once. In the probe's 216 runs of the three flip-flops
# (python tests/cases/operating_point.py, results/histories/operating-point/), 300 ran 169, none of them DFFHQNx1's
# with D low at tt and ff, and 300 with a voltage tolerance of 100 uV ran 212: all but one SDFLx1 hold_fall at tt and
# DFFHQNx3's three hold_rise at ff, which of the probe's settings only 10000 without noopiter ran, so that check
# reaches 100000. The tolerance holds for the whole run. Put first, it moved DFFHQNx1's setup rise at ss left open by
# at most 0.002 ps and one DLLx1 value by 0.08 ps, within a search's resolution of 0.1 ps, but it comes second.
OPERATING_POINT = ("itl1=300", "itl1=300 vntol=1e-4", "itl1=3000", "itl1=10000 noopiter", "itl1=100000")


@dataclasses.dataclass(frozen=True)
class Capture:
    kind: str
    edge: str
    offset: float


@dataclasses.dataclass(frozen=True)
class Outcome:
    """passed, and the push-out above its limit where it was measured (negative when within it)."""

    passed: bool
    margin: float = None


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def levels(edge):
    """(old, new) data level for a data edge."""
    return (0, 1) if edge == "rise" else (1, 0)


def enabled(arc, capture):
    """Whether a clock gate's capture must pass the clock: the new level for setup, the old one for hold."""
    old, new = levels(capture.edge)
    level = new if capture.kind == "setup" else old
    return bool(1 - level if arc.inverting else level)


def histories(arc):
    """The ordinary histories of a capture other than the slot's own that its values are checked under. A latch
    or a clock gate can have stored either value in the cycle before, and can be left open for good. A
    flip-flop's slave must hold the output's old level, so the cycle before stored that one, but its master is
    left open for good while its clock rests at its idle level, as behind a clock gate that is off."""
    if arc.storage == "flip-flop":
        return ("open",)
    return ("toggled", "open")


def holds_old(arc, capture):
    """Whether the value stored before the measured edge is the data's old level."""
    return capture.kind == "setup" or arc.storage in ("latch", "clock-gate")


# Transients

def crossing_time(bench, edge, slew, start):
    """When an input edge starting at start crosses the input threshold."""
    times, volts = bench.edge(edge, slew)
    level = bench.level("input", edge)
    if edge == "fall":
        times, volts = times[::-1], volts[::-1]
    return start + float(np.interp(level, volts, times))


@dataclasses.dataclass
class Slot:
    capture: Capture
    clock: float
    data: float
    probe: float
    end: float
    watch_from: float


class Transient:
    """One run holding a sequence of captures, each with its own initialising edge.

    history sets what the cell did before each measured edge. Under stored (the slot's own) the cycle before
    stores the value that the cell holds at the measured edge. Under toggled it stores the other value, and the
    data moves to the held one while the cell is open. Under open the run holds one capture, which starts from
    the operating point with the clock at its idle level and the data at its old level, as after a cell left
    open for good."""

    def __init__(self, bench, arc, constrained_slew, related_slew, load, history="stored"):
        if history not in HISTORIES:
            raise FlowError(f"capture history {history!r} is none of {', '.join(HISTORIES)}")
        self.bench, self.arc, self.history = bench, arc, history
        self.constrained_slew, self.related_slew, self.load = constrained_slew, related_slew, load
        self.closing = arc.closing
        self.idle = 0 if arc.closing == "rise" else 1
        self.clock = Waveform(bench, self.idle)
        self.data = Waveform(bench, 0)
        self.slots = []
        self.time = 50e-12

    def output(self, level):
        return 1 - level if self.arc.inverting else level

    def output_levels(self, capture):
        """The output's level before the capture and the one it must hold after it."""
        if self.arc.storage == "clock-gate":
            return 0, int(enabled(self.arc, capture))
        old, new = levels(capture.edge)
        before = old if holds_old(self.arc, capture) else new
        after = new if capture.kind == "setup" else old
        return self.output(before), self.output(after)

    def window(self):
        return self.bench.duration(self.related_slew) + self.bench.settle * (SETTLE + SETTLE_PER_LOAD * self.load)

    def relaxed_offset(self):
        return self.bench.duration(self.constrained_slew) + self.window()

    def add(self, capture):
        if self.history == "open":
            if self.slots:
                raise FlowError("a run from the operating point holds one capture")
            self.data = Waveform(self.bench, levels(capture.edge)[0])
            return self.measure(capture, self.time, self.time)
        earliest_data, earliest_clock = self.initialise(capture, self.time)
        return self.measure(capture, earliest_data, earliest_clock)

    def initialise(self, capture, start):
        """The clock pulses and data levels before the measured edge, from start. Returns the earliest times at
        which the measured data and clock edges may start."""
        bench, arc = self.bench, self.arc
        old, new = levels(capture.edge)
        stored = old if holds_old(arc, capture) else new
        side = bench.side_duration

        # store the other value and then this one, each with a pulse of the clock, then set the data's old level.
        # The first pulse makes every capture's history the same: without it the delay near the boundary
        # moved by 0.11 ps with the kind of capture before it, through internal nodes that only a switching
        # clock drives. A toggled history has no second pulse, so the data moves to the held value with the
        # cell open and stays there for the rest.
        # A slow corner stretches both with its settle factor, because at ss a 60 ps pulse is barely above
        # DFFHQNx1's minimum pulse width and stored nothing in the aged cell.
        pulse = (bench.cell.capture_pulse or PULSE) * bench.settle
        lead = INIT_SETUP * bench.settle
        self.data.to(1 - stored, start)
        self.clock.to(1 - self.idle, start + lead).to(self.idle, start + lead + pulse)
        start += lead + pulse + side + GAP
        self.data.to(stored, start)
        down, data_rest = start, HELD
        if self.history == "stored":
            down, data_rest = start + lead + pulse, GAP
            self.clock.to(1 - self.idle, start + lead).to(self.idle, down)
        # The clock rests at its idle level, and the old data level is held, long enough before the measured
        # edge that neither pushes the output out. A short idle time moved the delay near the boundary by 0.2 ps.
        earliest_data = down + side + data_rest
        earliest_clock = down + side + HELD
        if old != stored:
            self.data.to(old, down + side + GAP)
            earliest_data = down + 2 * side + 2 * GAP
            earliest_clock = down + 2 * side + GAP + HELD
        return earliest_data, earliest_clock

    def measure(self, capture, earliest_data, earliest_clock):
        bench, arc = self.bench, self.arc
        _, new = levels(capture.edge)
        side = bench.side_duration

        # the measured clock edge and the data edge at the offset, both no earlier than the set-up allows
        to_clock = crossing_time(bench, self.closing, self.related_slew, 0.0)
        to_data = crossing_time(bench, capture.edge, self.constrained_slew, 0.0)
        sign = -1 if capture.kind == "setup" else 1
        clock = max(earliest_clock, earliest_data + to_data - to_clock - sign * capture.offset)
        clock_crossing = clock + to_clock
        data_crossing = clock_crossing + sign * capture.offset
        data_start = data_crossing - to_data
        self.clock.to(1 - self.idle, clock, self.related_slew)
        self.data.to(new, data_start, self.constrained_slew)

        probe = clock + self.window()
        data_end = data_start + bench.duration(self.constrained_slew)
        back = max(probe, data_end + GAP)
        self.clock.to(self.idle, back)
        end = back + side + GAP
        watch_from = min(clock, data_start) if arc.storage == "latch" else clock
        self.slots.append(Slot(capture, clock_crossing, data_crossing, probe, back, watch_from))
        self.time = end
        return self.slots[-1]

    def deck(self, title, operating_point=OPERATING_POINT[0]):
        bench, arc = self.bench, self.arc
        out = arc.output.lower()
        sources = [self.clock.source(arc.related.lower()), self.data.source(arc.pin.lower())]
        for pin, level in arc.side:
            sources.append(Waveform(bench, level).source(pin.lower()))
        driven = {arc.related, arc.pin} | {pin for pin, _ in arc.side}
        for pin in bench.cell.inputs:
            if pin.name not in driven:
                raise FlowError(f"{bench.cell.name}: input {pin.name} has no level in the constraint of {arc.pin}")
        measures = []
        for number, slot in enumerate(self.slots):
            before, after = self.output_levels(slot.capture)
            measures.append(f".meas tran before{number} find v({out}) at={slot.watch_from:.12g}")
            if arc.storage == "clock-gate":
                measures += self.gate_measures(number, slot, out)
                continue
            measures.append(f".meas tran level{number} find v({out}) at={slot.probe:.12g}")
            if before != after:
                edge = "rise" if after else "fall"
                # Timed in the deck from the start of the watch, because ngspice prints a crossing time to six
                # digits but a difference to more. read() takes off the lead of the clock or data crossing,
                # so an output that moves before that crossing (a slow edge racing through) gets a negative
                # delay rather than a failed measure.
                measures.append(f".meas tran delay{number} trig at={slot.watch_from:.12g} targ v({out}) "
                                f"val={bench.level('output', edge):.6g} {edge}=last from={slot.watch_from:.12g} "
                                f"to={slot.probe:.12g}")
            else:
                extreme = "min" if before else "max"
                measures.append(f".meas tran swing{number} {extreme} v({out}) from={slot.watch_from:.12g} "
                                f"to={slot.end:.12g}")
        stop = self.time
        extra = {"output": out, "load": f"{self.load:.6g}", "start": "uic", "initial": ""}
        if self.history == "open":
            extra["start"], extra["initial"] = "", f".option {operating_point}"
            if arc.storage == "flip-flop":
                # the slave holds either level at the operating point, so the gates of the output stage are
                # held at the level that gives the output its old value while the operating point is found
                before, _ = self.output_levels(self.slots[0].capture)
                if arc.output not in bench.output_gates:
                    raise FlowError(f"{bench.cell.name}: the gates that drive {arc.output} are not known")
                held = " ".join(f"v(xdut.{gate.lower()})={(1 - before) * bench.vdd:g}"
                                for gate in bench.output_gates[arc.output])
                extra["initial"] += f"\n.ic {held}"
        values = bench.values(f"{title} {bench.cell.name} {arc.pin} against {arc.related} "
                              f"slews {self.constrained_slew:.4g} {self.related_slew:.4g}",
                              sources, measures, stop, extra)
        return spice.render("constraint.sp", values)

    def gate_measures(self, number, slot, out):
        """A clock gate's output over the whole clock-high time, which ends where the clock starts to fall. An
        enabled cycle is timed to its last rising crossing and read at that end, a blocked one by its peak."""
        bench = self.bench
        if not enabled(self.arc, slot.capture):
            return [f".meas tran swing{number} max v({out}) from={slot.watch_from:.12g} to={slot.end:.12g}"]
        return [f".meas tran level{number} find v({out}) at={slot.end:.12g}",
                f".meas tran delay{number} trig at={slot.watch_from:.12g} targ v({out}) "
                f"val={bench.level('output', 'rise'):.6g} rise=last from={slot.watch_from:.12g} to={slot.end:.12g}"]


def settled_at(bench, volts, level):
    return abs(volts - level * bench.vdd) <= 0.1 * bench.vdd


def read(transient, result, what):
    """{slot number: (switched and stayed, delay or None, swing or None)} from a run's measures."""
    bench, arc = transient.bench, transient.arc
    found = {}
    for number, slot in enumerate(transient.slots):
        capture = slot.capture
        before, after = transient.output_levels(capture)
        volts = result.get(f"before{number}")
        if not settled_at(bench, volts, before):
            raise FlowError(f"{what}: {arc.output} was at {volts:.3g} V before capture {number} "
                            f"({capture.kind} {capture.edge} {capture.offset * 1e12:.3f} ps), not at its "
                            f"{'high' if before else 'low'} level; see {result.deck}")
        if arc.storage == "clock-gate":
            found[number] = read_gate(bench, arc, slot, number, result)
            continue
        level = result.get(f"level{number}")
        if before == after:
            swing = result.get(f"swing{number}")
            found[number] = (settled_at(bench, level, after), None, abs(swing - before * bench.vdd))
            continue
        stayed = (level > 0.5 * bench.vdd) == bool(after)
        delay = None
        name = f"delay{number}"
        if stayed and not settled_at(bench, level, after) and (name in result.failed or name not in result.values):
            # Past half-way but still moving at the probe, with the crossing so close to the window's end
            # that ngspice's measure failed: a near-metastable capture, taken as failed without a push-out.
            stayed = False
        elif stayed:
            start = slot.data if arc.storage == "latch" else slot.clock
            delay = result.get(name) - (start - slot.watch_from)
        found[number] = (stayed, delay, None)
    return found


def read_gate(bench, arc, slot, number, result):
    """(full pulse, delay or None, peak or None) of one clock-gate capture. A pulse is full when the output is
    still at its high slew threshold where the clock starts to fall."""
    if not enabled(arc, slot.capture):
        return True, None, result.get(f"swing{number}")
    name = f"delay{number}"
    full = result.get(f"level{number}") >= bench.level("slew_upper", "rise")
    if not full or name in result.failed or name not in result.values:
        return False, None, None
    return True, result.get(name) - (slot.clock - slot.watch_from), None


def glitch_limit(bench, arc):
    """The largest excursion of an output that must hold, as a share of VDD. A blocked clock gate must keep
    its output below the low slew threshold."""
    if arc.storage == "clock-gate":
        return bench.thresholds[("slew_lower", "rise")]
    return GLITCH


def judge(measured, relaxed, vdd, glitch=GLITCH):
    """The outcome of one capture from (stayed, delay, swing) and the relaxed delay of the same output edge."""
    stayed, delay, swing = measured
    if swing is not None:
        margin = swing / vdd - glitch
        return Outcome(stayed and margin <= 0, margin)
    if not stayed:
        return Outcome(False)
    margin = delay / relaxed - (1 + PUSHOUT)
    return Outcome(margin <= 0, margin)


def relaxed_edge(arc, kind, edge):
    """The data edge of the relaxed setup capture that makes the same output edge as this capture. A clock
    gate's is the edge that enables it."""
    if arc.storage == "clock-gate":
        return "fall" if arc.inverting else "rise"
    if kind == "hold" and arc.storage != "latch":
        return opposite(edge)
    return edge


def needs_relaxed(arc, kind, edge):
    """Whether the capture is judged on its push-out: not a latch's hold, nor a clock gate's blocked cycle."""
    if arc.storage == "clock-gate":
        return enabled(arc, Capture(kind, edge, 0.0))
    return not (kind == "hold" and arc.storage == "latch")
