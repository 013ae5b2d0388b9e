import numpy as np
import pytest

from ilex import FlowError, quantilerank
from ilex.gates import Comparison

FLOORS = {"delay": 0.0178, "constraint": 0.0467}


def test_nearest_ranks_straddle_the_quantile():
    values = np.random.default_rng(4).permutation(np.arange(1001.0))
    found = quantilerank.nearest_ranks(values, 0.99, 3)
    assert sorted(values[found].tolist()) == [989.0, 990.0, 991.0]
    found = quantilerank.nearest_ranks(values, 0.01, 3)
    assert sorted(values[found].tolist()) == [9.0, 10.0, 11.0]


def test_nearest_ranks_come_in_rank_order_in_either_sense():
    values = np.array([5.0, 1.0, 4.0, 2.0, 3.0])
    assert values[quantilerank.nearest_ranks(values, 0.75, 2)].tolist() == [3.0, 4.0]
    assert (-values)[quantilerank.nearest_ranks(-values, 0.75, 2)].tolist() == [-3.0, -2.0]


def test_nearest_ranks_refuse_garbled_input():
    with pytest.raises(FlowError, match="at least as many"):
        quantilerank.nearest_ranks(np.arange(2.0), 0.9, 3)
    with pytest.raises(FlowError, match="finite"):
        quantilerank.nearest_ranks(np.array([1.0, np.nan, 2.0, 3.0]), 0.9, 3)
    with pytest.raises(FlowError, match="outside"):
        quantilerank.nearest_ranks(np.arange(10.0), 1.0, 3)


def pick(table, tail, draw, predicted):
    return quantilerank.Pick("case", "held 0", "cpe", table, tail, draw, predicted)


def test_library_entry_is_judged_on_its_own_runs_and_the_surrogate_elsewhere():
    picks = [pick("setup_fall", "upper", 1, 10.0), pick("setup_fall", "upper", 2, 1.0)]
    roles = [("tt-case-cpe-late", "setup_fall", "upper", 9.9, [0])]
    fresh = {"setup_fall": np.full((7, 7), 20.0)}
    found = quantilerank.judged(picks, [30.5, 21.0], roles, fresh, (5, 1))
    value = [(number, item) for gate, number, item in found if gate == "value"]
    shift = [(number, item) for gate, number, item in found if gate == "shift"]
    assert [number for number, _ in value] == [0, 1] and [number for number, _ in shift] == [0, 1]
    assert value[0][1].predicted == pytest.approx(29.9) and value[0][1].run.startswith("tt-case-cpe-late")
    assert value[1][1].predicted == pytest.approx(21.0)
    assert shift[0][1].predicted == pytest.approx(30.0)


def test_the_fault_tables_runs_at_one_minus_q_are_judged_by_neither_gate():
    picks = [pick("setup_fall", "upper", 1, 10.0), pick("setup_fall", "lower", 2, 1.0)]
    fresh = {"setup_fall": np.full((7, 7), 20.0)}
    found = quantilerank.judged(picks, [30.5, 25.0], [], fresh, (5, 1))
    assert sorted({number for _, number, _ in found}) == [0]


def test_wrong_tail_view_misses_where_the_spread_is_wide():
    """A late entry taken at 1 - q against runs near rank q: the spread, above twice the bound, shows."""
    right = Comparison("late", (5, 1), "setup_fall", 20.0, 40.3, 40.0)
    wrong = Comparison("late", (5, 1), "setup_fall", 20.0, 40.3, 19.5)
    assert right.passed("value", FLOORS) and not wrong.passed("value", FLOORS)


def test_misses_of_a_left_out_table_are_listed_and_of_a_written_one_fail():
    picks = [quantilerank.Pick("gated-idle", "held 0", "cpe", "hold_rise", "upper", 1, 2.0),
             quantilerank.Pick("ten-year-always-on", "enabled", "cpe", "setup_fall", "upper", 2, -0.58)]
    fresh = {"hold_rise": np.full((7, 7), 10.0), "setup_fall": np.full((7, 7), 25.0)}
    comparisons = quantilerank.judged(picks, [12.3, 24.66], [], fresh, (5, 1))
    failing, listed = quantilerank.misses(comparisons, picks, {("ten-year-always-on", "setup_fall")}, FLOORS)
    assert [(gate, item.table) for gate, item in failing] == [("shift", "hold_rise")]
    assert [(gate, item.table) for gate, item in listed] == [("shift", "setup_fall")]
    failing, listed = quantilerank.misses(comparisons, picks, set(), FLOORS)
    assert len(failing) == 2 and not listed

    # the shift gate's floor, just inside and just past
    small = [quantilerank.Pick("gated-idle", "held 0", "cpe", "hold_rise", "upper", 3, 0.1)]
    inside = quantilerank.judged(small, [10.1 - 0.0466], [], fresh, (5, 1))
    assert quantilerank.misses(inside, small, set(), FLOORS) == ([], [])
    past = quantilerank.judged(small, [10.1 - 0.0468], [], fresh, (5, 1))
    assert [gate for gate, _ in quantilerank.misses(past, small, set(), FLOORS)[0]] == ["shift"]


def test_written_tables_are_picked_at_q_only_and_the_fault_table_at_both_tails():
    values = np.arange(1001.0)
    upper = quantilerank.picks_for(values, "gated-idle", "held 0", "cpe", "cell_fall", 0.99, 3)
    assert {pick.tail for pick in upper} == {"upper"} and sorted(pick.predicted_ps for pick in upper) == [
        989.0, 990.0, 991.0]
    both = quantilerank.picks_for(values, "ten-year-always-on", "enabled", "cpe", "setup_fall", 0.99, 3,
                                  ("upper", "lower"))
    assert sorted(pick.predicted_ps for pick in both if pick.tail == "lower") == [9.0, 10.0, 11.0]
    assert len(both) == 6
