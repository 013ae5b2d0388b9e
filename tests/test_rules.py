import numpy as np
import pytest

from ilex import FlowError, surrogate
from ilex.ageing import record as records
from ilex.ageing.rules import lines, rule_check

AXIS = np.array([5.0, 10, 20, 40, 80, 160, 320])
GRIDS = {"delay": (AXIS, AXIS), "constraint": (AXIS, AXIS)}
OPTIONS = {"delay": {"cross": {"rule": "cross"},
                     "spline": {"rule": "spline", "indices": [0, 2, 4, 6], "on": "position"}},
           "constraint": {"cross": {"rule": "cross"}}}


def shift(draw, table, row, column):
    """Separable and cubic in each index, so both rules rebuild it exactly."""
    return (draw + 1) * ((table + 1) * (0.5 * row - 0.1 * row ** 2 + 0.02 * row ** 3) + 1 + 0.3 * column
                         + 0.05 * column ** 3)


def check_arrays():
    """Two check draws at every entry but the unseen ones in both classes, and one run of another kind whose
    value would break the cross rule."""
    runs = []
    for kind in ("delay", "constraint"):
        for draw in (0, 1):
            for row, column in surrogate.every_entry():
                if (row, column) not in surrogate.UNSEEN_ENTRIES:
                    runs.append((draw, (row, column), kind, "check"))
    runs.append((0, (0, 0), "delay", "one"))
    arrays = {"run_vector": np.array([draw for draw, _, _, _ in runs]),
              "run_entry": np.array([entry for _, entry, _, _ in runs]),
              "run_class": np.array([records.CLASS_NUMBER[kind] for _, _, kind, _ in runs]),
              "run_kind": np.array([records.KINDS.index(kind) for _, _, _, kind in runs]),
              "transients": np.zeros(len(runs), dtype=int), "cpu_s": np.ones(len(runs))}
    fresh = np.array([[20.0 + table + row * column for table in range(4)] for _, (row, column), _, _ in runs])
    shifts = np.array([[shift(draw, table, row, column) for table in range(4)] for draw, (row, column), _, _ in runs])
    shifts[-1] += 5.0
    arrays |= {"fresh_ps": fresh, "aged_ps": fresh + shifts, "start_ps": fresh}
    return arrays


def row_of(arrays, draw, entry, kind="delay"):
    found = np.flatnonzero((arrays["run_vector"] == draw) & (arrays["run_entry"] == entry).all(axis=1)
                           & (arrays["run_class"] == records.CLASS_NUMBER[kind])
                           & (arrays["run_kind"] == records.KINDS.index("check")))
    assert len(found) == 1
    return found[0]


def test_rules_rebuild_a_separable_shift():
    arrays = check_arrays()
    records.check_runs(arrays, 2)
    found = rule_check(np.zeros((2, 3)), arrays, GRIDS, OPTIONS)
    assert set(found) == {"delay", "constraint"}
    assert found["delay"]["cross"]["modelled"] == 13
    assert found["delay"]["cross"]["judged"] == 34
    assert found["delay"]["spline"]["modelled"] == 16
    assert found["delay"]["spline"]["judged"] == 31
    assert list(found["constraint"]["cross"]["tables"]) == list(surrogate.CLASS_TABLES["constraint"])
    for options in found.values():
        for figures in options.values():
            for item in figures["tables"].values():
                assert item["worst_ps"] < 1e-9


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_error_of_the_cross(first, second):
    arrays = check_arrays()
    arrays["aged_ps"][row_of(arrays, 1, (0, 6)), 1] += first
    arrays["aged_ps"][row_of(arrays, 0, (6, 0)), 1] += second
    tables = rule_check(np.zeros((2, 3)), arrays, GRIDS, OPTIONS)["delay"]["cross"]["tables"]
    assert tables["cell_fall"]["worst_ps"] == pytest.approx(0.3)
    assert tables["cell_fall"]["rms_ps"] == pytest.approx(np.sqrt((0.09 + 0.04) / (2 * 34)))
    for table in ("cell_rise", "rise_transition", "fall_transition"):
        assert tables[table]["worst_ps"] < 1e-9


@pytest.mark.parametrize("kind, entry", [("delay", (0, 0)), ("delay", (3, 5)), ("constraint", (6, 6))])
def test_a_missing_check_entry_fails(kind, entry):
    arrays = check_arrays()
    keep = np.ones(len(arrays["run_vector"]), dtype=bool)
    keep[row_of(arrays, 1, entry, kind)] = False
    arrays = {key: value[keep] for key, value in arrays.items()}
    with pytest.raises(FlowError, match=f"miss {kind} entry \\({entry[0]}, {entry[1]}\\)"):
        rule_check(np.zeros((2, 3)), arrays, GRIDS, OPTIONS)


def test_lines():
    found = lines(rule_check(np.zeros((2, 3)), check_arrays(), GRIDS, OPTIONS))
    assert found[0] == "delay rule cross: 13 modelled entries, judged at 34 unmodelled, worst 0.000 ps"
    assert found[1].split() == ["cell_rise", "RMS", "0.000", "ps,", "worst", "0.000", "ps"]
    assert len(found) == 3 * 5


def test_no_check_draws_or_a_doubled_one_fails():
    arrays = check_arrays()
    keep = arrays["run_class"] != records.CLASS_NUMBER["constraint"]
    with pytest.raises(FlowError, match="no check draws of the constraint tables"):
        rule_check(np.zeros((2, 3)), {key: value[keep] for key, value in arrays.items()}, GRIDS, OPTIONS)
    doubled = {key: np.concatenate([value, value[:1]]) for key, value in arrays.items()}
    with pytest.raises(FlowError, match="check draw twice at one entry"):
        rule_check(np.zeros((2, 3)), doubled, GRIDS, OPTIONS)
    with pytest.raises(FlowError, match="no joining rule of the constraint tables"):
        rule_check(np.zeros((2, 3)), arrays, GRIDS, {"delay": OPTIONS["delay"]})


def test_a_rule_of_every_seen_entry_is_judged_by_leaving_each_out():
    arrays = check_arrays()
    options = {"delay": {"neighbours": {"rule": "neighbours"}}, "constraint": {"cross": {"rule": "cross"}}}
    figures = rule_check(np.zeros((2, 3)), arrays, GRIDS, options)["delay"]["neighbours"]
    # interior entries whose eight neighbours avoid (1, 5) and (5, 1)
    assert figures["modelled"] == 47 and figures["left_out"] and figures["judged"] == 25 - 2 * 4
    assert max(item["worst_ps"] for item in figures["tables"].values()) < 1e-9

    # a bump at (3, 3) is seen there and at each entry that leans on it
    arrays["aged_ps"][row_of(arrays, 0, (3, 3)), 0] += 0.4
    tables = rule_check(np.zeros((2, 3)), arrays, GRIDS, options)["delay"]["neighbours"]["tables"]
    assert tables["cell_rise"]["worst_ps"] == pytest.approx(0.4)
