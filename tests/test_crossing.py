import math

import pytest

from ilex import FlowError
from ilex.characterise.capture import Outcome
from ilex.characterise.search import DOUBLINGS, EXTRA, RESOLUTION, Crossing

PS = 1e-12


def curved(threshold, floor=None):
    """A push-out margin that falls ever more slowly past threshold, like a flip-flop's near its setup time,
    with no output switch at all below floor."""
    def outcome(offset):
        if floor is not None and offset <= floor:
            return Outcome(False)
        margin = 0.2 * (math.exp(-(offset - threshold) / (1.5 * PS)) - 1)
        return Outcome(margin <= 0, margin)
    return outcome


def drive(search, outcome):
    rounds = 0
    while not search.done:
        rounds += 1
        for offset in search.wanted():
            search.record(offset, outcome(offset))
    return rounds


# Value and rounds

@pytest.mark.parametrize("error", [-1.0, -0.3, -0.05, 0.0, 0.2, 0.9])
def test_value_from_a_prediction(error):
    threshold = 3.217 * PS
    guess = threshold + error * PS
    search = Crossing("entry", [guess - 0.25 * PS, guess + 0.25 * PS])
    rounds = drive(search, curved(threshold))
    assert abs(search.value - threshold) < 0.005 * PS
    assert rounds <= 4
    failing = max(offset for offset, outcome in search.outcomes.items() if not outcome.passed)
    passing = min(offset for offset, outcome in search.outcomes.items() if outcome.passed)
    assert failing < threshold < passing
    assert passing - failing <= RESOLUTION * (1 + 1e-9)


@pytest.mark.parametrize("threshold", [8 * PS, -8 * PS])
def test_steps_outward_to_a_far_crossing(threshold):
    search = Crossing("entry", [-0.25 * PS, 0.25 * PS])
    drive(search, curved(threshold))
    assert abs(search.value - threshold) < 0.005 * PS
    assert 1 <= search.outward <= DOUBLINGS


def test_never_closes():
    search = Crossing("entry", [-0.25 * PS, 0.25 * PS])
    with pytest.raises(FlowError, match="bracket never closes"):
        drive(search, lambda offset: Outcome(False))


def test_failing_end_without_pushout():
    # the output never switches below the crossing, so no margin is known on the failing side
    threshold = 1.234 * PS
    search = Crossing("entry", [0.0, 2 * PS])
    drive(search, curved(threshold, floor=threshold))
    assert search.value == min(offset for offset, outcome in search.outcomes.items() if outcome.passed)
    assert threshold <= search.value <= threshold + RESOLUTION
    assert search.extra_used == EXTRA


def test_round_limit_just_reached_and_past():
    threshold = 3.217 * PS
    guess = [threshold - 2 * PS, threshold + 2 * PS]
    needed = drive(Crossing("entry", guess), curved(threshold))
    drive(Crossing("entry", guess, rounds=needed), curved(threshold))
    with pytest.raises(FlowError, match=f"still open after {needed - 1} transients"):
        drive(Crossing("entry", guess, rounds=needed - 1), curved(threshold))


# Garbled input

def test_no_offsets():
    with pytest.raises(FlowError, match="no starting offsets"):
        Crossing("entry", [])


def test_passing_below_failing():
    search = Crossing("entry", [0.0, 1 * PS])
    search.record(0.0, Outcome(True, -0.01))
    with pytest.raises(FlowError, match="passes at 0.000 ps but fails at 1.000 ps"):
        search.record(1 * PS, Outcome(False, 0.01))


def test_value_before_the_end():
    search = Crossing("entry", [0.0, 1 * PS])
    with pytest.raises(FlowError, match="has not ended"):
        search.value


def test_offset_recorded_twice():
    search = Crossing("entry", [0.0, 1 * PS])
    search.record(0.0, Outcome(False, 0.02))
    with pytest.raises(FlowError, match="simulated twice"):
        search.record(0.0, Outcome(False, 0.02))
