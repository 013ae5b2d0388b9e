"""Capture and emission time constants of oxide defects, and the correlated spread of their coefficients."""

import numpy as np

from .. import FlowError
from ..inputs import finite_array, positive, whole

# order of the BTI variability thesis, Equation 5.28
COEFFICIENTS = ("ae", "be", "ce", "de", "ac", "bc", "cc", "dc")

# a time constant outside these logs is subnormal or inf in double precision
LOG_SMALLEST = float(np.log(np.finfo(float).tiny))
LOG_LARGEST = float(np.log(np.finfo(float).max))


def coefficient_rows(coefficients):
    rows = finite_array("coefficients", coefficients)
    if rows.ndim != 2 or rows.shape[1] != len(COEFFICIENTS) or not len(rows):
        raise FlowError(f"coefficients have shape {rows.shape}, not (defects, {len(COEFFICIENTS)})")
    return rows


def population(mean, cholesky, size, seed):
    """Coefficient rows X = M + L R of `size` defects, R standard normal (the BTI variability thesis, Equation 5.32)."""
    mean = finite_array("mean", mean)
    factor = finite_array("cholesky", cholesky)
    count = len(COEFFICIENTS)
    if mean.shape != (count,):
        raise FlowError(f"mean has shape {mean.shape}, not ({count},)")
    if factor.shape != (count, count):
        raise FlowError(f"cholesky has shape {factor.shape}, not ({count}, {count})")

    above = np.argwhere(np.triu(factor, 1) != 0)
    if len(above):
        row, column = above[0]
        raise FlowError(f"cholesky[{row}, {column}] is {factor[row, column]:g} above the diagonal, "
                        "so the factor is not lower triangular")
    diagonal = np.diag(factor)
    bad = np.flatnonzero(~(diagonal > 0))
    if len(bad):
        raise FlowError(f"cholesky[{bad[0]}, {bad[0]}] is {diagonal[bad[0]]:g}, but the diagonal must be positive")

    size = whole("population size", size, 1)
    seed = whole("population seed", seed, 0)

    draws = np.random.default_rng(seed).standard_normal((size, count))
    return mean + draws @ factor.T


def log_time_constants(coefficients, volts, kelvin, tinv):
    """(log tau_e, log tau_c) in log s of every defect row at gate bias `volts` (the BTI variability thesis,
    Equation 5.27 with the field V/tinv of Algorithm 5)."""
    rows = coefficient_rows(coefficients)
    bias = finite_array("volts", volts)
    if bias.ndim > 1 or bias.ndim == 1 and bias.shape != (len(rows),):
        raise FlowError(f"volts have shape {bias.shape}, but there are {len(rows)} defects")
    bias = np.broadcast_to(bias, (len(rows),))
    negative = np.flatnonzero(bias < 0)
    if len(negative):
        raise FlowError(f"volts {bias[negative[0]]:g} is negative, but the bias is a magnitude")
    kelvin = positive("kelvin", kelvin)
    tinv = positive("tinv", tinv)

    field = bias / tinv
    ae, be, ce, de, ac, bc, cc, dc = rows.T
    with np.errstate(over="ignore", under="ignore", invalid="ignore"):
        log_emission = ae + be * field + ce / kelvin + de * field / kelvin
        log_capture = ac + bc * field + cc / kelvin + dc * field / kelvin

    for name, values in (("emission", log_emission), ("capture", log_capture)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise FlowError(f"defect {bad[0]}: the log {name} time constant is {values[bad[0]]} "
                            f"at {bias[bad[0]]:g} V and {kelvin:g} K")
    return log_emission, log_capture


def time_constants(coefficients, volts, kelvin, tinv):
    """(tau_e, tau_c) in s of every defect row (the BTI variability thesis, Algorithm 5, lines 3 to 6)."""
    logs = log_time_constants(coefficients, volts, kelvin, tinv)
    for name, values in zip(("emission", "capture"), logs):
        bad = np.flatnonzero((values < LOG_SMALLEST) | (values > LOG_LARGEST))
        if len(bad):
            raise FlowError(f"defect {bad[0]}: the {name} time constant exp({values[bad[0]]:.6g}) s "
                            "is outside the normal range of a double")
    return tuple(np.exp(values) for values in logs)
