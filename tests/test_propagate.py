import dataclasses
import math

import numpy as np
import pytest
from scipy import optimize

from ilex import FlowError, propagate, surrogate, views
from ilex.ageing import shifts


class OneDevice:
    """A table model whose shift is gain times the first device's shift in mV, scaled per entry."""

    def __init__(self, gain):
        self.gain = gain
        self.scale = 1 + np.arange(surrogate.GRID * surrogate.GRID).reshape(surrogate.GRID, surrogate.GRID) / 100

    def predict(self, shifts_mv, devices):
        return self.gain * np.asarray(shifts_mv)[:, 0, None, None] * self.scale


@dataclasses.dataclass
class Found:
    name: str
    quantile: float


def ageing_record(cases):
    return {"configurations": {"case": {"cases": {case: {"devices": {"M0": {"shift_mv": value}, "M1": {"shift_mv": 0.0}}}
                                                  for case, value in cases.items()}}}}


# Propagation

def test_shifts_do_not_depend_on_the_batch():
    models = {table: OneDevice(0.5) for table in surrogate.TABLES}
    draws = np.random.default_rng(3).uniform(0, 0.02, (50, 2))
    whole = propagate.shifts(models, ["M0", "M1"], draws)
    parts = propagate.shifts(models, ["M0", "M1"], draws, batch=7)
    assert all(np.array_equal(whole[table], parts[table]) for table in models)
    assert whole["cell_rise"].shape == (50, 7, 7)
    assert whole["cell_rise"][4, 0, 0] == pytest.approx(0.5 * draws[4, 0] * 1e3)


def test_shifts_refuse_garbled_draws():
    models = {"cell_rise": OneDevice(1.0)}
    with pytest.raises(FlowError, match="shape"):
        propagate.shifts(models, ["M0", "M1"], np.zeros((5, 3)))
    bad = np.zeros((5, 2))
    bad[2, 1] = np.nan
    with pytest.raises(FlowError, match="finite"):
        propagate.shifts(models, ["M0", "M1"], bad)


def test_tails_take_the_quantile_and_its_complement():
    values = np.arange(1001.0)[:, None] * np.array([1.0, -1.0])
    upper, lower = propagate.tails(values, 0.99)
    assert upper == pytest.approx([990.0, -10.0], abs=1e-9)
    assert lower == pytest.approx([10.0, -990.0], abs=1e-9)
    with pytest.raises(FlowError, match="outside"):
        propagate.tails(values, 0.5)
    with pytest.raises(FlowError, match="fewer than two"):
        propagate.tails(values[:1], 0.99)


# Hand check of a view entry: one device, the exact cpe distribution function against propagation

def cpe_quantile(level, eta, n_t):
    """The shift below which the cpe shift lies with probability level, from the distribution function."""
    if math.exp(-n_t) >= level:
        return 0.0
    return optimize.brentq(lambda x: float(shifts.cpe_cdf(x, eta, n_t)) - level, 0.0, 100 * eta * (n_t + 1),
                           xtol=eta * 1e-10)


def test_one_device_cpe_view_entry_against_the_exact_distribution():
    eta, n_t, q, gain = 2e-3, 4.0, 0.99865, 0.5
    draws = np.zeros((100000, 2))
    draws[:, 0] = shifts.draws("cpe", [eta], [n_t], 100000, 21)[:, 0]
    models = {table: OneDevice(gain) for table in surrogate.TABLES}
    ageing = ageing_record({"held 0": 8.0})
    ageing["configurations"]["case"]["cases"]["held 0"]["devices"]["M0"]["n_t"] = n_t
    sets = {"case|held 0|normal": draws, "case|held 0|cpe": draws}
    cases, _ = propagate.configuration_record(models, ["M0", "M1"], sets, ageing, Found("case", q))
    record = {"configurations": {"case": {"quantile": q, "cases": cases}}}

    late = views.view_shifts(record, "case", "cpe", "late")["cell_rise"][0]
    early = views.view_shifts(record, "case", "cpe", "early")["cell_rise"][0]
    scale = OneDevice(gain).scale
    exact_upper = gain * cpe_quantile(q, eta, n_t) * 1e3
    assert exact_upper == pytest.approx(gain * shifts.cpe_tail_point(1 - q, eta, n_t) * 1e3, rel=1e-9)

    # within 2 %, where the wrong tail gives 0 and twice the shift 100 % more
    assert late[5, 1] == pytest.approx(exact_upper * scale[5, 1], rel=0.02)
    assert late[0, 0] == pytest.approx(exact_upper * scale[0, 0], rel=0.02)
    assert cpe_quantile(1 - q, eta, n_t) == 0.0
    # the early library keeps the fresh delay and takes hold at q like the late one
    assert early[5, 1] == 0.0
    hold = views.view_shifts(record, "case", "cpe", "early")["hold_rise"][0]
    assert hold[5, 1] == pytest.approx(exact_upper * scale[5, 1], rel=0.02)
