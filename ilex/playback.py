"""Playback netlists: one threshold-shift vector per aged view, found by a minimum-norm solve in normal space."""

import dataclasses
import json
import math
import re
import types
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import FlowError, outputs, surrogate, wrap
from .ageing import fitting, shifts, training
from .gates import check_floors
from .characterise import bench as benches
from .inputs import finite_array, number

METHODS = ("mean", "normal", "cpe")

# z is clipped here because Phi(-7) = 1.28e-12 lies just above the smallest tail that shifts.cpe_tail_point
# accepts (1e-12).
Z_LIMIT = 7.0
TAIL = float(special.ndtr(-Z_LIMIT))

# Each device's cpe inverse table has TABLE_POINTS points evenly spaced in x from 0 to the shift at z = Z_LIMIT,
# and as many spaced geometrically from NEAREST of that shift. The geometric points crowd toward the atom, where
# x grows from 0 and an even grid gives a large relative error. The tests hold the table to TABLE_TOLERANCE of the
# exact quantile.
TABLE_POINTS = 1000
NEAREST = 1e-9
TABLE_TOLERANCE = 1e-4

# step of the forward differences, and the weight that keeps the least-squares stage near z = 0
STEP_MV = 1e-3
PULL = 1e-3

# The constraints handed to SLSQP are tightened by this share of their width, because SLSQP can end a little
# outside an active constraint and the point would then fail the exact check. At 1e-6 the cpe late library of
# gated-idle, with every table written, ended 0.04 % of its shift past the 10 % limit at nine targets.
MARGIN = 1e-3
# the lower limit of a one-sided target, relative to it: far below anything a solve reaches
OPEN_BELOW = 1e6
# A one-sided target is met up to this much above it. The mean vector's own shift, which the mean method's library
# takes, comes out of the surrogate about 1e-13 ps apart in the playback's evaluation and the propagation's.
ROUNDING_PS = 1e-6
# A one-sided target, whose width is zero, is handed to SLSQP this share of itself below it. At 1e-6 the cpe late
# library of gated-idle ended 0.002 ps above a setup target.
BELOW_MARGIN = 1e-3

LEAST_SQUARES_EVALUATIONS = 200
SLSQP_ITERATIONS = 200


# Per-device marginals


def _inverse_table(eta, n_t, points):
    """(z, x) of one device's cpe shift, z rising, or None when the atom at zero holds all of [-Z_LIMIT, Z_LIMIT].

    We tabulate z(x) rather than the probability, because x is close to linear in z in both tails and linear
    interpolation of x against a probability near 1 would be poor. Each side takes z from its own small tail.
    """
    if -math.expm1(-n_t) <= TAIL:
        return None
    top = shifts.cpe_tail_point(TAIL, eta, n_t)
    x = np.union1d(np.linspace(0.0, top, points), np.geomspace(top * NEAREST, top, points))
    below = shifts.cpe_cdf(x, eta, n_t)
    above = shifts.cpe_survival(x, eta, n_t)
    z = np.where(below < 0.5, special.ndtri(below), -special.ndtri(above))

    # drop the points that lie wholly below -Z_LIMIT
    first = max(0, int(np.searchsorted(z, -Z_LIMIT, side="right")) - 1)
    z, x = z[first:], x[first:]
    if not np.isfinite(z[0]):
        raise FlowError(f"cpe table of eta {eta!r} V, N_T {n_t!r}: the point below z = {-Z_LIMIT} has no finite z, "
                        "so the grid is too coarse there")
    if not (np.diff(z) > 0).all():
        raise FlowError(f"cpe table of eta {eta!r} V, N_T {n_t!r}: z does not rise along the grid")
    return z, x


def rows_of(z, devices):
    """z as a (rows, devices) array clipped to [-Z_LIMIT, Z_LIMIT]."""
    z = finite_array("z", z)
    if z.ndim != 2 or z.shape[1] != devices:
        raise FlowError(f"z has shape {z.shape}, not (rows, {devices})")
    return np.clip(z, -Z_LIMIT, Z_LIMIT)


class Marginals:
    """The shift of every device as a function of its own standard-normal z, for one method and one held value.

    normal gives eta N_T + eta sqrt(2 N_T) z. cpe gives the exact quantile F^-1(Phi(z)) of the compound
    Poisson-Exponential shift from a table built here, so every z up to the atom's z (Phi(z) = exp(-N_T)) gives 0.
    mean is degenerate: every device stays at eta N_T whatever z is, so a solve has nothing to move.
    """

    def __init__(self, method, eta_v, n_t, points=TABLE_POINTS):
        if not isinstance(method, str) or method not in METHODS:
            raise FlowError(f"method {method!r} is not one of {', '.join(METHODS)}")
        self.method = method
        self.eta_v, self.n_t = shifts.check_devices(eta_v, n_t)
        self.devices = len(self.eta_v)

        # z at and below which a device's shift is 0: -inf without an atom in range, inf when it covers the range
        self.atom_z = np.full(self.devices, -np.inf)
        self.tables = None
        if method == "cpe":
            if isinstance(points, bool) or not isinstance(points, int) or points < 2:
                raise FlowError(f"table points {points!r} is not an integer of at least 2")
            self.tables = [_inverse_table(float(eta), float(n_t), points)
                           for eta, n_t in zip(self.eta_v, self.n_t)]
            for device, table in enumerate(self.tables):
                if table is None:
                    self.atom_z[device] = np.inf
                elif table[1][0] == 0:
                    self.atom_z[device] = table[0][0]

    def _rows(self, z):
        return rows_of(z, self.devices)

    def shifts(self, z):
        """(rows, devices) shifts in V for z of shape (rows, devices), z clipped to [-Z_LIMIT, Z_LIMIT]."""
        z = self._rows(z)
        if self.method == "mean":
            return np.broadcast_to(self.eta_v * self.n_t, z.shape).copy()
        if self.method == "normal":
            return self.eta_v * self.n_t + self.eta_v * np.sqrt(2 * self.n_t) * z
        result = np.zeros(z.shape)
        for device, table in enumerate(self.tables):
            if table is not None:
                result[:, device] = np.interp(z[:, device], *table)
        return result

    def slopes(self, z, reach=False):
        """(rows, devices) dx/dz in V, from the table's segment at z for cpe.

        With reach, a device at or below its atom gets the slope just above the atom instead of 0. A solver
        started at z = 0 can then see that raising z past the atom raises the shift.
        """
        z = self._rows(z)
        if self.method == "mean":
            return np.zeros(z.shape)
        if self.method == "normal":
            return np.broadcast_to(self.eta_v * np.sqrt(2 * self.n_t), z.shape).copy()
        result = np.zeros(z.shape)
        for device, table in enumerate(self.tables):
            if table is None:
                continue
            points, values = table
            segment = np.clip(np.searchsorted(points, z[:, device], side="right") - 1, 0, len(points) - 2)
            slope = (values[segment + 1] - values[segment]) / (points[segment + 1] - points[segment])
            if not reach:
                slope[z[:, device] <= self.atom_z[device]] = 0.0
            result[:, device] = slope
        return result

    def z_range(self, low_v, high_v):
        """(low, high) z of each device whose shift stays within [low_v, high_v], within [-Z_LIMIT, Z_LIMIT]."""
        low_v, high_v = (finite_array(name, values) for name, values in (("low_v", low_v), ("high_v", high_v)))
        if low_v.shape != (self.devices,) or high_v.shape != (self.devices,) or (low_v > high_v).any():
            raise FlowError(f"the designed range has shapes {low_v.shape} and {high_v.shape}, not ({self.devices},) "
                            "with low at most high")
        low, high = np.full(self.devices, -Z_LIMIT), np.full(self.devices, Z_LIMIT)
        if self.method == "normal":
            spread = self.eta_v * np.sqrt(2 * self.n_t)
            low = np.maximum(low, (low_v - self.eta_v * self.n_t) / spread)
            high = np.minimum(high, (high_v - self.eta_v * self.n_t) / spread)
        elif self.method == "cpe":
            for device, table in enumerate(self.tables):
                if table is not None and high_v[device] < table[1][-1]:
                    points, values = table
                    high[device] = float(np.interp(high_v[device], values, points))
        return np.minimum(low, 0.0), np.maximum(high, 0.0)

    def settle(self, z):
        """z (devices,) with every device held at its atom moved to the z of least size that still gives 0.

        That is 0 when the atom's z is positive and the atom's z otherwise, so the norm falls and no shift moves.
        """
        z = np.clip(finite_array("z", z), -Z_LIMIT, Z_LIMIT)
        held = z <= self.atom_z
        return np.where(held, np.where(self.atom_z > 0, 0.0, self.atom_z), z)


class Between:
    """Shifts between two vectors, device by device: low + Phi(z) (high - low), so z = 0 is their midpoint.

    The mean method's marginals are points, one vector per held value. A view that takes held 0 at some entries
    and held 1 at others is played back by a vector between the two, found by the same solve."""

    method = "between"

    def __init__(self, low_v, high_v):
        self.low = finite_array("low_v", low_v)
        self.high = finite_array("high_v", high_v)
        if self.low.ndim != 1 or self.low.shape != self.high.shape or not len(self.low):
            raise FlowError(f"the two vectors have shapes {self.low.shape} and {self.high.shape}, not one (devices,)")
        self.devices = len(self.low)

    def _rows(self, z):
        return rows_of(z, self.devices)

    def shifts(self, z):
        return self.low + special.ndtr(self._rows(z)) * (self.high - self.low)

    def slopes(self, z, reach=False):
        z = self._rows(z)
        return np.exp(-z ** 2 / 2) / math.sqrt(2 * math.pi) * (self.high - self.low)

    def z_range(self, low_v, high_v):
        return np.full(self.devices, -Z_LIMIT), np.full(self.devices, Z_LIMIT)

    def settle(self, z):
        return np.clip(finite_array("z", z), -Z_LIMIT, Z_LIMIT)


class Envelope:
    """The larger of two held values' shifts, device by device, at the same z.

    A late library takes each entry from the held value whose shift is larger there, which for DFFHQNx1 under
    gated-idle is held 0 for the rising edge and held 1 for the falling one, and one held value's marginals then
    reach only half of its tables."""

    def __init__(self, first, second):
        if not isinstance(first, Marginals) or not isinstance(second, Marginals) or first.devices != second.devices:
            raise FlowError("an envelope needs two Marginals of the same devices")
        self.first, self.second = first, second
        self.method = first.method
        self.devices = first.devices

    def shifts(self, z):
        return np.maximum(self.first.shifts(z), self.second.shifts(z))

    def slopes(self, z, reach=False):
        upper = self.first.shifts(z) >= self.second.shifts(z)
        return np.where(upper, self.first.slopes(z, reach), self.second.slopes(z, reach))

    def z_range(self, low_v, high_v):
        first, second = self.first.z_range(low_v, high_v), self.second.z_range(low_v, high_v)
        return np.maximum(first[0], second[0]), np.minimum(first[1], second[1])

    def settle(self, z):
        return np.minimum(self.first.settle(z), self.second.settle(z)) if self.method == "cpe" else \
            np.clip(finite_array("z", z), -Z_LIMIT, Z_LIMIT)


# Minimum-norm solve

# a playback vector's shift of a table within this share of the view's, or the noise floor of the table's class
SHARE = 0.10

@dataclasses.dataclass(frozen=True)
class Solution:
    z: np.ndarray
    shifts_v: np.ndarray
    predicted_ps: np.ndarray
    gap_ps: np.ndarray
    share: np.ndarray
    met: bool


class _Problem:
    """The surrogate seen from z, with the last evaluation kept because SLSQP asks for values and gradients apart."""

    def __init__(self, predict, targets, marginals, share, floor, below):
        if not callable(predict):
            raise FlowError(f"predict {predict!r} is not callable")
        self.predict = predict
        self.targets = targets
        self.marginals = marginals
        self.share = share
        self.below = below
        largest = float(np.max(np.abs(targets)))
        least = 1e-9 * largest if largest > 0 else 1e-9
        self.allowed = np.maximum(share * np.abs(targets), floor)
        self.scale = np.maximum(np.maximum(np.abs(targets), floor), least)
        self.width = self.allowed / self.scale
        # a one-sided target has no room above it and no limit below
        self.upper = np.where(below, 0.0, self.width)
        self.lower = np.where(below, OPEN_BELOW, self.width)
        self.soft = np.concatenate([~below, ~below]).astype(float)
        self.reach = False
        self.cache = {}

    def _call(self, shifts_mv):
        found = self.predict(shifts_mv)
        try:
            found = np.asarray(found, dtype=float)
        except (TypeError, ValueError):
            raise FlowError("predict gave values that are not numeric") from None
        expected = (len(shifts_mv), len(self.targets))
        if found.shape != expected:
            raise FlowError(f"predict gave shape {found.shape} for {len(shifts_mv)} rows, but there are "
                            f"{len(self.targets)} targets, so {expected} was expected")
        bad = np.argwhere(~np.isfinite(found))
        if len(bad):
            row, target = bad[0]
            raise FlowError(f"predict gave {found[row, target]} at target {target} for shifts "
                            f"{np.array2string(shifts_mv[row], precision=6)} mV")
        return found

    def evaluate(self, z):
        """Predicted shifts (targets,) in ps and their Jacobian (targets, devices) in ps per unit z."""
        key = (z.tobytes(), self.reach)
        if key not in self.cache:
            row = z[np.newaxis, :]
            centre = 1e3 * self.marginals.shifts(row)[0]
            found = self._call(np.vstack([centre, centre + STEP_MV * np.eye(len(centre))]))
            per_mv = (found[1:] - found[0]).T / STEP_MV
            self.cache = {key: (found[0], per_mv * 1e3 * self.marginals.slopes(row, self.reach)[0])}
        return self.cache[key]

    def relative(self, z):
        return (self.evaluate(z)[0] - self.targets) / self.scale

    def gradient(self, z):
        return self.evaluate(z)[1] / self.scale[:, np.newaxis]

    # least squares

    def residuals(self, z):
        relative = self.relative(z)
        return np.concatenate([np.where(self.below, np.maximum(relative, 0.0), relative), PULL * z])

    def residual_jacobian(self, z):
        gradient = self.gradient(z)
        above = ~self.below | (self.relative(z) > 0)
        return np.vstack([gradient * above[:, np.newaxis], PULL * np.eye(len(z))])

    # least norm

    def slack(self, z):
        relative = self.relative(z)
        return np.concatenate([self.upper * (1 - MARGIN) - BELOW_MARGIN * self.below - relative,
                               self.lower * (1 - MARGIN) + relative])

    def slack_jacobian(self, z):
        gradient = self.gradient(z)
        return np.vstack([-gradient, gradient])

    # least overshoot, on (z, overshoot)

    # A one-sided target keeps its limit here, so that the netlist's setup and hold stay at or below the
    # library's, which signoff needs long enough, and only the delays and slews share the overshoot.

    def overshoot_slack(self, point):
        return self.slack(point[:-1]) + point[-1] * self.soft

    def overshoot_jacobian(self, point):
        jacobian = self.slack_jacobian(point[:-1])
        return np.hstack([jacobian, self.soft[:, np.newaxis]])

    # outcome

    def solution(self, z):
        row = z[np.newaxis, :]
        predicted = self._call(1e3 * self.marginals.shifts(row))[0]
        gap = predicted - self.targets
        size = np.abs(self.targets)
        share = np.where(gap == 0, 0.0, np.inf)
        share[size > 0] = np.abs(gap[size > 0]) / size[size > 0]
        met = bool((np.where(self.below, gap, np.abs(gap)) <= np.where(self.below, ROUNDING_PS, self.allowed)).all())
        return Solution(z=z, shifts_v=self.marginals.shifts(row)[0], predicted_ps=predicted, gap_ps=gap,
                        share=share, met=met)

    def excess(self, solution):
        """The largest overshoot past a target's limit, relative to the target."""
        gap = solution.gap_ps
        return float(np.max(np.where(self.below, gap, np.abs(gap) - self.allowed) / self.scale))

    def best(self, solutions):
        """The solution of least norm that meets every target, else the one of least overshoot."""
        met = [solution for solution in solutions if solution.met]
        if met:
            return min(met, key=lambda solution: float(solution.z @ solution.z))
        return min(solutions, key=self.excess)


def solve(predict, targets_ps, marginals, share=0.10, floor_ps=0.0, below=None, box=None):
    """The z of least norm whose shifts put predict within share of every target, or within floor_ps (a figure
    or one per target) where that is larger, else the z of least overshoot. A target marked in below is one-sided:
    predict must be at or below it, by any amount. With box, (low, high) shifts in V per device, every shift stays
    inside it, where the surrogate was trained.

    predict takes shifts in mV of shape (rows, devices) and gives (rows, targets) shifts in ps. A least-squares
    stage on the relative residuals, held near z = 0 by a small pull, finds a point that meets the targets when
    they can be met. SLSQP then minimises |z|^2 under the two-sided limits from there. Of z = 0 and those points,
    the one of least norm that meets every target is kept. When none does, SLSQP minimises the largest relative
    overshoot from the best of them, and the point of least overshoot is kept. The solve is local, because the
    surrogate and the cpe quantile need not be convex in z.
    """
    if not isinstance(marginals, (Marginals, Between, Envelope)):
        raise FlowError(f"marginals {marginals!r} are not Marginals, Between or Envelope")
    targets = finite_array("targets_ps", targets_ps)
    if targets.ndim != 1 or not len(targets):
        raise FlowError(f"targets_ps has shape {targets.shape}, not (targets,) with at least one target")
    share = number("share", share, above=0)
    floor = np.broadcast_to(finite_array("floor_ps", floor_ps), targets.shape).copy()
    if (floor < 0).any():
        raise FlowError("floor_ps must not be negative")
    below = np.zeros(targets.shape, dtype=bool) if below is None else np.asarray(below, dtype=bool)
    if below.shape != targets.shape:
        raise FlowError(f"below has shape {below.shape}, not that of the targets {targets.shape}")
    problem = _Problem(predict, targets, marginals, share, floor, below)
    devices = marginals.devices
    if box is None:
        low, high = np.full(devices, -Z_LIMIT), np.full(devices, Z_LIMIT)
    else:
        low, high = marginals.z_range(*box)
    bounds = list(zip(low, high))
    solutions = [problem.solution(np.zeros(devices))]
    if marginals.method == "mean":
        return solutions[0]

    # Devices start at their atoms in this stage, so they see the slope above the atom.
    problem.reach = True
    fitted = optimize.least_squares(problem.residuals, np.zeros(devices), jac=problem.residual_jacobian,
                                    bounds=(low, high), method="trf", max_nfev=LEAST_SQUARES_EVALUATIONS)
    problem.reach = False
    start = marginals.settle(fitted.x)
    solutions.append(problem.solution(start))

    smallest = optimize.minimize(lambda z: float(z @ z), start, jac=lambda z: 2 * z, method="SLSQP", bounds=bounds,
                                 constraints=[{"type": "ineq", "fun": problem.slack, "jac": problem.slack_jacobian}],
                                 options={"maxiter": SLSQP_ITERATIONS, "ftol": 1e-12})
    if np.isfinite(smallest.x).all():
        solutions.append(problem.solution(marginals.settle(smallest.x)))

    best = problem.best(solutions)
    if best.met:
        return best

    # least overshoot, with a small pull toward z = 0 so the point is defined
    point = np.append(best.z, problem.excess(best))
    pull = PULL ** 2
    fewest = optimize.minimize(lambda point: point[-1] + pull * float(point[:-1] @ point[:-1]), point,
                               jac=lambda point: np.append(2 * pull * point[:-1], 1.0), method="SLSQP",
                               bounds=bounds + [(None, None)],
                               constraints=[{"type": "ineq", "fun": problem.overshoot_slack,
                                             "jac": problem.overshoot_jacobian}],
                               options={"maxiter": SLSQP_ITERATIONS, "ftol": 1e-12})
    if np.isfinite(fewest.x).all():
        solutions.append(problem.solution(marginals.settle(fewest.x[:-1])))
    return problem.best(solutions)


# Netlist

def _parameter_name(device):
    if isinstance(device, str) and device:
        return wrap.parameter(types.SimpleNamespace(name=device))
    if isinstance(getattr(device, "name", None), str) and device.name:
        return wrap.parameter(device)
    raise FlowError(f"device {device!r} is neither a device nor a device name")


def netlist_text(wrapped_text, cell_name, shifts_v, devices):
    """The wrapped netlist with the defaults of the cell's shift parameters set to shifts_v in V.

    devices are names or kit devices in the order of shifts_v. Only the cell's own .subckt line, with any '+'
    lines that continue it, is changed.
    """
    if not isinstance(wrapped_text, str):
        raise FlowError(f"wrapped netlist is a {type(wrapped_text).__name__}, not text")
    if not isinstance(cell_name, str) or not cell_name:
        raise FlowError(f"cell name {cell_name!r} is not a name")
    if not isinstance(devices, (list, tuple)) or not devices:
        raise FlowError(f"devices {devices!r} are not a list of at least one device")
    names = [_parameter_name(device) for device in devices]
    if len(set(names)) != len(names):
        raise FlowError(f"devices {[str(getattr(device, 'name', device)) for device in devices]} name a device twice")
    values = finite_array("shifts_v", shifts_v)
    if values.shape != (len(names),):
        raise FlowError(f"shifts_v has shape {values.shape}, but there are {len(names)} devices")

    lines = wrapped_text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines)
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
             and line.split()[1].lower() == cell_name.lower()]
    if not heads:
        raise FlowError(f"wrapped netlist has no .subckt {cell_name} line")
    if len(heads) > 1:
        raise FlowError(f"wrapped netlist defines .subckt {cell_name} {len(heads)} times")
    first = last = heads[0]
    while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
        last += 1

    # Each parameter must appear exactly once on the line or its continuations, and only its value is replaced.
    for name, value in zip(names, values):
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", re.I)
        found = [(index, match) for index in range(first, last + 1)
                 for match in pattern.finditer(lines[index])]
        if not found:
            raise FlowError(f".subckt {cell_name} has no parameter {name}")
        if len(found) > 1:
            raise FlowError(f".subckt {cell_name} has the parameter {name} {len(found)} times")
        index, match = found[0]
        line = lines[index]
        lines[index] = line[:match.start(1)] + f"{value:.9g}" + line[match.end(1):]

    newline = "\r\n" if wrapped_text.endswith("\r\n") else "\n"
    header = f"* Generated by python -m ilex playback: {cell_name} with one threshold-shift vector{newline}"
    return header + "".join(lines)


# The playback step

def targets_of(models, shift_ps, tables):
    """(targets in ps, [(table, entry)]) of the written tables at their modelled entries."""
    values, keys = [], []
    for table in tables:
        for entry in models[table].modelled:
            values.append(float(shift_ps[table][entry[0]][entry[1]]))
            keys.append((table, entry))
    return np.array(values), keys


def predictor(models, devices, tables):
    def predict(shifts_mv):
        return np.hstack([models[table].at_modelled(shifts_mv, devices) for table in tables])
    return predict


def against_limit(gap_ps, allowed, below):
    """Each gap against its allowed gap: |gap| for a two-sided target and the gap above it for a one-sided one."""
    gap = np.asarray(gap_ps, dtype=float)
    return np.where(below, gap, np.abs(gap)) / allowed


def choose(solutions, allowed, below=None):
    """(case, solution): a solution that meets every target before one that does not, then the least worst gap
    against its allowed gap, then the least norm; a tie keeps the first case in sorted order."""
    if not solutions:
        raise FlowError("no held value to play back")
    below = np.zeros(np.shape(allowed), dtype=bool) if below is None else below

    def rank(item):
        case, solution = item
        return (not solution.met, float(np.max(against_limit(solution.gap_ps, allowed, below))),
                float(np.linalg.norm(solution.z)), case)
    return min(solutions.items(), key=rank)


def gaps(solution, keys, allowed, below=None):
    """{table: (gap in ps, gap as a share of the target, entry)} at the entry whose gap is largest against its
    allowed gap. A one-sided table's gap keeps its sign, so a negative one lies below the library's value."""
    below = np.zeros(len(keys), dtype=bool) if below is None else below
    found = {}
    for (table, entry), gap, share, size, one_sided in zip(keys, solution.gap_ps, solution.share,
                                                           against_limit(solution.gap_ps, allowed, below), below):
        best = found.get(table)
        if best is None or size > best[3]:
            found[table] = (float(gap) if one_sided else float(abs(gap)), float(share), list(entry), float(size))
    return {table: figures[:3] for table, figures in found.items()}


def run(config, corner, cell_name):
    """A playback netlist for every view in build/playback/NAME/CELL.sp, and build/playback/CORNER/CELL.json and
    .txt with each view's held value, vector and gap per table."""
    setting = training.Setting(config, corner, cell_name)
    devices = setting.devices
    floors = check_floors(config["montecarlo"]["noise_floor_ps"])
    models, _ = fitting.load(setting.out / f"{cell_name}.json")
    views_path = Path(config["build"]) / "views" / corner / f"{cell_name}.json"
    if not views_path.is_file():
        raise FlowError(f"{views_path} not found; the views step comes first")
    found_views = json.loads(views_path.read_text())["views"]
    ageing = training.ageing_record(config, corner, cell_name)
    _, paths = benches.netlists(config, cell_name)
    wrapped = Path(paths["wrapped"]).read_text()

    # the training box, inside which the surrogate was trained and every draw lies
    box = tuple(np.array([ageing["training_box"][device][edge] * 1e-3 for device in devices])
                for edge in ("low_mv", "high_mv"))

    record, files = {}, {}
    for name, view in found_views.items():
        tables = list(view["shift_ps"])
        if view["library"] is None:
            record[name] = {"held": None, "met": None, "targets": 0, "gap": {},
                            "skipped": "every arc of the library is left out, so it has no library to play back"}
            continue
        if view["fresh"]:
            # the early library's delays and slews are the fresh ones, which only an unshifted netlist reproduces
            files[Path(config["build"]) / "playback" / name / f"{cell_name}.sp"] = netlist_text(
                wrapped, cell_name, np.zeros(len(devices)), devices)
            record[name] = {"held": None, "met": None, "targets": 0, "gap": {},
                            "shift_mv": {device: 0.0 for device in devices},
                            "skipped": f"no shift, because {', '.join(view['fresh'])} are the fresh tables"}
            continue
        targets, keys = targets_of(models, view["shift_ps"], tables)
        predict = predictor(models, devices, tables)
        floor = np.array([floors[surrogate.table_class(table)] for table, _ in keys])
        allowed = np.maximum(SHARE * np.abs(targets), floor)
        # setup and hold are each taken at their own quantile and held value, so the netlist's need only be at
        # or below the library's
        below = np.array([surrogate.table_class(table) == "constraint" for table, _ in keys])
        cases = ageing["configurations"][view["configuration"]]["cases"]
        solutions, vectors, marginals = {}, {}, {}
        for case, figures in cases.items():
            eta = np.array([figures["devices"][device]["eta_mv"] * 1e-3 for device in devices])
            n_t = np.array([figures["devices"][device]["n_t"] for device in devices])
            marginals[case] = Marginals(view["method"], eta, n_t)
            solutions[case] = solve(predict, targets, marginals[case], SHARE, floor, below, box)
            vectors[case] = eta * n_t
        if view["method"] != "mean" and len(cases) == 2:
            first, second = sorted(cases)
            solutions[f"larger of {first} and {second}"] = solve(
                predict, targets, Envelope(marginals[first], marginals[second]), SHARE, floor, below, box)
        if view["method"] == "mean" and len(cases) == 2:
            first, second = sorted(cases)
            solutions[f"between {first} and {second}"] = solve(
                predict, targets, Between(vectors[first], vectors[second]), SHARE, floor, below, box)
        case, solution = choose(solutions, allowed, below)
        files[Path(config["build"]) / "playback" / name / f"{cell_name}.sp"] = netlist_text(
            wrapped, cell_name, solution.shifts_v, devices)
        record[name] = {"held": case, "met": bool(solution.met), "z_norm": float(np.linalg.norm(solution.z)),
                        "shift_mv": {device: float(value) * 1e3 for device, value in zip(devices, solution.shifts_v)},
                        "targets": len(targets),
                        "gap": {table: {"worst_ps": gap, "worst_share": share, "entry": entry,
                                        "one_sided": surrogate.table_class(table) == "constraint"}
                                for table, (gap, share, entry) in gaps(solution, keys, allowed, below).items()}}
    out = Path(config["build"]) / "playback" / corner
    result = {"generated_by": f"python -m ilex playback --config {config['path']}", "cell": cell_name,
              "corner": corner, "share": SHARE, "noise_floor_ps": floors, "views": record}
    files[out / f"{cell_name}.json"] = json.dumps(result, indent=1) + "\n"
    files[out / f"{cell_name}.txt"] = (f"# Generated by python -m ilex playback --config {config['path']} from "
                                       f"{cell_name}.json.\n{summary(result)}\n")
    outputs.publish(files)
    return out / f"{cell_name}.json"


def summary(result):
    floors = result["noise_floor_ps"]
    lines = [f"Playback vectors {result['cell']} {result['corner']}: the surrogate's shift of each written delay and "
             f"slew table at its modelled entries within {result['share']:.0%} of the library's or the noise floor "
             f"({floors['delay']} ps), and of each setup and hold at or below the library's"]
    for name, view in result["views"].items():
        if view["held"] is None:
            lines.append(f"  {name}: {view['skipped']}")
            continue
        state = "every target met" if view["met"] else "NOT every target met"
        lines.append(f"  {name}: {view['held']}, |z| {view['z_norm']:.3f}, {view['targets']} targets, {state}")
        for table, gap in view["gap"].items():
            if gap["one_sided"]:
                lines.append(f"    {table:16s} largest gap {gap['worst_ps']:+.3f} ps against the library's at "
                             f"({gap['entry'][0]}, {gap['entry'][1]}), at most 0 allowed")
            else:
                lines.append(f"    {table:16s} worst gap {gap['worst_ps']:.3f} ps, {gap['worst_share']:.1%} of the "
                             f"library's shift at ({gap['entry'][0]}, {gap['entry'][1]})")
    return "\n".join(lines)
