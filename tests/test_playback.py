import numpy as np
import pytest
from scipy import special

from ilex import FlowError, playback
from ilex.ageing.shifts import cpe_cdf, cpe_survival, cpe_tail_point
from ilex.playback import TABLE_TOLERANCE, Marginals, netlist_text, solve

ETA = np.array([4.6e-3, 3.0e-3, 5.0e-3])
N_T = np.array([8.0, 2.0, 0.5])
GAINS = np.array([[0.8, 0.3, 0.1],
                  [0.1, 0.5, 0.9]])


def linear(gains):
    return lambda shifts_mv: shifts_mv @ np.asarray(gains).T


def column(values):
    return np.asarray(values, dtype=float)[:, np.newaxis]


def bracketed(function, x, probability, rising=True):
    """True when the probability lies between function at x(1 -+ TABLE_TOLERANCE)."""
    low, high = function(x * (1 - TABLE_TOLERANCE)), function(x * (1 + TABLE_TOLERANCE))
    return low <= probability <= high if rising else high <= probability <= low


# Marginals

def test_normal_and_mean_marginals():
    z = np.array([[-2.0, 0.0, 1.5], [3.0, -0.5, 0.0]])
    normal = Marginals("normal", ETA, N_T).shifts(z)
    assert np.allclose(normal, ETA * N_T + ETA * np.sqrt(2 * N_T) * z, rtol=1e-14, atol=0)
    assert np.array_equal(Marginals("mean", ETA, N_T).shifts(z), np.tile(ETA * N_T, (2, 1)))


def test_cpe_below_the_atom_is_zero():
    eta, n_t = 4.6e-3, 0.5
    atom = special.ndtri(np.exp(-n_t))
    marginals = Marginals("cpe", [eta], [n_t])
    assert np.array_equal(marginals.shifts(column([-7.0, 0.0, atom - 1e-9]))[:, 0], [0.0, 0.0, 0.0])
    assert marginals.shifts(column([atom + 1e-3]))[0, 0] > 0


def test_cpe_upper_tail_matches_the_tail_point():
    eta, n_t = 4.6e-3, 8.0
    found = Marginals("cpe", [eta], [n_t]).shifts(column([3.0, 5.5]))[:, 0]
    exact = [cpe_tail_point(float(special.ndtr(-z)), eta, n_t) for z in (3.0, 5.5)]
    assert np.allclose(found, exact, rtol=TABLE_TOLERANCE, atol=0)


@pytest.mark.parametrize("n_t", [0.5, 8.0])
def test_cpe_off_grid_and_last_interval(n_t):
    eta = 4.6e-3
    marginals = Marginals("cpe", [eta], [n_t])
    points = marginals.tables[0][0]

    # halfway between table points, above the atom
    middles = (points[:-1] + points[1:]) / 2
    for z in middles[np.linspace(1, len(middles) - 2, 7).astype(int)]:
        x = marginals.shifts(column([z]))[0, 0]
        assert bracketed(lambda value: cpe_cdf(value, eta, n_t), x, special.ndtr(z))

    # The tail there is near 1e-12, which the distribution function cannot resolve, so the survival is compared.
    z = middles[-1]
    x = marginals.shifts(column([z]))[0, 0]
    assert bracketed(lambda value: cpe_survival(value, eta, n_t), x, special.ndtr(-z), rising=False)


@pytest.mark.parametrize("method, eta, n_t", [
    ("median", ETA, N_T),
    ("normal", ETA[:2], N_T),
    ("cpe", [4.6e-3, 0.0, 5e-3], N_T),
    ("normal", ETA, [8.0, -1.0, 1.0]),
    ("cpe", ETA, [8.0, np.nan, 1.0]),
])
def test_marginals_refuse_bad_input(method, eta, n_t):
    with pytest.raises(FlowError):
        Marginals(method, eta, n_t)


def test_marginals_refuse_wrong_shape_of_z():
    with pytest.raises(FlowError, match="shape"):
        Marginals("normal", ETA, N_T).shifts(np.zeros((2, 4)))


# Solve

def test_one_target_reaches_the_nearer_edge():
    marginals = Marginals("normal", ETA, N_T)
    gains = GAINS[:1]
    solution = solve(linear(gains), [60.0], marginals)

    # The prediction is linear in z, so the least-norm point lies on the slab's edge nearer z = 0, which is handed
    # to SLSQP a share MARGIN of its width inside.
    base = gains @ (1e3 * ETA * N_T)
    row = gains[0] * 1e3 * ETA * np.sqrt(2 * N_T)
    exact = row * (60.0 - 0.1 * 60.0 * (1 - playback.MARGIN) - base) / (row @ row)
    assert solution.met
    assert np.allclose(solution.z, exact, rtol=1e-4, atol=1e-6)


def test_two_targets_beat_an_exact_hit():
    marginals = Marginals("normal", ETA, N_T)
    targets = np.array([50.0, 25.0])
    solution = solve(linear(GAINS), targets, marginals)
    hit = np.linalg.pinv(GAINS * 1e3 * ETA * np.sqrt(2 * N_T)) @ (targets - GAINS @ (1e3 * ETA * N_T))
    assert solution.met and (solution.share <= 0.10).all()
    assert np.allclose(solution.gap_ps, solution.predicted_ps - targets)
    assert solution.z @ solution.z <= hit @ hit
    assert np.array_equal(solve(linear(GAINS), targets, marginals).z, solution.z)


def test_cpe_solve_meets_its_targets():
    solution = solve(linear(GAINS), [20.0, 12.0], Marginals("cpe", ETA, N_T))
    assert solution.met
    assert (solution.shifts_v >= 0).all()


def test_conflicting_targets_report_the_gap():
    solution = solve(linear([GAINS[0], GAINS[0]]), [40.0, 80.0], Marginals("normal", ETA, N_T))
    assert not solution.met

    # The least overshoot puts both targets a third away (53.3 ps).
    assert np.allclose(solution.share, [1 / 3, 1 / 3], rtol=1e-4)


@pytest.mark.parametrize("ratio, met", [(1.1 - 1e-6, True), (1.1 + 1e-6, False)])
def test_met_flag_at_the_limit(ratio, met):
    predicted = float(GAINS[0] @ (1e3 * ETA * N_T))
    solution = solve(linear(GAINS[:1]), [predicted / ratio], Marginals("mean", ETA, N_T))
    assert solution.met is met
    assert np.array_equal(solution.z, np.zeros(3))


def test_zero_target_needs_zero_gap():
    solution = solve(lambda shifts_mv: np.zeros((len(shifts_mv), 2)), [0.0, 1.0], Marginals("mean", ETA, N_T))
    assert np.array_equal(solution.share, [0.0, 1.0]) and not solution.met


@pytest.mark.parametrize("predict, targets", [
    (linear(GAINS), [60.0]),
    (linear(GAINS), [60.0, 80.0, 90.0]),
    (lambda shifts_mv: np.full((len(shifts_mv), 2), np.nan), [60.0, 80.0]),
    (lambda shifts_mv: shifts_mv @ GAINS.T, [60.0, np.inf]),
    (lambda shifts_mv: (shifts_mv @ GAINS.T)[0], [60.0, 80.0]),
])
def test_solve_refuses_garbled_input(predict, targets):
    with pytest.raises(FlowError):
        solve(predict, targets, Marginals("normal", ETA, N_T))


# Netlist

WRAPPED = """* CELL with a threshold-shift source at every gate
.subckt CHILD vss 1 2
r1 1 2 1.5
.ends
.subckt CELL VSS VDD A Y dvth_m0=0 dvth_m1=0
+ dvth_m10=0
Vbti_M0 A A_bti_M0 dc {1*dvth_m0}
NM0 Y A_bti_M0 VSS VSS nmos_rvt l=2e-08 nfin=2
Vbti_M1 A A_bti_M1 dc {-1*dvth_m1}
NM1 Y A_bti_M1 VDD VDD pmos_rvt l=2e-08 nfin=2
Vbti_M10 A A_bti_M10 dc {-1*dvth_m10}
NM10 Y A_bti_M10 VDD VDD pmos_rvt l=2e-08 nfin=2
.ends
"""


def test_netlist_sets_the_defaults():
    text = netlist_text(WRAPPED, "CELL", [0.012, -0.0015, 0.25], ["M0", "M1", "M10"])
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by python -m ilex playback")
    assert lines[5:7] == [".subckt CELL VSS VDD A Y dvth_m0=0.012 dvth_m1=-0.0015", "+ dvth_m10=0.25"]
    assert lines[1:5] + lines[7:] == WRAPPED.splitlines()[:4] + WRAPPED.splitlines()[6:]


@pytest.mark.parametrize("cell, devices, shifts, message", [
    ("OTHER", ["M0"], [0.01], "no .subckt OTHER"),
    ("CELL", ["M0", "M2"], [0.01, 0.02], "no parameter dvth_m2"),
    ("CHILD", ["M0"], [0.01], "no parameter dvth_m0"),
    ("CELL", ["M0"], [np.nan], "shifts_v"),
])
def test_netlist_refuses(cell, devices, shifts, message):
    with pytest.raises(FlowError, match=message):
        netlist_text(WRAPPED, cell, shifts, devices)


# The mean method between its two held values, and the pick of a held value

def test_between_runs_from_one_vector_to_the_other():
    between = playback.Between([1.0, 2.0], [3.0, 2.0])
    assert between.shifts(np.zeros((1, 2)))[0].tolist() == [2.0, 2.0]
    assert between.shifts(np.array([[-7.0, 7.0]]))[0] == pytest.approx([1.0, 2.0], abs=1e-11)
    assert between.shifts(np.array([[7.0, 7.0]]))[0] == pytest.approx([3.0, 2.0], abs=1e-11)
    with pytest.raises(FlowError, match="shapes"):
        playback.Between([1.0, 2.0], [3.0])


def test_between_meets_a_target_that_neither_end_meets():
    def predict(shifts_mv):
        return shifts_mv[:, :1]
    solution = playback.solve(predict, [2.5], playback.Between([0.001, 0.0], [0.003, 0.0]))
    assert solution.met and 2.25 <= solution.predicted_ps[0] <= 2.75


def test_floor_lets_a_near_zero_target_be_met():
    def predict(shifts_mv):
        return shifts_mv * 0 + 0.01
    marginals = playback.Marginals("mean", [1e-3], [1.0])
    assert not playback.solve(predict, [0.001], marginals).met
    assert playback.solve(predict, [0.001], marginals, floor_ps=0.0178).met
    assert not playback.solve(predict, [0.001], marginals, floor_ps=0.0089).met
    with pytest.raises(FlowError, match="negative"):
        playback.solve(predict, [0.001], marginals, floor_ps=-1.0)


def solution(gap, met, norm=1.0):
    return playback.Solution(z=np.array([norm]), shifts_v=np.zeros(1), predicted_ps=np.array(gap),
                             gap_ps=np.array(gap), share=np.abs(np.array(gap)), met=met)


def test_choose_takes_a_met_solution_then_the_smaller_gap_in_either_order():
    allowed = np.array([1.0, 1.0])
    small, large = solution([0.2, 0.5], False), solution([0.1, 0.9], False)
    assert playback.choose({"held 0": small, "held 1": large}, allowed)[0] == "held 0"
    assert playback.choose({"held 0": large, "held 1": small}, allowed)[0] == "held 1"
    met = solution([0.8, 0.8], True)
    assert playback.choose({"held 0": small, "held 1": met}, allowed)[0] == "held 1"
    near, far = solution([0.2, 0.5], True, 1.0), solution([0.2, 0.5], True, 2.0)
    assert playback.choose({"held 0": far, "held 1": near}, allowed)[0] == "held 1"
    with pytest.raises(FlowError, match="no held value"):
        playback.choose({}, allowed)


def test_gaps_report_the_entry_furthest_past_its_allowed_gap():
    keys = [("hold_rise", (0, 0)), ("hold_rise", (1, 1)), ("hold_fall", (2, 2))]
    found = playback.gaps(solution([0.3, -0.2, 0.1], False), keys, np.array([1.0, 0.1, 1.0]))
    assert found["hold_rise"] == (pytest.approx(0.2), pytest.approx(0.2), [1, 1])
    assert found["hold_fall"][2] == [2, 2]


# One-sided targets: setup and hold at or below the library's

@pytest.mark.parametrize("ratio, met", [(1.0 - 1e-6, False), (1.0 + 1e-6, True)])
def test_a_one_sided_target_is_met_only_at_or_below_it(ratio, met):
    predicted = float(GAINS[0] @ (1e3 * ETA * N_T))
    solution = solve(linear(GAINS[:1]), [predicted * ratio], Marginals("mean", ETA, N_T), below=[True])
    assert solution.met is met


def test_a_one_sided_target_far_above_needs_no_shift_toward_it():
    # the two-sided target sets the shift; the one-sided one lies well above what that shift gives
    solution = solve(linear(GAINS), [20.0, 1000.0], Marginals("normal", ETA, N_T), below=[False, True])
    assert solution.met
    assert abs(solution.gap_ps[0]) <= 0.1 * 20.0 and solution.predicted_ps[1] < 1000.0
    two_sided = solve(linear(GAINS), [20.0, 1000.0], Marginals("normal", ETA, N_T))
    assert not two_sided.met


def test_a_one_sided_target_below_the_mean_vector_is_not_met():
    predicted = GAINS @ (1e3 * ETA * N_T)
    solution = solve(linear(GAINS), [predicted[0], predicted[1] - 1.0], Marginals("mean", ETA, N_T),
                     below=[False, True])
    assert not solution.met and solution.gap_ps[1] == pytest.approx(1.0)


def test_below_of_another_shape_fails():
    with pytest.raises(FlowError, match="below has shape"):
        solve(linear(GAINS), [20.0, 12.0], Marginals("normal", ETA, N_T), below=[True])


@pytest.mark.parametrize("first, second", [(-0.5, -0.1), (-0.1, -0.5)])
def test_gaps_of_a_one_sided_table_keep_the_sign_and_take_the_highest(first, second):
    keys = [("hold_rise", (0, 0)), ("hold_rise", (1, 1)), ("cell_rise", (2, 2))]
    found = playback.gaps(solution([first, second, -0.3], True), keys, np.array([1.0, 1.0, 1.0]),
                          np.array([True, True, False]))
    assert found["hold_rise"][0] == pytest.approx(max(first, second))
    assert found["cell_rise"][0] == pytest.approx(0.3)


# The larger of two held values

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_takes_the_larger_shift_and_its_slope_in_either_order(order):
    held = [Marginals("normal", ETA, N_T), Marginals("normal", ETA[::-1].copy(), N_T[::-1].copy())]
    envelope = playback.Envelope(held[order[0]], held[order[1]])
    z = np.array([[1.0, -0.5, 2.0]])
    each = [marginals.shifts(z) for marginals in held]
    assert np.array_equal(envelope.shifts(z), np.maximum(*each))
    larger = each[0] >= each[1]
    slopes = np.where(larger, held[0].slopes(z), held[1].slopes(z))
    assert np.array_equal(envelope.slopes(z), slopes)


def test_envelope_reaches_targets_that_need_one_table_from_each_held_value():
    held = [Marginals("normal", [4e-3, 1e-4], [8.0, 8.0]), Marginals("normal", [1e-4, 4e-3], [8.0, 8.0])]
    predict = linear([[1.0, 0.0], [0.0, 1.0]])
    targets = [1e3 * 4e-3 * 8.0 * 1.3, 1e3 * 4e-3 * 8.0 * 1.3]
    assert not any(solve(predict, targets, marginals).met for marginals in held)
    assert solve(predict, targets, playback.Envelope(*held)).met


def test_envelope_of_marginals_of_other_devices_fails():
    with pytest.raises(FlowError, match="two Marginals of the same devices"):
        playback.Envelope(Marginals("normal", ETA, N_T), Marginals("normal", ETA[:2], N_T[:2]))


@pytest.mark.parametrize("step, met", [(0.0, True), (2e-6, False)])
def test_a_one_sided_target_at_the_mean_vectors_own_shift_is_met(step, met):
    predicted = float(GAINS[0] @ (1e3 * ETA * N_T))
    solution = solve(linear(GAINS[:1]), [predicted - step], Marginals("mean", ETA, N_T), below=[True])
    assert solution.met is met


def test_the_least_overshoot_keeps_a_one_sided_target_at_or_below():
    # two delays that no vector meets together, and a setup that rises with the first device
    gains = [[1.0, 0.0, 0.0], [1.0, 0.0, 0.0], [1.0, 0.2, 0.0]]
    solution = solve(linear(gains), [40.0, 80.0, 45.0], Marginals("normal", ETA, N_T), below=[False, False, True])
    assert not solution.met
    assert solution.gap_ps[2] <= 1e-6


# The training box

def test_normal_z_range_maps_the_box_edges():
    marginals = Marginals("normal", ETA, N_T)
    mean, spread = ETA * N_T, ETA * np.sqrt(2 * N_T)
    low, high = marginals.z_range(mean - 2 * spread, mean + 3 * spread)
    assert np.allclose(low, -2.0) and np.allclose(high, 3.0)


def test_cpe_z_range_gives_the_box_edge_off_the_table_points():
    eta, n_t = 4.6e-3, 8.0
    marginals = Marginals("cpe", [eta], [n_t])
    edge = 0.061
    _, high = marginals.z_range([-0.01], [edge])
    assert marginals.shifts(high[np.newaxis, :])[0, 0] == pytest.approx(edge, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_z_range_takes_the_narrower_in_either_order(order):
    held = [Marginals("normal", ETA, N_T), Marginals("normal", 2 * ETA, N_T)]
    envelope = playback.Envelope(held[order[0]], held[order[1]])
    box = (np.full(3, -0.2), np.full(3, 0.2))
    ranges = [marginals.z_range(*box) for marginals in held]
    low, high = envelope.z_range(*box)
    assert np.array_equal(high, np.minimum(ranges[0][1], ranges[1][1]))
    assert np.array_equal(low, np.maximum(ranges[0][0], ranges[1][0]))


def test_a_solve_inside_the_box_stops_at_its_edge():
    marginals = Marginals("normal", ETA, N_T)
    box = (ETA * N_T - 0.01, ETA * N_T + 0.002)
    solution = solve(linear(GAINS[:1]), [1000.0], marginals, box=box)
    assert not solution.met
    assert (solution.shifts_v <= box[1] + 1e-12).all()


def test_a_garbled_box_fails():
    with pytest.raises(FlowError, match="designed range"):
        Marginals("normal", ETA, N_T).z_range([0.0, 0.0], [0.1, 0.1])
