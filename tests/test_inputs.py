import math

import numpy as np
import pytest

from ilex import FlowError
from ilex.inputs import exact_keys, finite_array, is_number, is_whole, nonnegative, number, positive, whole

TINY = 1e-12


# predicates

@pytest.mark.parametrize("value, expected", [
    (0, True), (-2.5, True), (np.float64(1.0), True), (np.int64(3), True),
    (True, False), (math.nan, False), (math.inf, False), (-math.inf, False), ("1.0", False), (None, False),
])
def test_is_number(value, expected):
    assert is_number(value) is expected


@pytest.mark.parametrize("value, expected", [
    (0, True), (-3, True), (np.int64(3), True), (False, False), (3.0, False), ("3", False), (None, False),
])
def test_is_whole(value, expected):
    assert is_whole(value) is expected


# finite numbers

@pytest.mark.parametrize("value", [0, -1e300, np.float64(2.5)])
def test_number_without_bounds(value):
    assert number("x", value) == float(value)
    assert type(number("x", value)) is float


@pytest.mark.parametrize("value, message", [
    (True, "x True is not a number"), ("1.0", "x '1.0' is not a number"), (None, "x None is not a number"),
    (math.nan, "x is nan, not a finite number"), (math.inf, "x is inf, not a finite number"),
    (-math.inf, "x is -inf, not a finite number"),
])
def test_number_refuses(value, message):
    with pytest.raises(FlowError, match=message):
        number("x", value)


@pytest.mark.parametrize("bounds, value, passes", [
    (dict(least=0), 0.0, True), (dict(least=0), -TINY, False),
    (dict(above=0), TINY, True), (dict(above=0), 0.0, False),
    (dict(most=1), 1.0, True), (dict(most=1), 1 + 1e-9, False),
    (dict(least=0, most=1), 0.5, True),
])
def test_number_bounds(bounds, value, passes):
    if passes:
        assert number("x", value, **bounds) == value
    else:
        with pytest.raises(FlowError, match="x is"):
            number("x", value, **bounds)


def test_number_bound_messages():
    with pytest.raises(FlowError, match="x is -1e-12, below 0"):
        number("x", -TINY, least=0)
    with pytest.raises(FlowError, match="x is 0.0, but must be above 0"):
        number("x", 0.0, above=0)
    with pytest.raises(FlowError, match="x is 1.5, above 1"):
        number("x", 1.5, most=1)


# positive and not negative

@pytest.mark.parametrize("value, passes", [
    (TINY, True), (1e300, True), (0.0, False), (-TINY, False),
    (math.nan, False), (math.inf, False), (True, False), ("1", False), (None, False),
])
def test_positive(value, passes):
    if passes:
        assert positive("eta", value) == value
    else:
        with pytest.raises(FlowError, match="eta"):
            positive("eta", value)


@pytest.mark.parametrize("value, passes", [
    (0.0, True), (0, True), (TINY, True), (-TINY, False),
    (math.nan, False), (math.inf, False), (False, False), ("0", False), (None, False),
])
def test_nonnegative(value, passes):
    if passes:
        assert nonnegative("n_t", value) == value
    else:
        with pytest.raises(FlowError, match=f"n_t {value!r} is not a finite number of at least 0"):
            nonnegative("n_t", value)


# whole numbers

@pytest.mark.parametrize("value, passes", [(1, True), (np.int64(1), True), (0, False), (-1, False)])
def test_whole_least(value, passes):
    if passes:
        assert whole("count", value, 1) == 1
        assert type(whole("count", value, 1)) is int
    else:
        with pytest.raises(FlowError, match=f"count {value} is below 1"):
            whole("count", value, 1)


@pytest.mark.parametrize("value", [True, 1.0, 2.5, math.nan, "1", None])
def test_whole_refuses_other_types(value):
    with pytest.raises(FlowError, match=f"count {value!r} is not an integer"):
        whole("count", value, 0)


def test_whole_without_least():
    assert whole("index", -5) == -5


# arrays

def test_finite_array():
    array = finite_array("x", [[1, 2], [3, 4]])
    assert array.dtype == float
    assert np.array_equal(array, [[1.0, 2.0], [3.0, 4.0]])


@pytest.mark.parametrize("value, message", [
    ([[0.0, 1.0], [2.0, math.nan]], r"x\[1, 1\] is nan, not a finite number"),
    ([0.0, -math.inf], r"x\[1\] is -inf"),
    (math.inf, "x is inf"),
    ("abc", "x 'abc' is not numeric"),
    (None, "x is nan"),
    ([[0.0, 1.0], [2.0]], "is not numeric"),
])
def test_finite_array_refuses(value, message):
    with pytest.raises(FlowError, match=message):
        finite_array("x", value)


# records

def test_exact_keys():
    exact_keys("record", {"kind": 1, "entry": 2}, ("kind", "entry"))


@pytest.mark.parametrize("found, message", [
    ({"kind": 1}, "record misses 'entry'"),
    ({"kind": 1, "entry": 2, "seed": 3}, "record has an unknown key 'seed'"),
    ([("kind", 1), ("entry", 2)], "is not a table"),
    (None, "record None is not a table"),
])
def test_exact_keys_refuses(found, message):
    with pytest.raises(FlowError, match=message):
        exact_keys("record", found, ("kind", "entry"))


def test_exact_keys_names_what_is_keyed():
    with pytest.raises(FlowError, match="aged_ps misses table 'hold_fall'"):
        exact_keys("aged_ps", {"cell_rise": 1.0}, ("cell_rise", "hold_fall"), "table")
    with pytest.raises(FlowError, match="aged_ps has an unknown table 'cell_delay'"):
        exact_keys("aged_ps", {"cell_rise": 1.0, "cell_delay": 2.0}, ("cell_rise",), "table")
