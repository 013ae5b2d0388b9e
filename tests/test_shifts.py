import functools
import math
import tracemalloc

import numpy as np
import pytest

from ilex import FlowError
from ilex.ageing.shifts import (METHODS, TAIL_SMALLEST, box, check_inside, cpe_cdf, cpe_survival, cpe_tail_point,
                                draws, outside)

# Every statistical bound below is two-sided at z = 3.29 (99.9 %). With about a dozen such checks, a correct
# sampler under a new seed trips one of them about once in a hundred seeds, which is rare enough to mean a fault.
Z = 3.29

# values of the project's sample, and a device with few defects
ETA = 4.6e-3
PAIRS = [(ETA, 8.0), (ETA, 1.5)]
TAIL = 1e-4
TAIL_DRAWS = 10**7


@pytest.fixture(autouse=True)
def strict_numerics():
    with np.errstate(all="raise"):
        yield


@functools.lru_cache(maxsize=None)
def cpe_sample(eta, n_t, seed):
    """One device's 10^7 cpe shifts, and the peak memory traced while drawing them."""
    tracemalloc.start()
    try:
        found = draws("cpe", [eta], [n_t], TAIL_DRAWS, seed)[:, 0]
        return found, tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()


def binomial_bound(share, count):
    return Z * math.sqrt(share * (1 - share) / count)


def tail_fraction(eta, n_t, scale):
    sample, _ = cpe_sample(eta * scale, n_t, 11)
    return np.count_nonzero(sample > cpe_tail_point(TAIL, eta, n_t)) / TAIL_DRAWS


# cpe tail

@pytest.mark.parametrize("eta, n_t", PAIRS)
def test_cpe_tail_matches_exact_distribution(eta, n_t):
    assert abs(tail_fraction(eta, n_t, 1.0) - TAIL) <= binomial_bound(TAIL, TAIL_DRAWS)


@pytest.mark.parametrize("eta, n_t", PAIRS)
def test_cpe_tail_notices_eta_five_percent_high(eta, n_t):
    assert abs(tail_fraction(eta, n_t, 1.05) - TAIL) > binomial_bound(TAIL, TAIL_DRAWS)


def test_cpe_draws_stay_small():
    _, peak = cpe_sample(ETA, 8.0, 11)
    assert peak < 250e6


# cpe moments and atom

@pytest.mark.parametrize("eta, n_t", PAIRS)
def test_cpe_atom_at_zero(eta, n_t):
    sample, _ = cpe_sample(eta, n_t, 11)
    assert np.all(sample >= 0)
    share = math.exp(-n_t)
    assert abs(np.count_nonzero(sample == 0) / TAIL_DRAWS - share) <= binomial_bound(share, TAIL_DRAWS)


@pytest.mark.parametrize("eta, n_t", PAIRS)
def test_cpe_moments(eta, n_t):
    # cumulants of the compound Poisson-exponential are n_t k! eta^k
    sample, _ = cpe_sample(eta, n_t, 11)
    second, fourth = 2 * n_t * eta**2, 24 * n_t * eta**4
    assert abs(sample.mean() - eta * n_t) <= Z * math.sqrt(second / TAIL_DRAWS)
    assert abs(sample.var() - second) <= Z * math.sqrt((fourth + 2 * second**2) / TAIL_DRAWS)


# normal method

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_normal_moments_and_negative_draws(order):
    eta = np.array([ETA, 2e-3])[order]
    n_t = np.array([8.0, 0.5])[order]
    count = 10**6
    sample = draws("normal", eta, n_t, count, 3)
    assert sample.shape == (count, 2)

    for device in range(2):
        values = sample[:, device]
        mean, variance = eta[device] * n_t[device], 2 * eta[device] ** 2 * n_t[device]
        assert abs(values.mean() - mean) <= Z * math.sqrt(variance / count)
        assert abs(values.var() - variance) <= Z * variance * math.sqrt(2 / count)

        # Phi(-mean / sd), about 0.023 for n_t 8 and 0.31 for n_t 0.5
        negative = 0.5 * math.erfc(math.sqrt(n_t[device] / 2) / math.sqrt(2))
        assert abs(np.count_nonzero(values < 0) / count - negative) <= binomial_bound(negative, count)


# mean method

def test_mean_method_is_eta_times_n_t():
    eta, n_t = np.array([4.6e-3, 2.1e-3]), np.array([7.9, 0.0])
    assert np.array_equal(draws("mean", eta, n_t, 1, 0), [[4.6e-3 * 7.9, 0.0]])


def test_mean_method_refuses_two_draws():
    with pytest.raises(FlowError, match="count 2 for the mean method"):
        draws("mean", [ETA], [8.0], 2, 0)


# seeds and batches

@pytest.mark.parametrize("method", ["normal", "cpe"])
def test_seed_decides_the_draws(method):
    first = draws(method, [ETA, 1e-3], [8.0, 1.5], 1000, 5)
    assert np.array_equal(first, draws(method, [ETA, 1e-3], [8.0, 1.5], 1000, 5))
    # only shifts of exactly 0, from draws without a charged defect, can repeat
    other = draws(method, [ETA, 1e-3], [8.0, 1.5], 1000, 6)
    assert np.all((first != other) | (first == 0))
    assert np.count_nonzero(first) > 1000


@pytest.mark.parametrize("method", ["normal", "cpe"])
@pytest.mark.parametrize("batch", [1, 7, 1000, 20010, 20011, 10**6])
def test_batch_size_leaves_draws_unchanged(method, batch):
    eta, n_t = [1e-3, 2e-3, 3e-3], [0.5, 8.0, 30.0]
    whole = draws(method, eta, n_t, 20011, 5)
    assert np.array_equal(draws(method, eta, n_t, 20011, 5, batch=batch), whole)


def test_zero_defects_give_zero_shift():
    for method in METHODS[1:]:
        assert np.all(draws(method, [ETA, ETA], [0.0, 8.0], 100, 2)[:, 0] == 0)


@pytest.mark.parametrize("change, message", [
    (dict(method="poisson"), "method 'poisson'"),
    (dict(method=None), "method None"),
    (dict(eta=[ETA, 0.0]), r"eta\[1\] is 0.0 V"),
    (dict(eta=[-1e-12, ETA]), r"eta\[0\] is -1e-12 V"),
    (dict(eta=[math.nan, ETA]), r"eta\[0\] is nan"),
    (dict(eta=[ETA, math.inf]), r"eta\[1\] is inf"),
    (dict(eta="eta"), "eta 'eta' is not numeric"),
    (dict(eta=None), "eta"),
    (dict(eta=[[ETA, ETA]]), "eta has shape"),
    (dict(eta=[], n_t=[]), "eta has shape"),
    (dict(eta=ETA), "eta has shape"),
    (dict(n_t=[8.0, -1e-12]), r"n_t\[1\] is -1e-12"),
    (dict(n_t=[8.0, math.nan]), r"n_t\[1\] is nan"),
    (dict(n_t=[8.0]), "eta has 2 devices but n_t has 1"),
    (dict(count=0), "count 0"),
    (dict(count=2.5), "count 2.5"),
    (dict(count=True), "count True"),
    (dict(count=None), "count None"),
    (dict(seed=-1), "seed -1"),
    (dict(seed=1.0), "seed 1.0"),
    (dict(seed=None), "seed None"),
    (dict(batch=0), "batch 0"),
])
def test_draws_reject_bad_inputs(change, message):
    arguments = dict(method="cpe", eta=[ETA, 1e-3], n_t=[8.0, 1.5], count=10, seed=1)
    arguments.update(change)
    with pytest.raises(FlowError, match=message):
        draws(**arguments)


def test_draws_accept_the_limits():
    assert draws("cpe", [1e-300], [0.0], 1, 0).shape == (1, 1)
    assert draws("normal", [ETA], [0.0], 1, 0)[0, 0] == 0.0


# Exact distribution

def test_cdf_against_the_series():
    # N_T 1, eta 1, x 1: e^-1 plus e^-1/n! P(n, 1), with P(n, 1) = 1 - e^-1 (1/0! + ... + 1/(n - 1)!)
    upper = [math.exp(-1) * math.fsum(1 / math.factorial(k) for k in range(n)) for n in range(1, 40)]
    weights = [math.exp(-1) / math.factorial(n) for n in range(1, 40)]
    survival = math.fsum(weight * value for weight, value in zip(weights, upper))
    cdf = math.exp(-1) + math.fsum(weight * (1 - value) for weight, value in zip(weights, upper))
    assert cpe_cdf(1.0, 1.0, 1.0) == pytest.approx(cdf, rel=1e-14)
    assert cpe_survival(1.0, 1.0, 1.0) == pytest.approx(survival, rel=1e-14)


def test_cdf_with_few_defects_is_the_atom_just_above_zero():
    n_t = 1e-9
    assert cpe_cdf(-1e-300, ETA, n_t) == 0.0
    assert cpe_cdf(0.0, ETA, n_t) == pytest.approx(math.exp(-n_t), rel=1e-15)
    assert cpe_cdf(ETA * 1e-12, ETA, n_t) == pytest.approx(math.exp(-n_t), rel=1e-15)
    assert cpe_survival(ETA * 1e-12, ETA, n_t) == pytest.approx(-math.expm1(-n_t), rel=1e-9)


@pytest.mark.parametrize("n_t", [0.0, 1e-20])
def test_cdf_without_defects_is_a_step(n_t):
    # below 1e-15 even the weight of one defect is left out
    assert np.array_equal(cpe_cdf([-1e-12, 0.0, 1.0], ETA, n_t), [0.0, 1.0, 1.0])
    assert np.array_equal(cpe_survival([-1e-12, 0.0, 1.0], ETA, n_t), [1.0, 0.0, 0.0])


@pytest.mark.parametrize("eta, n_t", PAIRS + [(1e-3, 300.0), (2e-3, 0.01)])
def test_cdf_and_survival_sum_to_one_and_are_monotone(eta, n_t):
    x = np.linspace(-2 * eta, eta * (n_t + 30 * math.sqrt(n_t) + 30), 4001)
    cdf, survival = cpe_cdf(x, eta, n_t), cpe_survival(x, eta, n_t)
    # the Poisson sum leaves out below 1e-15, and its rounding adds a few ulps
    assert np.all(np.abs(cdf + survival - 1) < 5e-15)
    assert np.all(np.diff(cdf) >= 0)
    assert np.all(np.diff(survival) <= 0)
    assert cdf[0] == 0.0 and survival[0] == 1.0


@pytest.mark.parametrize("arguments, message", [
    ((math.nan, ETA, 8.0), "x is nan"),
    (([0.0, math.inf], ETA, 8.0), r"x\[1\] is inf"),
    (("x", ETA, 8.0), "x 'x' is not numeric"),
    ((0.1, 0.0, 8.0), "eta is 0.0"),
    ((0.1, math.nan, 8.0), "eta is nan"),
    ((0.1, ETA, -1e-12), "n_t -1e-12"),
    ((0.1, ETA, math.inf), "n_t inf"),
    ((0.1, ETA, None), "n_t None"),
])
def test_cdf_rejects_bad_inputs(arguments, message):
    for function in (cpe_cdf, cpe_survival):
        with pytest.raises(FlowError, match=message):
            function(*arguments)


@pytest.mark.parametrize("eta, n_t", PAIRS + [(1e-3, 300.0)])
@pytest.mark.parametrize("p", [TAIL_SMALLEST, 1e-4, 0.1])
def test_tail_point_leaves_p(eta, n_t, p):
    point = cpe_tail_point(p, eta, n_t)
    assert point > 0
    assert cpe_survival(point, eta, n_t) == pytest.approx(p, rel=1e-12)


def test_tail_point_order():
    assert cpe_tail_point(1e-5, ETA, 8.0) > cpe_tail_point(1e-4, ETA, 8.0) > cpe_tail_point(1e-4, ETA, 1.5)


@pytest.mark.parametrize("p, passes", [
    (-math.expm1(-1.5), False), (np.nextafter(-math.expm1(-1.5), 0), True),
    (TAIL_SMALLEST, True), (TAIL_SMALLEST * (1 - 1e-12), False),
    (0.0, False), (1.0, False), (math.nan, False), (None, False), (True, False),
])
def test_tail_point_limits(p, passes):
    if passes:
        assert cpe_tail_point(p, ETA, 1.5) >= 0
    else:
        with pytest.raises(FlowError, match="tail probability"):
            cpe_tail_point(p, ETA, 1.5)


def test_tail_point_without_defects():
    with pytest.raises(FlowError, match="tail probability 0.5 is outside"):
        cpe_tail_point(0.5, ETA, 0.0)


# Training box

def two_sets():
    # device 0 has its minimum in the first set and its maximum in the second, device 1 the other way round
    first = np.array([[0.010, 0.050], [0.020, 0.060], [0.015, 0.055]])
    second = np.array([[0.030, 0.040], [0.040, 0.045], [0.035, 0.042]])
    return first, second


@pytest.mark.parametrize("reverse", [False, True])
def test_box_widens_both_sides(reverse):
    sets = list(two_sets())[::-1] if reverse else list(two_sets())
    low, high = box(sets)
    assert low == pytest.approx([0.010 - 0.003, 0.040 - 0.002], rel=1e-14)
    assert high == pytest.approx([0.040 + 0.003, 0.060 + 0.002], rel=1e-14)
    assert [outside(low, high, values) for values in sets] == [0, 0]
    check_inside(low, high, sets)


def test_box_without_widening_is_the_range():
    low, high = box(list(two_sets()), widen=0.0)
    assert np.array_equal(low, [0.010, 0.040])
    assert np.array_equal(high, [0.040, 0.060])


def test_box_of_a_device_with_zero_range():
    mean = draws("mean", [ETA, 2e-3], [8.0, 0.0], 1, 0)
    spread = np.column_stack([np.full(4, ETA * 8.0), [0.0, 0.0, 0.0, 0.0]])
    low, high = box([mean, spread])
    assert low[0] == high[0] == ETA * 8.0
    assert low[1] == high[1] == 0.0
    assert outside(low, high, mean) == 0


@pytest.mark.parametrize("row, device, edge, factor", [
    (2, 1, "high", 1 + 1e-12), (0, 0, "low", 1 - 1e-12),
])
def test_draw_just_outside_is_counted(row, device, edge, factor):
    first, second = two_sets()
    low, high = box([first, second])
    second[row, device] = (high if edge == "high" else low)[device] * factor
    assert outside(low, high, first) == 0
    assert outside(low, high, second) == 1
    with pytest.raises(FlowError, match=f"draw set 1 row {row} device {device}: "):
        check_inside(low, high, [first, second])


@pytest.mark.parametrize("edge, factor", [("high", 1 - 1e-12), ("low", 1 + 1e-12), ("high", 1.0)])
def test_draw_just_inside_passes(edge, factor):
    first, second = two_sets()
    low, high = box([first, second])
    second[1, 0] = (high if edge == "high" else low)[0] * factor
    assert outside(low, high, second) == 0
    check_inside(low, high, [first, second])


def test_check_inside_names_the_first_escape():
    first, second = two_sets()
    low, high = box([first, second])
    first[2, 1] = 1.0
    first[1, 1] = -1.0
    first[1, 0] = 1.0
    second[0, 0] = 1.0
    assert outside(low, high, first) == 2
    with pytest.raises(FlowError, match="draw set 0 row 1 device 0: "):
        check_inside(low, high, [first, second])
    with pytest.raises(FlowError, match="draw set 0 row 0 device 0: "):
        check_inside(low, high, [second, first])


@pytest.mark.parametrize("sets, message", [
    ([], "draw sets are empty"),
    (None, "draw sets are a NoneType"),
    (np.zeros((3, 2)), "draw sets are a ndarray"),
    ([np.zeros((3, 2)), np.zeros((3, 3))], "draw set 1 has 3 devices but draw set 0 has 2"),
    ([np.zeros((3, 3)), np.zeros((3, 2))], "draw set 1 has 2 devices but draw set 0 has 3"),
    ([np.zeros((3, 2)), np.array([[0.0, 0.0], [0.0, math.nan]])], "draw set 1 row 1 device 1 is nan"),
    ([np.zeros(3)], r"draw set 0 has shape \(3,\)"),
    ([np.zeros((0, 2))], r"draw set 0 has shape \(0, 2\)"),
    ([[["a", "b"]]], "draw set 0 is not numeric"),
])
def test_box_rejects_bad_sets(sets, message):
    with pytest.raises(FlowError, match=message):
        box(sets)


@pytest.mark.parametrize("widen", [-1e-12, math.nan, None])
def test_box_rejects_widen(widen):
    with pytest.raises(FlowError, match="widen"):
        box(list(two_sets()), widen)


@pytest.mark.parametrize("low, high, values, message", [
    ([0.0, 0.0], [1.0, 1.0], [[0.5, math.nan]], "draws row 0 device 1 is nan"),
    ([0.0, 0.0], [1.0], [[0.5, 0.5]], "high has shape"),
    ([0.0, 0.0, 0.0], [1.0, 1.0, 1.0], [[0.5, 0.5]], "low has shape"),
    ([0.0, 1.0], [1.0, 1.0 - 1e-12], [[0.5, 0.5]], "device 1: low 1.0 is above high"),
    ([0.0, math.nan], [1.0, 1.0], [[0.5, 0.5]], r"low\[1\] is nan"),
])
def test_outside_rejects_bad_inputs(low, high, values, message):
    with pytest.raises(FlowError, match=message):
        outside(low, high, values)
    with pytest.raises(FlowError):
        check_inside(low, high, [values])
