import numpy as np
import pytest

from ilex import FlowError, gates
from ilex.gates import Comparison

FLOORS = {"delay": 0.05, "constraint": 0.1}


def delay(simulated, predicted, fresh=80.0, run="000 held 0", entry=(1, 5), table="cell_rise"):
    return Comparison(run, entry, table, fresh, simulated, predicted)


# Value gate: 5 % or 2 ps for delays and slews, 3 ps for setup and hold

@pytest.mark.parametrize("simulated, error, passed", [
    (100.0, 5.0, True), (100.0, 5.001, False),
    (20.0, 2.0, True), (20.0, 2.001, False),
])
def test_value_gate_of_a_delay(simulated, error, passed):
    assert delay(simulated, simulated + error, fresh=10.0).passed("value", FLOORS) == passed
    assert delay(simulated, simulated - error, fresh=10.0).passed("value", FLOORS) == passed


@pytest.mark.parametrize("error, passed", [(3.0, True), (3.001, False)])
def test_value_gate_of_a_constraint(error, passed):
    # 5 % of 200 ps would allow 10 ps; setup and hold keep their 3 ps
    item = delay(200.0, 200.0 + error, fresh=190.0, table="setup_rise")
    assert item.passed("value", FLOORS) == passed


# Shift gate: 10 % of the simulated shift or the class's noise floor

@pytest.mark.parametrize("shift, error, table, passed", [
    (10.0, 1.0, "cell_fall", True), (10.0, 1.001, "cell_fall", False),
    (-10.0, 1.0, "hold_fall", True), (-10.0, 1.001, "hold_fall", False),
    (0.2, 0.05, "rise_transition", True), (0.2, 0.0501, "rise_transition", False),
    (0.2, 0.0999, "setup_fall", True), (0.2, 0.1001, "setup_fall", False),
])
def test_shift_gate(shift, error, table, passed):
    item = Comparison("000 held 1", (5, 1), table, 50.0, 50.0 + shift, 50.0 + shift + error)
    assert item.passed("shift", FLOORS) == passed


def test_shift_gate_catches_a_doubled_or_flipped_shift():
    for predicted in (2 * 4.0, -4.0):
        assert not Comparison("r", (1, 5), "cell_rise", 80.0, 84.0, 80.0 + predicted).passed("shift", FLOORS)


# Worst per table

@pytest.mark.parametrize("gate", gates.GATES)
def test_worst_in_both_orders(gate):
    small = delay(100.0, 100.2, run="000 held 0")
    large = delay(100.0, 101.5, run="001 held 0")
    other = delay(50.0, 50.1, run="000 held 0", table="setup_rise", fresh=49.0)
    for order in ([small, large, other], [other, large, small]):
        found = gates.worst(order, gate, FLOORS)
        assert found["cell_rise"] is large
        assert found["setup_rise"] is other


def test_worst_ranks_by_share_of_the_bound():
    # 1.9 ps of a 2 ps bound is worse than 4 ps of a 10 ps bound
    near = delay(20.0, 21.9, run="001 held 1")
    far = delay(200.0, 204.0, run="000 held 1")
    for order in ([near, far], [far, near]):
        assert gates.worst(order, "value", FLOORS)["cell_rise"] is near


def test_worst_tie_takes_the_first_run():
    first = delay(100.0, 101.0, run="000 held 0")
    second = delay(100.0, 101.0, run="001 held 0")
    for order in ([first, second], [second, first]):
        assert gates.worst(order, "value", FLOORS)["cell_rise"] is first


@pytest.mark.parametrize("comparisons, gate, message", [
    ([], "value", "has no comparisons"),
    ([delay(100.0, np.nan)], "value", "not a number"),
    ([delay(np.inf, 100.0)], "shift", "not a number"),
    ([delay(100.0, 100.0)], "slack", "not one of"),
])
def test_worst_refuses(comparisons, gate, message):
    with pytest.raises(FlowError, match=message):
        gates.worst(comparisons, gate, FLOORS)


def test_floors_at_their_limits():
    floors = {"delay": float(np.nextafter(0.0, 1.0)), "constraint": float(np.nextafter(1.0, 0.0))}
    assert gates.check_floors(floors) is floors
    # a floor of 0 would make the shift gate's bound 0 where a shift is 0
    with pytest.raises(FlowError, match="delay 0.0"):
        gates.check_floors({"delay": 0.0, "constraint": 0.05})


@pytest.mark.parametrize("floors, message", [
    ({}, "exactly a delay and a constraint"),
    ({"delay": 0.05}, "exactly a delay and a constraint"),
    ({"delay": 0.05, "constraint": 0.1, "slew": 0.1}, "exactly a delay and a constraint"),
    ({"delay": 0.05, "constraint": -0.01}, "constraint -0.01"),
    ({"delay": 0.05, "constraint": 1.0}, "constraint 1.0"),
    ({"delay": "0.05", "constraint": 0.1}, "delay '0.05'"),
    ({"delay": np.nan, "constraint": 0.1}, "delay nan"),
    ([0.05, 0.1], "exactly a delay and a constraint"),
])
def test_floors_refused(floors, message):
    with pytest.raises(FlowError, match=message):
        gates.check_floors(floors)
