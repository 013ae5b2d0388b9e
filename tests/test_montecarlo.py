from pathlib import Path

import numpy as np
import pytest

from ilex import FlowError, montecarlo
from ilex.gates import Comparison


def test_samples_split_over_the_cases():
    record = {"configurations": {"gated-idle": {"cases": {
        case: {"devices": {"M0": {"eta_mv": 2.0, "n_t": 3.0}, "M1": {"eta_mv": 1.0, "n_t": 8.0}}}
        for case in ("held 0", "held 1")}}}}

    class Ageing:
        name = "gated-idle"

    found = montecarlo.samples(record, Ageing, "cpe", 6, 50, ["M0", "M1"])
    assert [case for case, _ in found] == ["held 0"] * 3 + ["held 1"] * 3
    again = montecarlo.samples(record, Ageing, "cpe", 6, 50, ["M0", "M1"])
    assert all(np.array_equal(a, b) for (_, a), (_, b) in zip(found, again))
    with pytest.raises(FlowError, match="do not split evenly"):
        montecarlo.samples(record, Ageing, "cpe", 5, 50, ["M0", "M1"])


# Shift error per table and entry

def shifted(run, entry, table, shift, error):
    return Comparison(run, entry, table, 50.0, 50.0 + shift, 50.0 + shift + error)


def test_shift_figures_in_both_orders():
    items = [shifted("000", (1, 5), "cell_rise", 2.0, 0.3), shifted("001", (1, 5), "cell_rise", 2.0, -0.4),
             shifted("000", (5, 1), "cell_rise", 1.0, 0.1), shifted("000", (1, 5), "setup_rise", -3.0, 0.2)]
    for order in (items, items[::-1]):
        found = montecarlo.shift_figures(order)
        assert set(found) == {("cell_rise", (1, 5)), ("cell_rise", (5, 1)), ("setup_rise", (1, 5))}
        assert found[("cell_rise", (1, 5))]["rms_ps"] == pytest.approx(np.sqrt((0.09 + 0.16) / 2))
        assert found[("cell_rise", (1, 5))]["worst_ps"] == pytest.approx(0.4)
        assert found[("cell_rise", (5, 1))]["worst_ps"] == pytest.approx(0.1)
        assert found[("setup_rise", (1, 5))]["rms_ps"] == pytest.approx(0.2)


# Propagated shifts of the surrogate

class Scaled:
    """Each entry's shift is the first device's shift times (row + 1) plus the second's times (column + 1)."""

    def __init__(self, factor):
        self.factor = factor
        self.calls = []

    def predict(self, values_mv, devices):
        self.calls.append(list(devices))
        rows, columns = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
        return self.factor * (values_mv[:, 0, None, None] * (rows + 1) + values_mv[:, 1, None, None] * (columns + 1))


def test_propagated_over_every_set():
    models = {"cell_rise": Scaled(1.0), "hold_fall": Scaled(-2.0)}
    sets = [np.array([[1e-3, 2e-3], [3e-3, 0.0]]), np.array([[0.0, 1e-3]])]
    found = montecarlo.propagated(models, ["M0", "M1"], sets, [(1, 5), (5, 1)])
    assert set(found) == {(table, entry) for table in models for entry in [(1, 5), (5, 1)]}
    np.testing.assert_allclose(found[("cell_rise", (1, 5))], [2 + 12, 6 + 0, 0 + 6])
    np.testing.assert_allclose(found[("cell_rise", (5, 1))], [6 + 4, 18 + 0, 0 + 2])
    np.testing.assert_allclose(found[("hold_fall", (5, 1))], [-20, -36, -4])
    assert models["cell_rise"].calls == [["M0", "M1"]] * 2


def test_histogram_is_a_png():
    path = Path("build/montecarlo/tt/cell.png")
    figures = {("setup_fall", (5, 1)): {"signed_ps": [0.1, -0.2, 0.05]},
               ("cell_rise", (1, 5)): {"signed_ps": [0.3, 0.2, -0.1, 0.0]}}
    found = montecarlo.histogram(path, figures, "cell tt")
    assert list(found) == [path]
    assert found[path].startswith(b"\x89PNG")


# Summary lines

def record(value_errors, ks_p):
    worst = {table: {"run": "003 held 1", "entry": [1, 5], "error_ps": error, "bound_ps": 2.0}
             for table, error in value_errors.items()}
    return {"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "samples": 4, "method": "cpe",
            "configuration": "gated-idle", "entries": [[1, 5], [5, 1]],
            "ngspice": {"runs": 4, "cpu_seconds": 120.0, "constraint_transients": 24},
            "worst": {"value": worst, "shift": worst}, "value_misses": [], "propagated_draws": 1000,
            "ks_level": 0.01,
            "shift": {"cell_rise 1,5": {"rms_ps": 0.1, "worst_ps": 0.2, "ks_p": ks_p, "ks_statistic": 0.3}}}


def test_summary_has_a_line_per_table():
    lines = montecarlo.summary(record({"cell_rise": 2.0, "setup_rise": 2.001, "hold_fall": 0.5}, 0.01)).splitlines()
    assert "2.0 ngspice CPU-min" in lines[0]
    assert "3.00 setup and hold transients an entry" in lines[0]
    gated = [line for line in lines if line.startswith("  value gate")]
    assert len(gated) == 3
    assert gated[0].split()[2] == "cell_rise" and gated[0].endswith("holds")
    assert gated[1].split()[2] == "setup_rise" and gated[1].endswith("MISSED")
    assert gated[2].split()[2] == "hold_fall" and gated[2].endswith("holds")
    assert lines[-1].startswith("  shift cell_rise 1,5") and lines[-1].endswith("(not below the level)")


def test_summary_p_value_just_below_the_level():
    lines = montecarlo.summary(record({"cell_rise": 1.0}, 0.00999)).splitlines()
    assert lines[-1].startswith("  shift cell_rise 1,5") and lines[-1].endswith("(below the level)")


def test_kolmogorov_smirnov_against_its_definition():
    # samples cross at 2.5: the empirical distributions differ most just below 3, by 3/4 - 1/5
    first = [1.0, 2.0, 2.5, 4.0]
    second = [3.0, 3.5, 5.0, 6.0, 0.5]
    statistic, p_value = montecarlo.kolmogorov_smirnov(first, second)
    points = sorted(first + second)
    by_hand = max(abs(sum(value <= point for value in first) / 4 - sum(value <= point for value in second) / 5)
                  for point in points)
    assert by_hand == pytest.approx(0.75 - 0.2)
    assert statistic == pytest.approx(by_hand)
    assert 0 < p_value < 1
    # the same sample twice cannot be told apart
    assert montecarlo.kolmogorov_smirnov(first, first) == pytest.approx((0.0, 1.0))


@pytest.mark.parametrize("first, second", [([1.0], [1.0, 2.0]), ([1.0, np.nan], [1.0, 2.0]), ([[1.0, 2.0]], [1.0, 2.0])])
def test_kolmogorov_smirnov_refuses(first, second):
    with pytest.raises(FlowError):
        montecarlo.kolmogorov_smirnov(first, second)
