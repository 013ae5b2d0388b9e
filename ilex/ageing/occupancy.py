"""Occupancy of oxide defects after a workload of switching and constant gate bias, and the mean charge it leaves.

Every phase is an affine map of the occupancy, so a workload and its repeats reduce to one map. Decays are carried
as exponents and rates come from the logs of the time constants, so very short or long ones keep full precision.
"""

import dataclasses
import math

import numpy as np

from .. import FlowError
from ..inputs import finite_array, nonnegative, number, positive, whole
from .kinetics import LOG_LARGEST, coefficient_rows, log_time_constants

# Below this exponent an expm1 ratio is replaced by its first-order limit. The limit's relative error is about
# the exponent, so the switch is exact in double precision, and it avoids dividing subnormal numbers.
SMALL = 1e-20


def _field(phase, name, least=None, above=None, most=None):
    number(f"{type(phase).__name__} {name}", getattr(phase, name), least, above, most)


@dataclasses.dataclass(frozen=True)
class Switching:
    """A gate at `high` V for the share `duty` of every period of `frequency` Hz and at `low` V for the rest."""

    seconds: float
    kelvin: float
    duty: float
    frequency: float
    high: float
    low: float

    def __post_init__(self):
        _field(self, "seconds", least=0)
        _field(self, "kelvin", above=0)
        _field(self, "duty", least=0, most=1)
        _field(self, "frequency", above=0)
        _field(self, "high", least=0)
        _field(self, "low", least=0)


@dataclasses.dataclass(frozen=True)
class Constant:
    """A gate held at `level` V."""

    seconds: float
    kelvin: float
    level: float

    def __post_init__(self):
        _field(self, "seconds", least=0)
        _field(self, "kelvin", above=0)
        _field(self, "level", least=0)


def _logistic(values):
    """1 / (1 + exp(-values)) without overflow at either end."""
    values = np.asarray(values, dtype=float)
    result = np.empty_like(values)
    rising = values >= 0
    with np.errstate(under="ignore"):
        result[rising] = 1 / (1 + np.exp(-values[rising]))
        falling = np.exp(values[~rising])
        result[~rising] = falling / (1 + falling)
    return result


def steady(log_tau_e, log_tau_c):
    """Steady occupancy tau_e / (tau_e + tau_c) from the logs (the BTI variability thesis, Equation 5.34)."""
    log_tau_e = finite_array("log_tau_e", log_tau_e)
    log_tau_c = finite_array("log_tau_c", log_tau_c)
    if log_tau_e.shape != log_tau_c.shape:
        raise FlowError(f"log_tau_e has shape {log_tau_e.shape} but log_tau_c has {log_tau_c.shape}")
    return _logistic(log_tau_e - log_tau_c)


def _level(rows, volts, kelvin, tinv):
    """(steady occupancy, relaxation rate 1/tau_c + 1/tau_e in 1/s) at one bias."""
    log_emission, log_capture = log_time_constants(rows, volts, kelvin, tinv)
    with np.errstate(under="ignore"):
        log_rate = np.logaddexp(-log_emission, -log_capture)
    bad = np.flatnonzero(log_rate > LOG_LARGEST)
    if len(bad):
        raise FlowError(f"defect {bad[0]}: the relaxation rate exp({log_rate[bad[0]]:.6g}) /s at {volts:g} V "
                        "is outside the range of a double")
    with np.errstate(under="ignore"):
        rate = np.exp(log_rate)
    return _logistic(log_emission - log_capture), rate, log_rate


def _slow_shares(duty, high_log_rate, low_log_rate):
    """Limits of the high and low shares of the switching target as the per-period exponent goes to 0."""
    if duty == 0:
        return np.zeros_like(high_log_rate), np.ones_like(high_log_rate)
    if duty == 1:
        return np.ones_like(high_log_rate), np.zeros_like(high_log_rate)
    odds = math.log(duty) - math.log1p(-duty) + high_log_rate - low_log_rate
    return _logistic(odds), _logistic(-odds)


def _terms(rows, phase, tinv):
    """(exponent, target) of one phase, with decay = exp(-exponent)."""
    if isinstance(phase, Constant):
        target, rate, _ = _level(rows, phase.level, phase.kelvin, tinv)
        with np.errstate(over="ignore", under="ignore"):
            return phase.seconds * rate, target
    if not isinstance(phase, Switching):
        raise FlowError(f"phase {phase!r} is neither Switching nor Constant")

    high_target, high_rate, high_log_rate = _level(rows, phase.high, phase.kelvin, tinv)
    low_target, low_rate, low_log_rate = _level(rows, phase.low, phase.kelvin, tinv)
    duty, frequency = phase.duty, phase.frequency

    # Exponents can overflow to inf and exponentials underflow to 0, both being the exact limits here.
    with np.errstate(over="ignore", under="ignore"):
        high_part = duty * high_rate / frequency
        low_part = (1 - duty) * low_rate / frequency
        period = high_part + low_part
        exponent = phase.seconds * (duty * high_rate + (1 - duty) * low_rate)

        high_share = np.empty_like(period)
        low_share = np.empty_like(period)
        moving = period >= SMALL
        contraction = np.expm1(-period[moving])
        high_share[moving] = np.expm1(-high_part[moving]) / contraction
        low_share[moving] = np.exp(-high_part[moving]) * np.expm1(-low_part[moving]) / contraction
        high_share[~moving], low_share[~moving] = _slow_shares(duty, high_log_rate[~moving], low_log_rate[~moving])
        return exponent, low_target * low_share + high_target * high_share


def phase_map(coefficients, phase, tinv):
    """(decay, target) of one phase for every defect, so that the occupancy after it is target + (p0 - target) decay.

    A Constant phase relaxes exactly towards the steady occupancy at its level, with tau* = (1/tau_c + 1/tau_e)^-1.

    A Switching phase follows the BTI variability thesis, Equations 5.35 to 5.37, with the chaining term of
    Equation 5.38. With PH, PL the steady occupancies at high and low, tau_c* and tau_e* the relaxation time
    constants at high and low, k = duty/tau_c* + (1 - duty)/tau_e* and period 1/f, it gives decay = exp(-t k) and

        target = PL + (PH - PL) R,    R = (1 - exp(-duty/(f tau_c*))) / (1 - exp(-k/f)).

    Take every period as its low part followed by its high part. Then the target is exactly the periodic steady
    state of the two-state Markov process at the end of a high part, and exp(-k/f) is exactly the contraction of
    one period, so the map is the exact occupancy after a whole number of periods. Between such instants it is
    the smooth envelope of the thesis.

    Both shares R and 1 - R are formed from expm1 calls, so duty 0 gives exactly PL and duty 1 exactly PH. When
    k/f is below SMALL, which includes rates that underflow to 0, R takes its limit
    duty/tau_c* / (duty/tau_c* + (1 - duty)/tau_e*), evaluated from the logs of the rates.
    """
    rows = coefficient_rows(coefficients)
    exponent, target = _terms(rows, phase, positive("tinv", tinv))
    with np.errstate(under="ignore"):
        return np.exp(-exponent), target


def _compose(terms):
    """(log A, B) of the map P -> A P + B that applies the (exponent, target) terms in order."""
    log_scale, offset = 0.0, 0.0
    with np.errstate(under="ignore"):
        for exponent, target in terms:
            offset = offset * np.exp(-exponent) - np.expm1(-exponent) * target
            log_scale = log_scale - exponent
    return log_scale, offset


def _repeat(log_scale, offset, repeats, start):
    """Occupancy after applying P -> A P + B `repeats` times from start, in closed form."""
    log_scale = np.broadcast_to(log_scale, np.shape(offset))
    with np.errstate(over="ignore", under="ignore"):
        power = np.exp(repeats * log_scale)
        ratio = np.full(np.shape(offset), float(repeats))
        moving = np.abs(log_scale) * repeats >= SMALL
        ratio[moving] = np.expm1(repeats * log_scale[moving]) / np.expm1(log_scale[moving])
        return power * start + offset * ratio


def _start(p0, defects):
    start = finite_array("p0", p0)
    if start.ndim > 1 or start.ndim == 1 and start.shape != (defects,):
        raise FlowError(f"p0 has shape {start.shape}, but there are {defects} defects")
    bad = np.flatnonzero((start < 0) | (start > 1))
    if len(bad):
        raise FlowError(f"p0 {np.atleast_1d(start)[bad[0]]!r} is not an occupancy between 0 and 1")
    return np.broadcast_to(start, (defects,))


def _checked(name, values):
    bad = np.flatnonzero(~np.isfinite(values))
    if len(bad):
        raise FlowError(f"defect {bad[0]}: the {name} is {values[bad[0]]}")
    return values


def _workload(phases):
    if not isinstance(phases, (list, tuple)) or not phases:
        raise FlowError(f"phases {phases!r} is not a non-empty list of phases")
    for phase in phases:
        if not isinstance(phase, (Switching, Constant)):
            raise FlowError(f"phase {phase!r} is neither Switching nor Constant")
    return tuple(phases)


def chain(coefficients, phases, repeats, tinv, p0):
    """Occupancy of every defect after `repeats` runs of the phases from p0 (the BTI variability thesis,
    Equation 5.38 chained)."""
    rows = coefficient_rows(coefficients)
    tinv = positive("tinv", tinv)
    phases = _workload(phases)
    repeats = whole("repeats", repeats, 1)
    start = _start(p0, len(rows))

    log_scale, offset = _compose(_terms(rows, phase, tinv) for phase in phases)
    return _checked("occupancy after the workload", _repeat(log_scale, offset, repeats, start))


def reference(coefficients, kelvin, tinv):
    """Steady occupancy at zero gate bias, the state before ageing (the BTI variability thesis, Equation 5.34)."""
    log_emission, log_capture = log_time_constants(coefficients, 0.0, kelvin, tinv)
    return _logistic(log_emission - log_capture)


def mean_charged(coefficients, phases, repeats, tinv):
    """Population mean of the occupancy gained over the workload, from the zero-bias state at the first phase's
    temperature."""
    phases = _workload(phases)
    start = reference(coefficients, phases[0].kelvin, tinv)
    after = chain(coefficients, phases, repeats, tinv, start)
    with np.errstate(under="ignore"):
        value = float(np.mean(after - start))
    if math.isnan(value):
        raise FlowError("the mean charged occupancy is NaN")
    return value


def device_mean(density, eta_area, width, length, charged):
    """(N_T, eta in V) of one device: the mean number of charged defects and the mean impact of one."""
    for name, value in (("width", width), ("length", length), ("eta_area", eta_area)):
        positive(name, value)
    nonnegative("density", density)
    charged = finite_array("charged", charged)
    if np.any(np.abs(charged) > 1):
        raise FlowError(f"charged {charged!r} is a change of occupancy outside -1 to 1")

    area = width * length
    return density * area * charged, eta_area / area / 1000


def markov_reference(coefficients, times, volts, kelvin, tinv, periods, p0):
    """Occupancy of every defect at the end of `periods` periods of a sampled gate bias, by direct integration.

    times run from 0 to the period, and volts is the bias at each sample. Between two samples the bias is held at
    the mean of the two, and the two-state Markov equation dP/dt = (1 - P)/tau_c - P/tau_e is solved exactly over
    each interval. This path never sees a duty factor, so it serves as a reference for phase_map.
    """
    rows = coefficient_rows(coefficients)
    times = finite_array("times", times)
    volts = finite_array("volts", volts)
    if times.ndim != 1 or volts.shape != times.shape:
        raise FlowError(f"times have shape {times.shape} but volts {volts.shape}; both must be one equal row")
    if len(times) < 2:
        raise FlowError(f"the waveform needs at least 2 samples, not {len(times)}")
    if times[0] != 0:
        raise FlowError(f"times[0] is {times[0]!r}, but the period starts at 0")
    steps = np.diff(times)
    bad = np.flatnonzero(~(steps > 0))
    if len(bad):
        raise FlowError(f"times[{bad[0] + 1}] {times[bad[0] + 1]!r} does not follow times[{bad[0]}] {times[bad[0]]!r}")
    negative = np.flatnonzero(volts < 0)
    if len(negative):
        raise FlowError(f"volts[{negative[0]}] is {volts[negative[0]]!r}, but the bias is a magnitude")
    kelvin = positive("kelvin", kelvin)
    tinv = positive("tinv", tinv)
    periods = whole("periods", periods, 1)
    start = _start(p0, len(rows))

    def interval(step, bias):
        target, rate, _ = _level(rows, bias, kelvin, tinv)
        with np.errstate(over="ignore", under="ignore"):
            return step * rate, target

    biases = (volts[:-1] + volts[1:]) / 2
    log_scale, offset = _compose(interval(step, bias) for step, bias in zip(steps, biases))
    return _checked("occupancy after the waveform", _repeat(log_scale, offset, periods, start))
