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


# (offset ps, margin) of the captures of a hold_fall search of DFFHQNx1 at (4, 4), constrained and related slews
# of 80 ps, with M14 alone at its 99th percentile (73.2 mV), started 15.5 ps below its crossing. The output did not
# switch below 5.5 ps. Without the bracket's middle the search crept from 5.57 to 8.13 ps in 0.1 to 0.2 ps steps
# and stopped at its round limit.
MEASURED = [(5.5004, 0.16830), (5.5716, 0.15965), (5.6716, 0.14856), (5.7742, 0.13825), (5.8742, 0.12903),
            (6.0018, 0.11839), (6.1018, 0.11069), (6.2455, 0.10067), (6.3455, 0.09421), (6.4948, 0.08534),
            (6.5948, 0.07982), (6.7410, 0.07241), (6.8410, 0.06763), (6.9756, 0.06167), (7.0756, 0.05741),
            (7.1939, 0.05271), (7.2939, 0.04890), (7.3938, 0.04519), (7.4938, 0.04166), (7.5770, 0.03878),
            (7.6770, 0.03552), (7.7441, 0.03343), (7.8441, 0.03030), (7.8958, 0.02873), (7.9958, 0.02581),
            (8.0337, 0.02470), (8.1337, 0.02192), (15.8386, -0.07523), (15.9386, -0.07580), (26.2769, -0.10437),
            (26.3769, -0.10440), (39.1004, -0.10322)]


def measured(offset):
    """The measured margins, linear between captures."""
    if offset < MEASURED[0][0] * PS:
        return Outcome(False)
    for (low, below), (high, above) in zip(MEASURED, MEASURED[1:]):
        if offset <= high * PS:
            margin = below + (offset / PS - low) / (high - low) * (above - below)
            return Outcome(margin <= 0, margin)
    return Outcome(True, MEASURED[-1][1])


def test_a_flat_pushout_from_a_far_start_closes_within_the_round_limit():
    # the crossing of the line between the captures at 8.1337 and 15.8386 ps
    threshold = (8.1337 + 0.02192 / (0.02192 + 0.07523) * (15.8386 - 8.1337)) * PS
    search = Crossing("entry", [-5.6996 * PS, -5.5996 * PS])
    rounds = drive(search, measured)
    assert rounds <= 10
    assert abs(search.value - threshold) <= 0.001 * PS
