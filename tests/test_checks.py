import numpy as np
import pytest

from ilex import FlowError, checks
from ilex.ageing.stress import Window
from ilex.characterise.delay import Edge


def edges(rise, fall):
    return {"rise": Edge(rise * 1e-12, 20e-12), "fall": Edge(fall * 1e-12, 20e-12)}


@pytest.mark.parametrize("first, second, passed", [
    (64.3900, 64.3801, True),
    (64.3801, 64.3900, True),
    (64.3902, 64.3801, False),
    (64.3801, 64.3902, False),
])
def test_zero_shift_bound(first, second, passed):
    assert checks.within_ps(first * 1e-12, second * 1e-12, checks.ZERO_SHIFT_PS) is passed
    results = checks.compare_zero_shift("case", edges(first, 50), edges(second, 50))
    assert [result.passed for result in results] == [passed, True]


@pytest.mark.parametrize("first, second, passed", [
    (70.0699, 70.0, True),
    (69.9301, 70.0, True),
    (70.0701, 70.0, False),
    (69.9299, 70.0, False),
])
def test_dvtshift_bound(first, second, passed):
    assert checks.within_share(first, second, checks.DVTSHIFT_SHARE) is passed
    results = checks.compare_dvtshift("case", edges(60, first), edges(60, second))
    assert [result.passed for result in results] == [True, passed]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_wrapper_against_second_simulations(ci_config, kit_available, tmp_path, corner):
    comparisons, plain = checks.wrapper_checks(ci_config, corner, "DFFHQNx1_ASAP7_75t_R", tmp_path)
    assert [c.passed for c in comparisons] == [True] * 4, "\n".join(c.line() for c in comparisons)
    # a positive pFET shift must slow both edges, by several ps at this entry
    for comparison in comparisons[2:]:
        assert comparison.first - plain[comparison.edge].delay > 3e-12, comparison.line()


# ageing checks

ROOT = __import__("pathlib").Path(__file__).parent.parent


def test_merged_keeps_every_step_above_the_bound():
    import numpy as np

    grid = np.arange(8) * 1e-12
    volts = np.array([0.0, 0.00005, 0.00009, 0.35, 0.7, 0.70009, 0.7001001, 0.7])
    times, kept = checks.merged(grid, volts)
    # the flat runs collapse; the step of 0.0001001 V from 0.7 is kept, 0.00009 is not
    assert list(kept) == [0.0, 0.35, 0.7, 0.7001001, 0.7]
    assert times[0] == 0.0 and times[-1] == grid[-1]


def test_all_charged_shift_is_nd_eta_area(ci_config, kit_available, tmp_path):
    from ilex import config as flowconfig
    from ilex.ageing import configuration
    from ilex.characterise import bench as benches

    ageing = configuration.load(ROOT / "tests" / "cases" / "all-charged.toml")
    netlist, _ = benches.netlists(ci_config, "DFFHQNx1_ASAP7_75t_R", tmp_path)
    shifts, charged = checks.all_charged_shifts(ageing, netlist, flowconfig.kit_path(ci_config, "models", "tt"))
    assert charged["p"] == pytest.approx(1, abs=1e-9) and charged["n"] == pytest.approx(1, abs=1e-9)
    # whatever the fin count: 0.0087 x 6440 and 0.00435 x 6440 mV
    for device in netlist.devices:
        expected = 56.028e-3 if device.polarity == "p" else 28.014e-3
        assert shifts[device.name] == pytest.approx(expected, rel=1e-9), device.name


def test_duty_check_needs_whole_windows(ci_config, kit_available, tmp_path):
    import dataclasses

    from ilex import FlowError, config as flowconfig
    from ilex.ageing import configuration, stress
    from ilex.characterise import bench as benches

    ageing = configuration.load(ROOT / "tests" / "cases" / "asymmetric.toml")
    phase = dataclasses.replace(ageing.phases[0], seconds=1.6e-3 + 8e-9)
    ageing = dataclasses.replace(ageing, phases=(phase,))
    netlist, _ = benches.netlists(ci_config, "DFFHQNx1_ASAP7_75t_R", tmp_path)
    with pytest.raises(FlowError, match="not a whole number"):
        checks.duty_shifts(ageing, netlist, flowconfig.kit_path(ci_config, "models", "tt"), None, None,
                           stress.Window(0.0, 16e-9))


@pytest.mark.parametrize("first, reference, passed", [
    (69.0999, 69.0, True), (68.9001, 69.0, True), (69.1001, 69.0, False), (68.8999, 69.0, False),
])
def test_duty_bound(first, reference, passed):
    # a tenth of the reference chain's 1 ps of ageing, on either side
    assert checks.within_ageing(first * 1e-12, reference * 1e-12, 68.0e-12) is passed


# square waves from the crossings

WINDOW = Window(2e-9, 12e-9)


def test_square_wave_of_a_trapezoid():
    # on the window: 0.1 V, up to 0.7 V over 4.5 to 4.7 ns, down to 0.1 V over 8.0 to 8.3 ns
    times = np.array([0.0, 4.5, 4.7, 8.0, 8.3, 14.0]) * 1e-9 + 2e-9
    values = [0.1, 0.1, 0.7, 0.7, 0.1, 0.1]
    wave = checks.square_wave(times, values, WINDOW, 0.7)

    # 0.35 V is crossed 5/12 of the way up and 7/12 of the way down
    rise, fall = 4.5e-9 + 0.2e-9 * 5 / 12, 8.0e-9 + 0.3e-9 * 7 / 12
    assert wave.boundaries == pytest.approx([0.0, rise, fall, 10e-9], rel=1e-12, abs=1e-24)
    assert wave.duty == pytest.approx((fall - rise) / 10e-9, rel=1e-12)
    assert wave.frequency == pytest.approx(1e8, rel=1e-12)
    # high: the ramps' upper parts at 0.525 V mean and 3.3 ns at 0.7 V; low: their lower parts at 0.225 V mean
    # and 4.5 + 1.7 ns at 0.1 V
    high = (0.525 * 0.5e-9 * 7 / 12 + 0.7 * 3.3e-9) / (fall - rise)
    low = (0.225 * 0.5e-9 * 5 / 12 + 0.1 * 6.2e-9) / (10e-9 - fall + rise)
    assert wave.high == pytest.approx(high, rel=1e-12)
    assert wave.low == pytest.approx(low, rel=1e-12)
    assert list(wave.levels) == [wave.low, wave.high, wave.low]

    # the reference chain holds every piece at the mean of its ends
    times, volts = wave.samples()
    assert times[0] == 0.0 and times[-1] == pytest.approx(10e-9, rel=1e-15)
    assert (volts[:-1] + volts[1:]) / 2 == pytest.approx([low, low, high, high, low, low], rel=1e-12)


@pytest.mark.parametrize("high, low", [(0.7, 0.2), (0.5, 0.0), (0.4, 0.3)])
def test_square_wave_levels_in_both_orders(high, low):
    # vertical edges at 3 and 9 ns, the same wave started high and started low
    times = [2e-9, 3e-9, 3e-9, 9e-9, 9e-9, 12e-9]
    for values, duty in (([high, high, low, low, high, high], 0.4), ([low, low, high, high, low, low], 0.6)):
        wave = checks.square_wave(times, values, WINDOW, 0.7)
        assert (wave.high, wave.low) == pytest.approx((high, low), rel=1e-12)
        assert wave.duty == pytest.approx(duty, rel=1e-12)
        assert wave.frequency == pytest.approx(1e8, rel=1e-12)
        assert wave.levels[0] == pytest.approx(high if duty == 0.4 else low, rel=1e-12)


@pytest.mark.parametrize("values, duty", [([0.3, 0.1, 0.34, 0.2], 0.0), ([0.7, 0.36, 0.65, 0.5], 1.0)])
def test_square_wave_that_never_crosses(values, duty):
    times = [2e-9, 5e-9, 9e-9, 12e-9]
    wave = checks.square_wave(times, values, WINDOW, 0.7)
    mean = ((values[0] + values[1]) * 3 + (values[1] + values[2]) * 4 + (values[2] + values[3]) * 3) / 2 / 10
    assert wave.mean == pytest.approx(mean, rel=1e-12)
    assert list(wave.levels) == [wave.mean]
    assert wave.duty == duty and wave.frequency == 0.0
    assert (wave.high, wave.low) == ((None, wave.mean) if duty == 0 else (wave.mean, None))


@pytest.mark.parametrize("peak, crosses", [(0.35, False), (0.350001, True)])
def test_square_wave_at_half_vdd(peak, crosses):
    # a bias that only touches VDD/2 stays low
    wave = checks.square_wave([2e-9, 5e-9, 9e-9, 12e-9], [0.3, peak, 0.34, 0.2], WINDOW, 0.7)
    assert len(wave.levels) == (3 if crosses else 1)
    assert wave.frequency == (pytest.approx(1e8, rel=1e-12) if crosses else 0.0)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([2e-9, 7e-9, 12e-9], [0.0, float("nan"), 0.7]),
    ([2e-9, float("nan"), 12e-9], [0.0, 0.7, 0.7]),
    ([2e-9, 7e-9, 12e-9], [0.0, 0.7]),
    ([2e-9, 8e-9, 7e-9, 12e-9], [0.0, 0.7, 0.7, 0.0]),
    ([3e-9, 12e-9], [0.0, 0.7]),
    ([2e-9, 11e-9], [0.0, 0.7]),
    ("times", "volts"),
    ([2e-9, 12e-9], [[0.0, 0.7]]),
])
def test_square_wave_of_garbled_input(times, values):
    with pytest.raises(FlowError):
        checks.square_wave(times, values, WINDOW, 0.7)


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan"), "0.7", None])
def test_square_wave_of_a_garbled_vdd(vdd):
    with pytest.raises(FlowError):
        checks.square_wave([2e-9, 12e-9], [0.0, 0.7], WINDOW, vdd)


def test_duty_check_on_the_asymmetric_workload(ci_config, kit_available, tmp_path):
    comparisons, shifts, figures = checks.duty_check(ci_config, "tt", "DFFHQNx1_ASAP7_75t_R",
                                                     ROOT / "tests" / "cases" / "asymmetric.toml", tmp_path)
    assert [c.passed for c in comparisons] == [True, True], "\n".join(c.line() for c in comparisons)
    assert all("duty factors of asymmetric" in c.name for c in comparisons)
    assert len(figures) == 2 and set(shifts) == {"closed form", "square wave", "gate waveform"}
