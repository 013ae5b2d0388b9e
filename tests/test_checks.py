import pytest

from ilex import checks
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


def test_wrapper_against_second_simulations(ci_config, kit_available, tmp_path):
    comparisons, plain = checks.wrapper_checks(ci_config, "tt", "DFFHQNx1_ASAP7_75t_R", tmp_path)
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
    from ilex.characterise import fresh

    ageing = configuration.load(ROOT / "tests" / "cases" / "all-charged.toml")
    netlist, _ = fresh.netlists(ci_config, "DFFHQNx1_ASAP7_75t_R", tmp_path)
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
    from ilex.characterise import fresh

    ageing = configuration.load(ROOT / "tests" / "cases" / "asymmetric.toml")
    phase = dataclasses.replace(ageing.phases[0], seconds=1.6e-3 + 8e-9)
    ageing = dataclasses.replace(ageing, phases=(phase,))
    netlist, _ = fresh.netlists(ci_config, "DFFHQNx1_ASAP7_75t_R", tmp_path)
    with pytest.raises(FlowError, match="not a whole number"):
        checks.duty_shifts(ageing, netlist, flowconfig.kit_path(ci_config, "models", "tt"), None, None,
                           stress.Window(0.0, 16e-9))


@pytest.mark.parametrize("first, reference, passed", [
    (70.2499, 69.0, True), (67.7501, 69.0, True), (70.2501, 69.0, False), (67.7499, 69.0, False),
])
def test_duty_bound(first, reference, passed):
    # a quarter of the reference chain's 5 ps of ageing, on either side
    assert checks.within_ageing(first * 1e-12, reference * 1e-12, 64.0e-12) is passed
