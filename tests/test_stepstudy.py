import math

import pytest

from ilex import FlowError
from ilex.characterise import stepstudy
from ilex.characterise.delay import Edge
from ilex.characterise.stepstudy import Measured, Verdict

PS = 1e-12


def entry(delay=60.0, constraint=10.0, **extra):
    figures = {"rise delay 0.72 fF": delay * PS, "rise slew 0.72 fF": 18.0 * PS}
    constraints = {"setup rise": constraint * PS, "hold fall": 17.0 * PS}
    return Measured(figures, constraints, **extra)


def holds(reference, candidate):
    """Whether the delays and slews hold, and whether the constraints hold."""
    verdict = stepstudy.judge("case", 1 * PS, reference, candidate)
    return verdict.figures_hold, verdict.constraints_hold


# delay and slew: 0.05 ps below 25 ps, 0.2 % above it

@pytest.mark.parametrize("reference, candidate, expected", [
    (20.0, 20.0499, True),
    (20.0, 20.0501, False),
    (20.0, 19.9501, True),
    (20.0, 19.9499, False),
    (20.0499, 20.0, True),
    (20.0501, 20.0, False),
    (19.9501, 20.0, True),
    (19.9499, 20.0, False),
])
def test_figure_floor(reference, candidate, expected):
    assert holds(entry(delay=reference), entry(delay=candidate)) == (expected, True)


@pytest.mark.parametrize("reference, candidate, expected", [
    (100.0, 100.199, True),
    (100.0, 100.201, False),
    (100.0, 99.801, True),
    (100.0, 99.799, False),
    (100.199, 100.0, True),
    (100.201, 100.0, False),
    (99.801, 100.0, True),
    (99.799, 100.0, False),
])
def test_figure_share(reference, candidate, expected):
    assert holds(entry(delay=reference), entry(delay=candidate)) == (expected, True)


@pytest.mark.parametrize("reference, candidate, expected", [
    (10.0, 10.0499, True),
    (10.0, 10.0501, False),
    (10.0, 9.9501, True),
    (10.0, 9.9499, False),
    (10.0499, 10.0, True),
    (10.0501, 10.0, False),
    (9.9501, 10.0, True),
    (9.9499, 10.0, False),
    # no share for constraints, so a large one gets the same 0.05 ps
    (100.0, 100.0501, False),
    (-100.0, -100.0501, False),
])
def test_constraint_floor(reference, candidate, expected):
    assert holds(entry(constraint=reference), entry(constraint=candidate)) == (True, expected)


def test_worst_in_both_orders():
    reference = entry()
    low = {"rise delay 0.72 fF": 60.01 * PS, "rise slew 0.72 fF": 18.03 * PS}
    high = dict(reversed(list(low.items())))
    for figures in (low, high):
        verdict = stepstudy.judge("case", 1 * PS, reference, Measured(figures, dict(reference.constraints)))
        assert verdict.worst_figure[0] == "rise slew 0.72 fF"
        assert verdict.worst_figure[1] == pytest.approx(0.03 * PS)
    constraints = {"setup rise": 10.04 * PS, "hold fall": 17.01 * PS}
    for ordered in (constraints, dict(reversed(list(constraints.items())))):
        verdict = stepstudy.judge("case", 1 * PS, reference, Measured(dict(reference.figures), ordered))
        assert verdict.worst_constraint[0] == "setup rise"


# pick

def verdicts(pairs):
    return [Verdict(step * PS, passed, passed) for step, passed in pairs]


def test_pick_largest_run_of_holding_steps():
    pairs = [(0.2, True), (0.5, True), (1, True), (2, False), (3, True)]
    assert stepstudy.pick(5 * PS, verdicts(pairs), "figures") == 1 * PS
    assert stepstudy.pick(5 * PS, verdicts(reversed(pairs)), "figures") == 1 * PS


def test_failing_smaller_step_blocks_larger():
    pairs = [(0.2, True), (0.5, False), (1, True), (2, True), (8, True)]
    assert stepstudy.pick(5 * PS, verdicts(pairs), "figures") == 0.2 * PS
    assert stepstudy.pick(5 * PS, verdicts(reversed(pairs)), "figures") == 0.2 * PS


def test_unequal_lists_in_both_orders():
    pairs = [(3, True), (0.2, True), (8, False), (1, True), (5, True), (0.5, True), (2, True)]
    orders = (pairs, list(reversed(pairs)), sorted(pairs))
    assert {stepstudy.pick(40 * PS, verdicts(order), "figures") for order in orders} == {5 * PS}
    shorter = [(2, True), (0.5, True)]
    for order in (shorter, list(reversed(shorter))):
        assert stepstudy.pick(40 * PS, verdicts(order), "figures") == 2 * PS


def test_none_holding_names_the_slew():
    with pytest.raises(FlowError, match="slew 320 ps: no candidate step holds"):
        stepstudy.pick(320 * PS, verdicts([(0.2, False), (0.5, True)]), "figures")
    with pytest.raises(FlowError, match="slew 40 ps: no candidate step holds"):
        stepstudy.pick(40 * PS, [], "figures")


def test_each_kind_picks_its_own_step():
    # delays hold to 1 ps and constraints to 2 ps, in either order of the list
    found = [Verdict(step * PS, step <= 1, step <= 2) for step in (0.2, 0.5, 1, 1.5, 2, 3)]
    for order in (found, list(reversed(found))):
        assert stepstudy.pick(5 * PS, order, "figures") == 1 * PS
        assert stepstudy.pick(5 * PS, order, "constraints") == 2 * PS
    with pytest.raises(FlowError, match="slew 5 ps: no candidate step holds the constraint bound"):
        stepstudy.pick(5 * PS, [Verdict(0.2 * PS, True, False)], "constraints")


def test_step_judged_twice():
    with pytest.raises(FlowError, match="judged twice"):
        stepstudy.pick(5 * PS, verdicts([(0.2, True), (0.2, False)]), "figures")


# failed runs and missing figures

def test_failed_run_fails_the_candidate():
    verdict = stepstudy.judge("case", 0.2 * PS, entry(), entry(failures=["ngspice failed on deck.sp: timestep too small"]))
    assert verdict.figures_hold is False and verdict.constraints_hold is False
    assert verdict.failures == ["ngspice failed on deck.sp: timestep too small"]
    smallest = Verdict(0.2 * PS, False, False, failures=verdict.failures)
    with pytest.raises(FlowError, match="slew 5 ps"):
        stepstudy.pick(5 * PS, [smallest] + verdicts([(0.5, True), (1, True)]), "constraints")


def test_failed_reference_is_an_error():
    with pytest.raises(FlowError, match="reference run failed"):
        stepstudy.judge("case", 0.2 * PS, entry(failures=["ngspice failed"]), entry())


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_missing_figure(side):
    short = entry()
    del short.figures["rise slew 0.72 fF"]
    sides = {"reference": entry(), "candidate": entry(), side: short}
    with pytest.raises(FlowError, match="rise slew 0.72 fF"):
        stepstudy.judge("case", 1 * PS, sides["reference"], sides["candidate"])


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_missing_constraint(side):
    short = entry()
    del short.constraints["hold fall"]
    sides = {"reference": entry(), "candidate": entry(), side: short}
    with pytest.raises(FlowError, match="hold fall"):
        stepstudy.judge("case", 1 * PS, sides["reference"], sides["candidate"])


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "60p"])
def test_garbled_figure(value):
    garbled = entry()
    garbled.figures["rise delay 0.72 fF"] = value
    with pytest.raises(FlowError, match="not a number"):
        stepstudy.judge("case", 1 * PS, entry(), garbled)
    with pytest.raises(FlowError, match="not a number"):
        stepstudy.judge("case", 1 * PS, garbled, entry())


def test_empty_reference():
    with pytest.raises(FlowError, match="no figures"):
        stepstudy.judge("case", 1 * PS, Measured({}, {}), Measured({}, {}))


# gathering pool results

def test_gather_keeps_failures_and_cpu():
    slew = 40 * PS
    results = [
        (("delay", 1 * PS, slew, ("", 0.72e-15)), ({"rise": Edge(60 * PS, 18 * PS), "fall": Edge(59 * PS, 19 * PS)},
                                                   None, 4.0)),
        (("delay", 1 * PS, slew, ("D to Q", 0.72e-15)), ({"rise": Edge(30 * PS, 16 * PS),
                                                         "fall": Edge(31 * PS, 17 * PS)}, None, 2.0)),
        (("constraint", 1 * PS, slew, None), ({"values": {"setup rise": 9.5 * PS}, "captures": {"setup rise": 9},
                                               "relaxed": {"rise": 60 * PS}, "rounds": 9}, None, 30.0)),
        (("delay", 2 * PS, slew, ("", 0.72e-15)), (None, "ngspice failed on deck.sp", 1.0)),
    ]
    measured, records = stepstudy.gather(results, (1 * PS, 2 * PS), [slew])
    assert measured[(1 * PS, slew)].figures["fall delay 0.72 fF"] == 59 * PS
    assert measured[(1 * PS, slew)].figures["D to Q fall delay 0.72 fF"] == 31 * PS
    assert measured[(1 * PS, slew)].constraints == {"setup rise": 9.5 * PS}
    assert measured[(1 * PS, slew)].seconds == pytest.approx(36.0)
    assert records[(1 * PS, slew)][1]["arc"] == "D to Q"
    assert measured[(2 * PS, slew)].failures == ["ngspice failed on deck.sp"]
    assert measured[(2 * PS, slew)].seconds is None
    assert records[(2 * PS, slew)][0]["failure"] == "ngspice failed on deck.sp"


def test_studied_arcs_take_the_first_of_each_timing_type():
    from ilex import cells
    assert [(label, arc.timing_type) for label, arc in stepstudy.studied_arcs(cells.DLLx1)] == [
        ("", "falling_edge"), ("D to Q", "combinational")]
    assert len(stepstudy.studied_arcs(cells.SDFLx1)) == 1
    assert [label for label, _ in stepstudy.studied_arcs(cells.ICGx2)] == [""]


def test_reference_starts_at_the_finest_candidate():
    slew = 5 * PS
    def run(step, value):
        return (("constraint", step * PS, slew, None), ({"values": {"setup rise": value * PS}}, None, 1.0))
    failed = (("constraint", 0.2 * PS, slew, None), (None, "ngspice failed", 1.0))
    for results in ([run(1, 9.7), run(0.5, 9.6)], [run(0.5, 9.6), run(1, 9.7)], [failed, run(1, 9.7), run(0.5, 9.6)]):
        assert stepstudy.finest_values(results, slew) == {"setup rise": 9.6 * PS}
