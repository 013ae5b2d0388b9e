"""Setup and hold by bisection on the data edge, against the clock edge that captures or closes.

Offsets carry Liberty's sign, so a larger offset is the more relaxed one for setup (data earlier) and for hold
(data later). The four tables of one entry are searched together, and every round of the searches is one
transient holding one capture for each offset still wanted.
"""

import dataclasses
import math

import numpy as np

from .. import FlowError, spice
from .bench import Waveform
from .delay import SETTLE_PER_LOAD

TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))

# the specification's rules
PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION = 0.1e-12

# the starting bracket's half-width by how its centre was found (see predict), and around 0 where nothing is
# known yet; doublings allowed; and extra halvings spent on getting a measured push-out at the failing end
HALF_WIDTHS = {"plane": 0.15e-12, "parabola": 0.35e-12, "line": 0.35e-12, "seed": 1e-12}
OPEN_HALF_WIDTH = 2e-12
DOUBLINGS = 6
EXTRA = 4
# transients an aged search may take. A single device at its largest draw moved a setup or hold at the
# largest slews by up to 42 ps, which took 12 transients from a start at the fresh value.
ROUNDS = 20

# slot timing: data to the initialising clock edge, that edge's pulse, the time an old data level is held
# before the measured clock edge, and the gap between other events. The values found move by about 0.1 ps for
# each doubling of the pulse or of the rest (design review row 25), so both are part of the definition of every
# fresh and aged value. Cutting the set-up time from 50 ps and the gap from 40 ps moved them by at most 0.02 ps.
INIT_SETUP = 30e-12
PULSE = 60e-12
HELD = 150e-12
GAP = 15e-12
# the probe's time after the start of the measured clock edge: the edge, then this, and SETTLE_PER_LOAD per F
SETTLE = 60e-12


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


def interpolated(failing, passing, outcomes):
    """The offset where the push-out crosses its limit between a failing and a passing capture, or the passing
    one where either has no measured push-out."""
    below, above = outcomes[failing].margin, outcomes[passing].margin
    if below is None or above is None or not below > 0 >= above:
        return passing
    return failing + below / (below - above) * (passing - failing)


class Search:
    """The bisection of one constraint at one entry.

    Both ends of the starting bracket are simulated first. While they agree the bracket doubles outward, up to
    DOUBLINGS times, and then it is halved down to the resolution. The value is the offset where the push-out
    crosses its limit, interpolated inside the last bracket."""

    def __init__(self, name, low, high, resolution=RESOLUTION, doublings=DOUBLINGS, extra=EXTRA):
        if not low < high:
            raise FlowError(f"{name}: bracket {low:g} to {high:g} s is empty")
        self.name = name
        self.resolution, self.doublings, self.extra = resolution, doublings, extra
        self.failing, self.passing = low, high
        self.outcomes = {}
        self.doubled = 0
        self.extra_used = 0
        self.bracketed = False

    def wanted(self):
        """Offsets to simulate next, none once the search is done."""
        return [offset for offset in self._next() if offset not in self.outcomes]

    def _next(self):
        if not self.bracketed:
            return [self.failing, self.passing]
        width = self.passing - self.failing
        if width > self.resolution or (self._margin(self.failing) is None and self.extra_used < self.extra):
            return [0.5 * (self.failing + self.passing)]
        return []

    def _margin(self, offset):
        outcome = self.outcomes[offset]
        return outcome.margin

    def record(self, offset, outcome):
        if offset in self.outcomes:
            raise FlowError(f"{self.name}: offset {offset:g} s simulated twice")
        self.outcomes[offset] = outcome
        if not self.bracketed:
            self._widen()
        elif offset not in (self.failing, self.passing):
            if self.passing - self.failing <= self.resolution:
                self.extra_used += 1
            if outcome.passed:
                self.passing = offset
            else:
                self.failing = offset

    def _widen(self):
        if self.failing not in self.outcomes or self.passing not in self.outcomes:
            return
        low, high = self.outcomes[self.failing].passed, self.outcomes[self.passing].passed
        if high and not low:
            self.bracketed = True
            return
        if low and not high:
            raise FlowError(f"{self.name}: passes at {self.failing * 1e12:.3f} ps but fails at "
                            f"{self.passing * 1e12:.3f} ps, more relaxed")
        if self.doubled >= self.doublings:
            raise FlowError(f"{self.name}: bracket never closes; "
                            f"{'passes' if low else 'fails'} from {self.failing * 1e12:.3f} to "
                            f"{self.passing * 1e12:.3f} ps after {self.doubled} doublings")
        self.doubled += 1
        width = 2 * (self.passing - self.failing)
        if low:
            self.failing, self.passing = self.failing - width, self.failing
        else:
            self.failing, self.passing = self.passing, self.passing + width

    @property
    def done(self):
        return self.bracketed and not self._next()

    @property
    def value(self):
        """The push-out crossing inside the last bracket, or its passing end if the failing end has no push-out."""
        if not self.done:
            raise FlowError(f"{self.name}: search has not ended")
        return interpolated(self.failing, self.passing, self.outcomes)

    @property
    def steps(self):
        return len(self.outcomes)


class Crossing:
    """The aged search of one constraint at one entry: a pair of captures a resolution apart around each
    estimate of the push-out crossing.

    The first transient holds the given offsets. From then on the estimate is the crossing of the curve through
    the measured margins nearest it (inverse quadratic through three, or the line through two), kept inside the
    bracket once there is one, and at most three spans beyond the outermost capture, for DOUBLINGS steps,
    while there is none. A bracket whose failing end has no push-out is cut in three instead.
    The search ends with a failing and a passing capture at most a resolution apart and a push-out measured at
    both, or after EXTRA halvings of a last bracket whose failing end never switched. Its value is the crossing
    interpolated between the two, as in Search."""

    def __init__(self, name, offsets, resolution=RESOLUTION, doublings=DOUBLINGS, extra=EXTRA, rounds=ROUNDS):
        if not offsets:
            raise FlowError(f"{name}: no starting offsets")
        self.name = name
        self.resolution, self.doublings, self.extra, self.rounds = resolution, doublings, extra, rounds
        self.outcomes = {}
        self.queued = sorted(set(offsets))
        self.outward = 0
        self.extra_used = 0
        self.round = 1

    def wanted(self):
        return [offset for offset in self.queued if offset not in self.outcomes]

    def record(self, offset, outcome):
        if offset in self.outcomes:
            raise FlowError(f"{self.name}: offset {offset:g} s simulated twice")
        self.outcomes[offset] = outcome
        if self.wanted():
            return
        self._check_order()
        found = self._next()
        if found and self.round >= self.rounds:
            raise FlowError(f"{self.name}: still open after {self.rounds} transients")
        if found and all(offset in self.outcomes for offset in found):
            raise FlowError(f"{self.name}: the next offsets {[round(x * 1e12, 4) for x in found]} ps were "
                            f"simulated already")
        self.round += bool(found)
        self.queued = found

    def _check_order(self):
        failing, passing = self._sides()
        if failing and passing and failing[-1] > passing[0]:
            raise FlowError(f"{self.name}: passes at {passing[0] * 1e12:.3f} ps but fails at "
                            f"{failing[-1] * 1e12:.3f} ps, more relaxed")

    def _sides(self):
        failing = sorted(offset for offset, outcome in self.outcomes.items() if not outcome.passed)
        passing = sorted(offset for offset, outcome in self.outcomes.items() if outcome.passed)
        return failing, passing

    def _measured(self):
        return sorted((offset, outcome.margin) for offset, outcome in self.outcomes.items()
                      if outcome.margin is not None)

    def _estimate(self, near):
        """The crossing of the curve through the measured margins nearest the offset near, or None."""
        points = sorted(self._measured(), key=lambda point: abs(point[0] - near))[:3]
        if len(points) < 2:
            return None
        margins = [margin for _, margin in points]
        if len(set(margins)) < len(margins):
            points = points[:2]
            if points[0][1] == points[1][1]:
                return None
        if len(points) == 3:
            # inverse quadratic interpolation: offset as a polynomial in margin, at margin 0
            (x0, m0), (x1, m1), (x2, m2) = points
            return (x0 * m1 * m2 / ((m0 - m1) * (m0 - m2)) + x1 * m0 * m2 / ((m1 - m0) * (m1 - m2))
                    + x2 * m0 * m1 / ((m2 - m0) * (m2 - m1)))
        (x0, m0), (x1, m1) = points
        return x0 - m0 * (x1 - x0) / (m1 - m0)

    def _next(self):
        failing, passing = self._sides()
        half = 0.5 * self.resolution
        if failing and passing:
            low, high = failing[-1], passing[0]
            measured_low = self.outcomes[low].margin is not None
            # a pair placed a resolution apart can differ from it in the last bit
            if high - low <= self.resolution * (1 + 1e-9):
                if measured_low or self.extra_used >= self.extra:
                    return []
                self.extra_used += 1
                return [0.5 * (low + high)]
            if high - low <= 2 * self.resolution:
                return [0.5 * (low + high)]
            if not measured_low:
                # nothing to estimate from on the failing side, so the bracket is cut in three
                return [low + (high - low) / 3, low + 2 * (high - low) / 3]
            guess = self._estimate(0.5 * (low + high))
            if guess is None or not low < guess < high:
                guess = 0.5 * (low + high)
            inner = 0.25 * self.resolution
            pair = [min(max(guess - half, low + inner), high - inner - self.resolution),
                    max(min(guess + half, high - inner), low + inner + self.resolution)]
            return sorted(set(pair))

        # no bracket yet: step outward from the outermost capture
        if self.outward >= self.doublings:
            found = "passes" if passing else "fails"
            offsets = sorted(self.outcomes)
            raise FlowError(f"{self.name}: bracket never closes; {found} from {offsets[0] * 1e12:.3f} to "
                            f"{offsets[-1] * 1e12:.3f} ps after {self.outward} steps outward")
        self.outward += 1
        offsets = sorted(self.outcomes)
        span = max(offsets[-1] - offsets[0], 2 * self.resolution)
        if passing:
            edge, limit = offsets[0], offsets[0] - 3 * span
        else:
            edge, limit = offsets[-1], offsets[-1] + 3 * span
        guess = self._estimate(edge)
        if guess is None or (passing and not limit <= guess < edge) or (not passing and not edge < guess <= limit):
            return [limit]
        # a third capture twice as far out, because an estimate from one side of a curved push-out falls short
        return sorted({guess - half, guess + half, edge + 2 * (guess - edge)})

    @property
    def done(self):
        return not self.queued

    @property
    def value(self):
        """The push-out crossing inside the last bracket, or its passing end if the failing end has no push-out."""
        if not self.done:
            raise FlowError(f"{self.name}: search has not ended")
        failing, passing = self._sides()
        return interpolated(failing[-1], passing[0], self.outcomes)

    @property
    def steps(self):
        return len(self.outcomes)


def bracket(prediction=None, half_width=None):
    """The starting bracket around a predicted value, or around 0 when there is none."""
    if prediction is None:
        half_width = half_width or OPEN_HALF_WIDTH
        return -half_width, half_width
    if half_width is None:
        raise FlowError(f"bracket around {prediction:g} s has no half-width")
    return prediction - half_width, prediction + half_width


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
    """One run holding a sequence of captures, each with its own initialising edge."""

    def __init__(self, bench, arc, constrained_slew, related_slew, load):
        self.bench, self.arc = bench, arc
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
        old, new = levels(capture.edge)
        before = old if capture.kind == "setup" or self.arc.storage == "latch" else new
        after = new if capture.kind == "setup" else old
        return self.output(before), self.output(after)

    def window(self):
        return self.bench.duration(self.related_slew) + SETTLE + SETTLE_PER_LOAD * self.load

    def relaxed_offset(self):
        return self.bench.duration(self.constrained_slew) + self.window()

    def add(self, capture):
        bench, arc = self.bench, self.arc
        old, new = levels(capture.edge)
        stored = old if capture.kind == "setup" or arc.storage == "latch" else new
        start = self.time
        side = bench.side_duration

        # store the other value and then this one, each with a pulse of the clock, then set the data's old level.
        # The first pulse makes every capture's history the same: without it the delay near the boundary
        # moved by 0.11 ps with the kind of capture before it, through internal nodes that only a switching
        # clock drives.
        self.data.to(1 - stored, start)
        self.clock.to(1 - self.idle, start + INIT_SETUP).to(self.idle, start + INIT_SETUP + PULSE)
        start += INIT_SETUP + PULSE + side + GAP
        self.data.to(stored, start)
        down = start + INIT_SETUP + PULSE
        self.clock.to(1 - self.idle, start + INIT_SETUP).to(self.idle, down)
        # The clock rests at its idle level, and the old data level is held, long enough before the measured
        # edge that neither pushes the output out. A short idle time moved the delay near the boundary by 0.2 ps.
        earliest_data = down + side + GAP
        earliest_clock = down + side + HELD
        if old != stored:
            self.data.to(old, down + side + GAP)
            earliest_data = down + 2 * side + 2 * GAP
            earliest_clock = down + 2 * side + GAP + HELD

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

    def deck(self, title):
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
        values = bench.values(f"{title} {bench.cell.name} {arc.pin} against {arc.related} "
                              f"slews {self.constrained_slew:.4g} {self.related_slew:.4g}",
                              sources, measures, stop, {"output": out, "load": f"{self.load:.6g}"})
        return spice.render("constraint.sp", values)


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


def judge(measured, relaxed, vdd):
    """The outcome of one capture from (stayed, delay, swing) and the relaxed delay of the same output edge."""
    stayed, delay, swing = measured
    if swing is not None:
        margin = swing / vdd - GLITCH
        return Outcome(stayed and margin <= 0, margin)
    if not stayed:
        return Outcome(False)
    margin = delay / relaxed - (1 + PUSHOUT)
    return Outcome(margin <= 0, margin)


def relaxed_edge(arc, kind, edge):
    """The data edge of the relaxed setup capture that makes the same output edge as this capture."""
    if kind == "hold" and arc.storage != "latch":
        return opposite(edge)
    return edge


def needs_relaxed(arc, kind):
    return not (kind == "hold" and arc.storage == "latch")


def search_entry(folder, bench, arc, constrained_slew, related_slew, load, starts, title="constraint",
                 tables=TABLES, resolution=RESOLUTION, aged=False):
    """{(kind, edge): Search} for one entry, the searches of all tables run together.

    starts maps (kind, edge) to the starting bracket of a Search, or with aged to the first offsets of a
    Crossing. Raises FlowError naming the entry when a run fails or a bracket never closes."""
    entry = (f"{bench.cell.name} {arc.pin} against {arc.related} constrained {constrained_slew * 1e12:g} ps "
             f"related {related_slew * 1e12:g} ps")
    searches = {}
    for kind, edge in tables:
        name = f"{entry} {kind} {edge}"
        if aged:
            searches[(kind, edge)] = Crossing(name, starts[(kind, edge)], resolution)
        else:
            low, high = starts[(kind, edge)]
            searches[(kind, edge)] = Search(name, low, high, resolution)
    relaxed = {}
    wanted_relaxed = sorted({relaxed_edge(arc, kind, edge) for kind, edge in tables if needs_relaxed(arc, kind)})
    rounds = 0
    if aged:
        limit = ROUNDS
    else:
        widest = max(high - low for low, high in starts.values())
        limit = 2 + DOUBLINGS + math.ceil(math.log2(widest * 2 ** DOUBLINGS / resolution)) + EXTRA + 8
    while not all(search.done for search in searches.values()):
        rounds += 1
        if rounds > limit:
            raise FlowError(f"{entry}: searches still open after {limit} rounds")
        transient = Transient(bench, arc, constrained_slew, related_slew, load)
        owners = []
        if not relaxed:
            for edge in wanted_relaxed:
                transient.add(Capture("setup", edge, transient.relaxed_offset()))
                owners.append(("relaxed", edge))
        for key, search in searches.items():
            for offset in search.wanted():
                transient.add(Capture(key[0], key[1], offset))
                owners.append((key, offset))
        result = spice.run(transient.deck(title), folder, bench.osdi)
        measured = read(transient, result, entry)
        for number, owner in enumerate(owners):
            if owner[0] == "relaxed":
                stayed, delay, _ = measured[number]
                if not stayed or delay is None or delay <= 0:
                    raise FlowError(f"{entry}: the relaxed {owner[1]} capture did not switch; see {result.deck}")
                relaxed[owner[1]] = delay
        for number, owner in enumerate(owners):
            if owner[0] == "relaxed":
                continue
            (kind, edge), offset = owner
            reference = relaxed.get(relaxed_edge(arc, kind, edge)) if needs_relaxed(arc, kind) else None
            searches[(kind, edge)].record(offset, judge(measured[number], reference, bench.vdd))
    return searches, relaxed, rounds


# Tables

SEED = (3, 3)


def needed(entry, shape, seed=None):
    """(how, points): the rule that predicts an entry's value and the finished entries it reads, none at the seed.

    Off the seed's row and column the rule is the plane through the three other entries of the square that
    the entry completes on the seed's side. On them it is the parabola through the three entries before it on
    that line (the first of them past the seed where the entry is two steps from it), the line through two
    where the grid has no third, and next to the seed the seed's own value. Every point read is nearer the
    seed, so entries run in waves outward from it."""
    seed = seed or SEED
    i, j = entry
    di, dj = int(np.sign(i - seed[0])), int(np.sign(j - seed[1]))
    if not di and not dj:
        return None, []
    if di and dj:
        return "plane", [(i - di, j), (i, j - dj), (i - di, j - dj)]
    back = [(i - k * di, j - k * dj) for k in (1, 2, 3)]
    back = [point for point in back if 0 <= point[0] < shape[0] and 0 <= point[1] < shape[1]]
    if back[0] == seed:
        return "seed", back[:1]
    if len(back) == 3:
        return "parabola", back
    return "line", back[:2]


def predict(entry, found, shape, seed=None):
    """(value, how) of an entry from the finished entries that needed names, or None at the seed.

    found maps entries to values; a point that the rule needs and that is not found is an error."""
    how, points = needed(entry, shape, seed)
    if how is None:
        return None
    missing = [point for point in points if point not in found]
    if missing:
        raise FlowError(f"entry {entry}: no value at {missing[0]} to predict it from")
    values = [found[point] for point in points]
    if how == "plane":
        return values[0] + values[1] - values[2], how
    if how == "parabola":
        return 3 * values[0] - 3 * values[1] + values[2], how
    if how == "line":
        return 2 * values[0] - values[1], how
    return values[0], how


def start(prediction):
    """The starting bracket of a search from predict's (value, how), or around 0 for None."""
    if prediction is None:
        return bracket()
    value, how = prediction
    return bracket(value, HALF_WIDTHS[how])


def measure(folder, bench, arc, constrained_slew, related_slew, load, predictions):
    """Job for the pool: {(kind, edge): value in s} of one entry, with the round and capture counts.

    predictions maps each table to predict's (value, how) for this entry, which starts its bracket."""
    starts = {table: start(predictions.get(table)) for table in TABLES}
    searches, relaxed, rounds = search_entry(folder, bench.at_constraint(constrained_slew, related_slew), arc,
                                             constrained_slew, related_slew, load, starts)
    return {"values": {table: search.value for table, search in searches.items()},
            "rounds": rounds, "captures": sum(search.steps for search in searches.values()) + len(relaxed)}
