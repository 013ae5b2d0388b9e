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
