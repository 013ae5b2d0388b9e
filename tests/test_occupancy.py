import math

import numpy as np
import pytest

from ilex import FlowError
from ilex.ageing import kinetics
from ilex.ageing.kinetics import log_time_constants, population, time_constants
from ilex.ageing.occupancy import (SMALL, Constant, Switching, chain, device_mean, markov_reference, mean_charged,
                                   phase_map, reference, steady)

TINV = 1.0
KELVIN = 300.0
FREQUENCY = 1e3
HIGH = 0.7
PERIODS = 40

# time constants of 1e-5 to 1e-1 s around a period of 1 ms, so that every part of a period matters
MEAN = [-6.0, 2.0, 0.0, 0.0, -6.0, -4.0, 0.0, 0.0]
CHOLESKY = np.diag([1.0, 0.5, 20.0, 5.0, 1.0, 0.5, 20.0, 5.0])


@pytest.fixture(autouse=True)
def strict_numerics():
    with np.errstate(all="raise"):
        yield


def row(ae=0.0, be=0.0, ce=0.0, de=0.0, ac=0.0, bc=0.0, cc=0.0, dc=0.0):
    return [ae, be, ce, de, ac, bc, cc, dc]


def defects(*rows):
    return np.array(rows, dtype=float)


def spread(size=200, seed=3):
    return population(MEAN, CHOLESKY, size, seed)


def apply(mapping, start):
    decay, target = mapping
    with np.errstate(under="ignore"):
        return target + (start - target) * decay


def square(duty, frequency=FREQUENCY, high=HIGH, low=0.0):
    """One period as its low part and then its high part, with an edge one ulp long."""
    edge = (1 - duty) / frequency
    return [0.0, edge, np.nextafter(edge, 1.0), 1 / frequency], [low, low, high, high]


# Time constants and population

def test_time_constants_by_hand():
    coefficients = defects(row(1, 2, 300, -60, -2, -3, 600, 30), row())
    emission, capture = time_constants(coefficients, 0.6, 300.0, 1.2)
    assert emission == pytest.approx([18.17414536944306, 1.0], rel=1e-14)
    assert capture == pytest.approx([0.23457028809379765, 1.0], rel=1e-14)

    log_emission, log_capture = log_time_constants(coefficients, [0.6, 0.0], 300.0, 1.2)
    assert log_emission == pytest.approx([2.9, 0.0], rel=1e-14)
    assert log_capture == pytest.approx([-1.45, 0.0], rel=1e-14)


@pytest.mark.parametrize("ae, passes", [(709.0, True), (710.0, False), (-708.0, True), (-709.0, False)])
def test_time_constant_range(ae, passes):
    coefficients = defects(row(ae=ae))
    assert log_time_constants(coefficients, 0.0, KELVIN, TINV)[0][0] == ae
    if passes:
        assert time_constants(coefficients, 0.0, KELVIN, TINV)[0][0] == pytest.approx(math.exp(ae), rel=1e-13)
    else:
        with pytest.raises(FlowError, match="defect 0: the emission time constant"):
            time_constants(coefficients, 0.0, KELVIN, TINV)


@pytest.mark.parametrize("volts, kelvin, tinv, message", [
    (-1e-12, KELVIN, TINV, "volts -1e-12 is negative"), ([0.0, 0.1, 0.2], KELVIN, TINV, "volts have shape"),
    (0.0, 0.0, TINV, "kelvin"), (0.0, KELVIN, 0.0, "tinv"), (0.0, None, TINV, "kelvin"),
    ("high", KELVIN, TINV, "volts"),
])
def test_time_constants_reject_inputs(volts, kelvin, tinv, message):
    assert len(time_constants(defects(row(), row()), 0.0, KELVIN, TINV)[0]) == 2
    with pytest.raises(FlowError, match=message):
        time_constants(defects(row(), row()), volts, kelvin, tinv)


def test_log_time_constant_overflow():
    with pytest.raises(FlowError, match="defect 1: the log emission time constant is inf"):
        log_time_constants(defects(row(), row(ae=1e308, ce=1e308)), 0.0, 0.5, TINV)


def test_population_shape_and_seed():
    first = population(MEAN, CHOLESKY, 5, 11)
    assert first.shape == (5, len(kinetics.COEFFICIENTS))
    assert np.array_equal(first, population(MEAN, CHOLESKY, 5, 11))
    assert not np.array_equal(first, population(MEAN, CHOLESKY, 5, 12))


def test_population_statistics():
    # A mean lies within 5 standard errors sqrt(S_ii / N) of M and a covariance within 5 sqrt((S_ii S_jj +
    # S_ij^2) / N) of S = L L^T, bounds that a correct sampler misses with odds below 1e-5 per entry.
    size = 100_000
    raw = np.random.default_rng(5).normal(size=(8, 8))
    factor = np.linalg.cholesky(raw @ raw.T + 8 * np.eye(8))
    covariance = factor @ factor.T
    draws = population(MEAN, factor, size, 7)

    assert np.all(np.abs(draws.mean(axis=0) - MEAN) < 5 * np.sqrt(np.diag(covariance) / size))
    variances = np.diag(covariance)
    bound = 5 * np.sqrt((np.outer(variances, variances) + covariance ** 2) / size)
    assert np.all(np.abs(np.cov(draws, rowvar=False) - covariance) < bound)


@pytest.mark.parametrize("change, message", [
    ((1, 2, 1e-12), r"cholesky\[1, 2\] is 1e-12 above the diagonal"),
    ((3, 3, 0.0), r"cholesky\[3, 3\] is 0, but the diagonal must be positive"),
    ((0, 0, -1.0), r"cholesky\[0, 0\] is -1"),
    ((4, 1, math.nan), r"cholesky\[4, 1\] is nan"),
])
def test_population_rejects_bad_factor(change, message):
    factor = CHOLESKY.copy()
    row_index, column, value = change
    factor[row_index, column] = value
    with pytest.raises(FlowError, match=message):
        population(MEAN, factor, 5, 1)


@pytest.mark.parametrize("mean, factor, size, seed, message", [
    (MEAN[:7], CHOLESKY, 5, 1, "mean has shape"),
    (MEAN, CHOLESKY[:7], 5, 1, "cholesky has shape"),
    (MEAN, None, 5, 1, "cholesky"),
    (MEAN, CHOLESKY, 0, 1, "population size 0"),
    (MEAN, CHOLESKY, 2.5, 1, "population size 2.5"),
    (MEAN, CHOLESKY, 5, None, "population seed None"),
    (MEAN, CHOLESKY, 5, -1, "population seed -1"),
])
def test_population_rejects_bad_inputs(mean, factor, size, seed, message):
    with pytest.raises(FlowError, match=message):
        population(mean, factor, size, seed)


# Steady state and a constant bias

def test_steady_both_orders():
    assert steady([math.log(3.0)], [0.0]) == pytest.approx([0.75], rel=1e-15)
    assert steady([0.0], [math.log(3.0)]) == pytest.approx([0.25], rel=1e-15)
    assert steady([80.0], [-80.0])[0] == 1.0
    assert steady([-80.0], [80.0])[0] == pytest.approx(math.exp(-160) / (1 + math.exp(-160)), rel=1e-14)


def test_steady_rejects_unequal_shapes():
    with pytest.raises(FlowError, match="shape"):
        steady([0.0, 1.0], [0.0])


@pytest.mark.parametrize("ae, passes", [(-709.0, True), (-710.0, False)])
def test_relaxation_rate_range(ae, passes):
    # log(1/tau_e + 1/tau_c) is about -ae, and a rate above exp(709.78) /s overflows
    phase = Constant(1.0, KELVIN, 0.0)
    if passes:
        assert phase_map(defects(row(ae=ae)), phase, TINV)[0][0] == 0.0
    else:
        with pytest.raises(FlowError, match="defect 0: the relaxation rate"):
            phase_map(defects(row(ae=ae)), phase, TINV)


def test_constant_relaxation():
    # tau_e 3 s and tau_c 1 s, so P_inf = 0.75 and tau* = 0.75 s
    coefficients = defects(row(ae=math.log(3.0)))
    assert apply(phase_map(coefficients, Constant(1e6, KELVIN, 0.0), TINV), 0.1) == pytest.approx([0.75], rel=1e-15)
    assert apply(phase_map(coefficients, Constant(0.0, KELVIN, 0.0), TINV), 0.1) == pytest.approx([0.1], rel=1e-15)
    intermediate = apply(phase_map(coefficients, Constant(0.75, KELVIN, 0.0), TINV), 0.0)
    assert intermediate == pytest.approx([0.47409041912141825], rel=1e-14)


def test_constant_matches_markov_reference():
    coefficients = spread()
    start = reference(coefficients, KELVIN, TINV)
    expected = apply(phase_map(coefficients, Constant(5e-3, KELVIN, HIGH), TINV), start)
    found = markov_reference(coefficients, [0.0, 0.4e-3, 1e-3], [HIGH] * 3, KELVIN, TINV, 5, start)
    assert found == pytest.approx(expected, rel=1e-12)


def test_reference_is_zero_bias_steady_state():
    coefficients = defects(row(ae=math.log(3.0), be=5.0), row(ce=300.0, cc=-300.0))
    assert reference(coefficients, 300.0, TINV) == pytest.approx([0.75, 1 / (1 + math.exp(-2))], rel=1e-14)
    assert reference(coefficients, 150.0, TINV)[1] == pytest.approx(1 / (1 + math.exp(-4)), rel=1e-14)


# Switching bias

@pytest.mark.parametrize("duty", [0.0, 1.0])
def test_switching_duty_limits(duty):
    coefficients = spread(20)
    phase = Switching(0.02, KELVIN, duty, FREQUENCY, HIGH, 0.0)
    decay, target = phase_map(coefficients, phase, TINV)
    level = HIGH if duty == 1 else 0.0
    settled, constant_target = phase_map(coefficients, Constant(0.02, KELVIN, level), TINV)
    assert np.array_equal(target, constant_target)
    assert decay == pytest.approx(settled, rel=1e-13)


@pytest.mark.parametrize("duty", [0.1, 0.5, 0.9])
def test_switching_matches_square_wave(duty):
    coefficients = spread()
    start = reference(coefficients, KELVIN, TINV)
    phase = Switching(PERIODS / FREQUENCY, KELVIN, duty, FREQUENCY, HIGH, 0.0)
    closed = apply(phase_map(coefficients, phase, TINV), start)
    times, volts = square(duty)
    assert markov_reference(coefficients, times, volts, KELVIN, TINV, PERIODS, start) == pytest.approx(closed, rel=1e-9)


def test_switching_duty_is_not_its_complement():
    # the comparison above must notice a duty factor swapped with 1 - duty
    coefficients = spread()
    start = reference(coefficients, KELVIN, TINV)
    phase = Switching(PERIODS / FREQUENCY, KELVIN, 0.1, FREQUENCY, HIGH, 0.0)
    closed = apply(phase_map(coefficients, phase, TINV), start)
    times, volts = square(0.9)
    swapped = markov_reference(coefficients, times, volts, KELVIN, TINV, PERIODS, start)
    assert np.max(np.abs(swapped - closed) / closed) > 0.1


def test_switching_with_slow_rates_takes_the_limit():
    # Rates of 2 exp(-800) at high and (1 + exp(-1)) exp(-800) at low underflow to 0, so the target must be
    # PL + (PH - PL) duty r_H / (duty r_H + (1 - duty) r_L) and the decay 1.
    coefficients = defects(row(ae=800.0, ac=801.0, bc=-1.0))
    decay, target = phase_map(coefficients, Switching(3e8, KELVIN, 0.3, FREQUENCY, 1.0, 0.0), TINV)
    high_rate, low_rate = 2.0, 1 + math.exp(-1)
    share = 0.3 * high_rate / (0.3 * high_rate + 0.7 * low_rate)
    low_target = 1 / (1 + math.e)
    assert decay[0] == 1.0
    assert target[0] == pytest.approx(low_target + (0.5 - low_target) * share, rel=1e-14)


@pytest.mark.parametrize("side", [1 - 1e-9, 1 + 1e-9])
def test_switching_limit_at_small_exponent(side):
    # rates 1 + e at high and 1 + 1/e at low, and a frequency that puts k/f just either side of SMALL
    coefficients = defects(row(ac=1.0, bc=-2.0))
    high_rate, low_rate = 1 + math.e, 1 + math.exp(-1)
    rate = 0.3 * high_rate + 0.7 * low_rate
    phase = Switching(1.0, KELVIN, 0.3, rate / (SMALL * side), 1.0, 0.0)
    _, target = phase_map(coefficients, phase, TINV)
    high_target, low_target = 1 / (1 + math.exp(-1)), 1 / (1 + math.e)
    expected = low_target + (high_target - low_target) * 0.3 * high_rate / rate
    assert target[0] == pytest.approx(expected, rel=1e-14)


@pytest.mark.parametrize("duty", [0.0, 0.3, 1.0])
def test_extreme_time_constants(duty):
    assert np.geterr()["under"] == "raise"
    coefficients = defects(row(ae=80.0, ac=-80.0), row(ae=-80.0, ac=80.0), row(ae=80.0, ac=80.0),
                           row(ae=-80.0, ac=-80.0), row(ae=80.0, ac=80.0, bc=-160 / HIGH))
    assert time_constants(coefficients, 0.0, KELVIN, TINV)[1][1] == math.exp(80.0)

    # the last defect is fast at high bias and frozen at low bias, so it stays at its start only for duty 0
    phase = Switching(3e8, KELVIN, duty, FREQUENCY, HIGH, 0.0)
    found = chain(coefficients, [phase], 3, TINV, 0.4)
    assert found[0] == 1.0
    assert found[1] == pytest.approx(math.exp(-160) / (1 + math.exp(-160)), rel=1e-14)
    assert found[2] == pytest.approx(0.4, rel=1e-14)
    assert found[3] == 0.5
    assert found[4] == (pytest.approx(0.4, rel=1e-14) if duty == 0 else 1.0)


# Chains of phases

def workload():
    return [Switching(0.013, 350.0, 0.3, 2e3, HIGH, 0.1), Constant(0.004, 330.0, 0.5),
            Switching(0.02, 300.0, 0.8, 5e2, 0.6, 0.0)]


def test_chain_matches_phase_by_phase():
    coefficients = spread()
    start = reference(coefficients, 350.0, TINV)
    expected = start
    for _ in range(7):
        for phase in workload():
            expected = apply(phase_map(coefficients, phase, TINV), expected)
    assert chain(coefficients, workload(), 7, TINV, start) == pytest.approx(expected, rel=1e-12)


def test_chain_of_frozen_defects_keeps_its_start():
    coefficients = defects(row(ae=700.0, ac=700.0))
    assert chain(coefficients, workload(), 10**9, TINV, 0.25)[0] == pytest.approx(0.25, rel=1e-15)


@pytest.mark.parametrize("side", [1 - 1e-9, 1 + 1e-9])
def test_chain_at_small_exponent(side):
    # tau_e 3 s and tau_c 1 s, and a phase so short that the workload's exponent is just either side of SMALL
    rate = 4 / 3
    phase = Constant(SMALL * side / (1000 * rate), KELVIN, 0.0)
    found = chain(defects(row(ae=math.log(3.0))), [phase], 1000, TINV, 0.0)
    assert found[0] == pytest.approx(-0.75 * math.expm1(-SMALL * side), rel=1e-14)


@pytest.mark.parametrize("repeats", [0, -1, 2.5, True, None])
def test_chain_rejects_repeats(repeats):
    with pytest.raises(FlowError, match="repeats"):
        chain(spread(3), workload(), repeats, TINV, 0.0)


@pytest.mark.parametrize("start, passes", [(0.0, True), (1.0, True), (-1e-12, False), (1 + 1e-12, False),
                                           ([0.1, 0.2], False), (math.nan, False)])
def test_chain_start(start, passes):
    if passes:
        assert np.all(np.isfinite(chain(spread(3), workload(), 2, TINV, start)))
    else:
        with pytest.raises(FlowError, match="p0"):
            chain(spread(3), workload(), 2, TINV, start)


@pytest.mark.parametrize("phases", [[], workload()[0], [workload()[0], "idle"]])
def test_chain_rejects_garbled_workload(phases):
    with pytest.raises(FlowError, match="phase"):
        chain(spread(3), phases, 1, TINV, 0.0)


def test_mean_charged_starts_at_the_first_temperature():
    coefficients = defects(row(ae=-2.0, ce=600.0, ac=1.0, bc=-8.0), row(ae=1.0, ac=-3.0, bc=2.0, cc=300.0))
    for first, second in ((300.0, 400.0), (400.0, 300.0)):
        phases = [Constant(10.0, first, 0.0), Constant(1e6, second, HIGH)]
        settled = reference(coefficients, first, TINV)
        final = phase_map(coefficients, phases[1], TINV)[1]
        assert mean_charged(coefficients, phases, 1, TINV) == pytest.approx(np.mean(final - settled), rel=1e-12)


# Bad inputs

def test_nan_coefficient():
    coefficients = spread(4)
    coefficients[2, 5] = math.nan
    with pytest.raises(FlowError, match=r"coefficients\[2, 5\] is nan"):
        phase_map(coefficients, workload()[0], TINV)
    with pytest.raises(FlowError, match=r"coefficients\[2, 5\] is nan"):
        time_constants(coefficients, HIGH, KELVIN, TINV)


def test_nan_voltage():
    with pytest.raises(FlowError, match="volts is nan"):
        time_constants(spread(4), math.nan, KELVIN, TINV)
    with pytest.raises(FlowError, match="Switching high is nan"):
        Switching(1.0, KELVIN, 0.5, FREQUENCY, math.nan, 0.0)
    with pytest.raises(FlowError, match=r"volts\[1\] is nan"):
        markov_reference(spread(4), [0.0, 1e-3], [0.0, math.nan], KELVIN, TINV, 1, 0.0)


@pytest.mark.parametrize("coefficients", [np.zeros((3, 7)), np.zeros(8), np.zeros((0, 8)), "ae be"])
def test_garbled_coefficients(coefficients):
    with pytest.raises(FlowError, match="coefficients"):
        phase_map(coefficients, workload()[1], TINV)


@pytest.mark.parametrize("field, value, passes", [
    ("duty", 0.0, True), ("duty", 1.0, True), ("duty", -1e-12, False), ("duty", 1 + 1e-12, False),
    ("seconds", 0.0, True), ("seconds", -1e-12, False), ("seconds", math.inf, False),
    ("kelvin", 1e-12, True), ("kelvin", 0.0, False),
    ("frequency", 1e-12, True), ("frequency", 0.0, False),
    ("high", 0.0, True), ("high", -1e-12, False), ("low", 0.0, True), ("low", -1e-12, False),
    ("duty", math.nan, False), ("duty", "0.5", False), ("kelvin", None, False),
])
def test_switching_fields(field, value, passes):
    fields = dict(seconds=1.0, kelvin=KELVIN, duty=0.5, frequency=FREQUENCY, high=HIGH, low=0.0)
    fields[field] = value
    if passes:
        Switching(**fields)
    else:
        with pytest.raises(FlowError, match=f"Switching {field}"):
            Switching(**fields)


@pytest.mark.parametrize("field, value, passes", [
    ("seconds", 0.0, True), ("seconds", -1e-12, False), ("kelvin", 0.0, False),
    ("level", 0.0, True), ("level", -1e-12, False), ("level", math.nan, False),
])
def test_constant_fields(field, value, passes):
    fields = dict(seconds=1.0, kelvin=KELVIN, level=HIGH)
    fields[field] = value
    if passes:
        Constant(**fields)
    else:
        with pytest.raises(FlowError, match=f"Constant {field}"):
            Constant(**fields)


@pytest.mark.parametrize("times, volts, periods, message", [
    ([0.0, 1e-3, 1e-3], [0.0, 0.0, HIGH], 1, r"times\[2\]"),
    ([0.0, 2e-3, 1e-3], [0.0, 0.0, HIGH], 1, r"times\[2\]"),
    ([0.0], [0.0], 1, "at least 2 samples"),
    ([0.0, 1e-3], [0.0, 0.0, HIGH], 1, "shape"),
    ([1e-12, 1e-3], [0.0, HIGH], 1, r"times\[0\]"),
    ([0.0, 1e-3], [-1e-12, HIGH], 1, r"volts\[0\]"),
    ([0.0, 1e-3], [0.0, HIGH], 0, "periods 0"),
    (None, [0.0, HIGH], 1, "times"),
])
def test_markov_reference_rejects_waveform(times, volts, periods, message):
    with pytest.raises(FlowError, match=message):
        markov_reference(spread(3), times, volts, KELVIN, TINV, periods, 0.0)


# Device mean

def test_device_mean_by_hand():
    count, impact = device_mean(0.02, 6440.0, 141.0, 20.0, 0.25)
    assert count == pytest.approx(14.1, rel=1e-14)
    assert impact == pytest.approx(2.2836879432624113e-3, rel=1e-14)


@pytest.mark.parametrize("arguments, passes", [
    ((0.0, 6440.0, 141.0, 20.0, 0.25), True), ((-1e-12, 6440.0, 141.0, 20.0, 0.25), False),
    ((0.02, 0.0, 141.0, 20.0, 0.25), False), ((0.02, 6440.0, 0.0, 20.0, 0.25), False),
    ((0.02, 6440.0, 141.0, 0.0, 0.25), False), ((0.02, 6440.0, 141.0, 20.0, 1.0), True),
    ((0.02, 6440.0, 141.0, 20.0, 1 + 1e-12), False), ((0.02, 6440.0, 141.0, 20.0, -1 - 1e-12), False),
    ((0.02, 6440.0, 141.0, 20.0, math.nan), False), ((math.nan, 6440.0, 141.0, 20.0, 0.25), False),
    ((0.02, 6440.0, None, 20.0, 0.25), False), ((0.02, 6440.0, 141.0, 20.0, None), False),
])
def test_device_mean_limits(arguments, passes):
    if passes:
        device_mean(*arguments)
    else:
        with pytest.raises(FlowError):
            device_mean(*arguments)
