"""The search of one setup or hold at one entry, and its starting bracket predicted from finished entries."""

import numpy as np

from .. import FlowError

# resolution of a setup or hold value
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
    while there is none. A bracket whose failing end has no push-out is cut in three instead. After a round whose
    captures all fell on one side, the bracket's middle is captured too, because on a flat, curved push-out the
    estimates from one side creep toward the crossing a fraction of a ps a round.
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
        self.last = []

    def wanted(self):
        return [offset for offset in self.queued if offset not in self.outcomes]

    def record(self, offset, outcome):
        if offset in self.outcomes:
            raise FlowError(f"{self.name}: offset {offset:g} s simulated twice")
        self.outcomes[offset] = outcome
        if self.wanted():
            return
        self._check_order()
        self.last = list(self.queued)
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
            sides = {self.outcomes[offset].passed for offset in self.last if offset in self.outcomes}
            middle = 0.5 * (low + high)
            if len(sides) == 1 and high - low > 4 * self.resolution and not pair[0] <= middle <= pair[-1]:
                pair.append(middle)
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
