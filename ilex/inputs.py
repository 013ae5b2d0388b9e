"""Checks of the numbers, arrays and records that the flow's functions are given."""

import math
import numbers

import numpy as np

from . import FlowError


def is_number(value):
    """True for a finite real number other than a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def is_whole(value):
    """True for an integer other than a bool."""
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def number(name, value, least=None, above=None, most=None):
    """value as a float, or FlowError unless it is a finite real number within the given bounds."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FlowError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{name} is {value!r}, not a finite number")
    if least is not None and value < least:
        raise FlowError(f"{name} is {value!r}, below {least}")
    if above is not None and not value > above:
        raise FlowError(f"{name} is {value!r}, but must be above {above}")
    if most is not None and value > most:
        raise FlowError(f"{name} is {value!r}, above {most}")
    return float(value)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FlowError(f"{name} {value!r} is not a number")
    if not value > 0 or not math.isfinite(value):
        raise FlowError(f"{name} is {value!r}, not a finite positive number")
    return float(value)


def nonnegative(name, value):
    if not is_number(value) or value < 0:
        raise FlowError(f"{name} {value!r} is not a finite number of at least 0")
    return float(value)


def whole(name, value, least=None):
    if not is_whole(value):
        raise FlowError(f"{name} {value!r} is not an integer")
    if least is not None and value < least:
        raise FlowError(f"{name} {value} is below {least}")
    return int(value)


def finite_array(name, value):
    """value as a float array, or FlowError naming the first entry that is not a finite number."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FlowError(f"{name} {value!r} is not numeric") from None
    if np.isfinite(array).all():
        return array
    bad = np.argwhere(~np.isfinite(array))
    if len(bad):
        index = tuple(int(axis) for axis in bad[0])
        where = f"{name}[{', '.join(map(str, index))}]" if index else name
        raise FlowError(f"{where} is {array[tuple(bad[0])]}, not a finite number")
    return array


def exact_keys(name, found, keys, what="key"):
    """FlowError unless found is a table with exactly the given keys."""
    if not isinstance(found, dict):
        raise FlowError(f"{name} {found!r} is not a table")
    label = "" if what == "key" else f"{what} "
    for key in keys:
        if key not in found:
            raise FlowError(f"{name} misses {label}{key!r}")
    for key in found:
        if key not in keys:
            raise FlowError(f"{name} has an unknown {what} {key!r}")
