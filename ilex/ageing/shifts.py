"""Threshold-shift draws of every device by the mean, normal and compound Poisson (cpe) methods, and the box of
shifts that the timing model is trained on."""

import math

import numpy as np
from scipy import optimize, special

from .. import FlowError
from ..inputs import finite_array, is_number, nonnegative, positive, whole

METHODS = ("mean", "normal", "cpe")

# values drawn per batch, about 8 MB of doubles for each temporary
BATCH_VALUES = 10**6

# The Poisson sum of the distribution function stops where the remaining weight is below REMAINDER, so cpe_cdf
# and cpe_survival are within about that of the exact value. A tail below TAIL_SMALLEST is refused because the
# error could then exceed a thousandth of it.
REMAINDER = 1e-15
TAIL_SMALLEST = 1e-12
TINY = float(np.finfo(float).tiny)


def check_devices(eta, n_t):
    """(eta, n_t) as float arrays of one device each, or FlowError naming the first bad value."""
    eta = finite_array("eta", eta)
    n_t = finite_array("n_t", n_t)
    for name, values in (("eta", eta), ("n_t", n_t)):
        if values.ndim != 1 or not len(values):
            raise FlowError(f"{name} has shape {values.shape}, not (devices,) with at least one device")
    if eta.shape != n_t.shape:
        raise FlowError(f"eta has {len(eta)} devices but n_t has {len(n_t)}")

    bad = np.flatnonzero(~(eta > 0))
    if len(bad):
        raise FlowError(f"eta[{bad[0]}] is {float(eta[bad[0]])!r} V, but a mean impact must be positive")
    bad = np.flatnonzero(n_t < 0)
    if len(bad):
        raise FlowError(f"n_t[{bad[0]}] is {float(n_t[bad[0]])!r}, but a mean number of defects cannot be negative")
    return eta, n_t


def draws(method, eta, n_t, count, seed, batch=None):
    """(count, devices) threshold shifts in V of devices with mean impacts eta and mean charged defects n_t.

    mean gives eta N_T in its one row. normal draws from the Normal distribution with the moments of the BTI
    variability thesis, Equation 3.19 (mean eta N_T, variance 2 eta^2 N_T), and keeps negative shifts. cpe draws
    N ~ Poisson(N_T) defects and sums N exponential impacts of mean eta as one Gamma(N, eta) draw, 0 for N = 0
    (Equations 3.12 to 3.14).

    Rows are drawn `batch` at a time, by default BATCH_VALUES values per batch. The result does not depend on
    the batch size. cpe takes its defect counts and its impacts from two child generators spawned from
    default_rng(seed), and every generator is read in row order, so a batch boundary never changes which
    numbers a draw gets.
    """
    if not isinstance(method, str) or method not in METHODS:
        raise FlowError(f"method {method!r} is not one of {', '.join(METHODS)}")
    eta, n_t = check_devices(eta, n_t)
    count = whole("count", count, 1)
    seed = whole("seed", seed, 0)
    devices = len(eta)

    if method == "mean":
        if count != 1:
            raise FlowError(f"count {count} for the mean method, which has one draw")
        return (eta * n_t)[np.newaxis, :]

    rows = max(1, BATCH_VALUES // devices) if batch is None else whole("batch", batch, 1)
    result = np.empty((count, devices))
    generator = np.random.default_rng(seed)

    if method == "normal":
        mean, spread = eta * n_t, eta * np.sqrt(2 * n_t)
        for start in range(0, count, rows):
            stop = min(count, start + rows)
            result[start:stop] = generator.normal(mean, spread, (stop - start, devices))
        return result

    counts, impacts = generator.spawn(2)
    for start in range(0, count, rows):
        stop = min(count, start + rows)
        defects = counts.poisson(n_t, (stop - start, devices))
        charged = defects > 0
        block = np.zeros(defects.shape)
        block[charged] = impacts.standard_gamma(defects[charged]) * np.broadcast_to(eta, defects.shape)[charged]
        result[start:stop] = block
    return result


# Exact cpe distribution

def _device(eta, n_t):
    return positive("eta", eta), nonnegative("n_t", n_t)


def _weights(n_t):
    """Poisson weights of n = 1 to the last n whose remaining weight is still at least REMAINDER."""
    candidates = np.arange(0, math.ceil(n_t + 40 * math.sqrt(n_t) + 60))
    last = int(np.argmax(special.pdtrc(candidates, n_t) < REMAINDER))
    if last == 0:
        return np.zeros(0, dtype=int), np.zeros(0)
    defects = np.arange(1, last + 1)
    with np.errstate(under="ignore"):
        weights = np.exp(special.xlogy(defects, n_t) - n_t - special.gammaln(defects + 1))

    # Scale the weights to their exact total, because the exponents above are differences of large logs and lose
    # digits when N_T is large. Then cdf + survival is 1 within the remainder and a few ulps.
    total = -math.expm1(-n_t) - special.pdtrc(last, n_t)
    return defects, weights * (total / math.fsum(weights))


def _positions(x):
    x = finite_array("x", x)
    return x, x >= 0


def cpe_cdf(x, eta, n_t):
    """Distribution function of the cpe shift of one device at x V (the BTI variability thesis, Equation 3.17).

    The atom exp(-N_T) at zero is added to the Poisson-weighted regularised lower incomplete gamma functions
    P(n, x/eta) of n >= 1, so the value at x = 0 is exp(-N_T) and below 0 it is 0.
    """
    eta, n_t = _device(eta, n_t)
    x, above = _positions(x)
    scaled = np.where(above, x, 0.0) / eta
    total = np.full(x.shape, math.exp(-n_t))
    with np.errstate(under="ignore"):
        for defects, weight in zip(*_weights(n_t)):
            total += weight * special.gammainc(defects, scaled)
    return np.where(above, total, 0.0)[()]


def cpe_survival(x, eta, n_t):
    """1 - cpe_cdf(x, eta, n_t), summed from the upper incomplete gamma functions to keep a small tail exact."""
    eta, n_t = _device(eta, n_t)
    x, above = _positions(x)
    scaled = np.where(above, x, 0.0) / eta
    total = np.zeros(x.shape)
    with np.errstate(under="ignore"):
        for defects, weight in zip(*_weights(n_t)):
            total += weight * special.gammaincc(defects, scaled)
    return np.where(above, total, 1.0)[()]


def cpe_tail_point(p, eta, n_t):
    """The shift x in V above which the cpe shift of one device lies with probability p.

    Above zero the survival function falls from 1 - exp(-N_T) to 0, so p must lie below 1 - exp(-N_T), and at
    least TAIL_SMALLEST. We search on the log of the survival function because the tail is close to exponential.
    """
    eta, n_t = _device(eta, n_t)
    largest = -math.expm1(-n_t)
    if not is_number(p) or not TAIL_SMALLEST <= p < largest:
        raise FlowError(f"tail probability {p!r} is outside [{TAIL_SMALLEST:g}, 1 - exp(-N_T)) "
                        f"= [{TAIL_SMALLEST:g}, {largest!r}) for N_T {n_t!r}")
    target = math.log(p)

    # The survival function underflows to 0 far out, so its log is floored at that of the smallest double.
    def excess(x):
        return math.log(max(float(cpe_survival(x, eta, n_t)), TINY)) - target

    if excess(0.0) <= 0:
        return 0.0
    high = eta * max(1.0, n_t)
    while excess(high) > 0:
        high *= 1.5
    return optimize.brentq(excess, 0.0, high, xtol=eta * 1e-14, rtol=4 * np.finfo(float).eps)


# Training box

def _draw_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FlowError(f"{name} is not numeric") from None
    if array.ndim != 2 or not array.size:
        raise FlowError(f"{name} has shape {array.shape}, not (draws, devices)")
    bad = np.argwhere(~np.isfinite(array))
    if len(bad):
        row, device = bad[0]
        raise FlowError(f"{name} row {row} device {device} is {array[row, device]}")
    return array


def _draw_sets(draw_sets):
    if not isinstance(draw_sets, (list, tuple)):
        raise FlowError(f"draw sets are a {type(draw_sets).__name__}, not a list of draw arrays")
    if not draw_sets:
        raise FlowError("draw sets are empty")
    arrays = [_draw_array(f"draw set {index}", values) for index, values in enumerate(draw_sets)]
    for index, array in enumerate(arrays):
        if array.shape[1] != arrays[0].shape[1]:
            raise FlowError(f"draw set {index} has {array.shape[1]} devices but draw set 0 has {arrays[0].shape[1]}")
    return arrays


def box(draw_sets, widen=0.10):
    """(low, high) in V of every device over all draw sets, each side moved out by `widen` of the device's range.

    A device with the same value in every draw keeps the box [value, value].
    """
    arrays = _draw_sets(draw_sets)
    nonnegative("widen", widen)
    smallest = np.min([array.min(axis=0) for array in arrays], axis=0)
    largest = np.max([array.max(axis=0) for array in arrays], axis=0)
    span = largest - smallest
    return smallest - widen * span, largest + widen * span


def _limits(low, high, devices):
    low = finite_array("low", low)
    high = finite_array("high", high)
    for name, values in (("low", low), ("high", high)):
        if values.shape != (devices,):
            raise FlowError(f"{name} has shape {values.shape}, but the draws have {devices} devices")
    bad = np.flatnonzero(low > high)
    if len(bad):
        raise FlowError(f"device {bad[0]}: low {float(low[bad[0]])!r} is above high {float(high[bad[0]])!r}")
    return low, high


def _escapes(low, high, array):
    return (array < low) | (array > high)


def outside(low, high, draw_array):
    """Number of draws (rows) with any device outside [low, high]."""
    array = _draw_array("draws", draw_array)
    low, high = _limits(low, high, array.shape[1])
    return int(np.count_nonzero(np.any(_escapes(low, high, array), axis=1)))


def check_inside(low, high, draw_sets):
    """FlowError naming the first draw set, row and device that lies outside the box."""
    arrays = _draw_sets(draw_sets)
    low, high = _limits(low, high, arrays[0].shape[1])
    for index, array in enumerate(arrays):
        escapes = np.argwhere(_escapes(low, high, array))
        if len(escapes):
            row, device = escapes[0]
            raise FlowError(f"draw set {index} row {row} device {device}: {float(array[row, device])!r} V is "
                            f"outside the training box [{float(low[device])!r}, {float(high[device])!r}]")
