import os
import shutil

import pytest

from ilex import FlowError, cells, config as flowconfig, kit, spice
from ilex.characterise import bench as benches, capture, constraint
from ilex.characterise.search import bracket
from conftest import ROOT, first_passing, sweep

PS = 1e-12
SLEW = 20e-12
LOAD = 0.72e-15
WORKERS = 2

# sweep around each bisected value, and how far the two may differ
SWEEP_STEP = 0.1e-12
SWEEP_STEPS = 10
AGREEMENT = 0.2e-12

# transparent while CLK is low, closing on CLK rising
DLLX1 = cells.Cell(
    name="DLLx1_ASAP7_75t_R",
    pins=(
        cells.Pin("CLK", "input", clock=True),
        cells.Pin("D", "input"),
        cells.Pin("Q", "output", function="IQ"),
    ),
    state={"group": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK", "data_in": "D"},
    arcs=(),
    capacitance_states={},
    constraints=(cells.ConstraintArc("CLK", "D", "Q", closing="rise", inverting=False, storage="latch"),),
)
ARC = DLLX1.constraints[0]


# Sweep reading

def test_first_passing_in_both_orders():
    offsets = [offset * PS for offset in (1.0, 1.1, 1.2, 1.3)]
    verdicts = [False, False, True, True]
    assert first_passing(dict(zip(offsets, verdicts))) == offsets[2]
    assert first_passing(dict(zip(reversed(offsets), reversed(verdicts)))) == offsets[2]


def test_first_passing_after_a_late_failure():
    # a failure above a pass moves the value above that failure
    passed = {1.0 * PS: False, 1.1 * PS: True, 1.2 * PS: False, 1.3 * PS: True}
    assert first_passing(passed) == 1.3 * PS


def test_first_passing_at_the_sweep_ends():
    assert first_passing({1.0 * PS: False, 1.1 * PS: True}) == 1.1 * PS
    with pytest.raises(FlowError, match="passes at its least offset"):
        first_passing({1.0 * PS: True, 1.1 * PS: True})
    with pytest.raises(FlowError, match="fails at its largest offset"):
        first_passing({1.0 * PS: False, 1.1 * PS: False})
    with pytest.raises(FlowError, match="fails at its largest offset"):
        first_passing({1.0 * PS: True, 1.1 * PS: False})


def test_first_passing_without_outcomes():
    with pytest.raises(FlowError, match="no outcomes"):
        first_passing({})
    with pytest.raises(FlowError, match="not a verdict"):
        first_passing({1.0 * PS: False, 1.1 * PS: None})


# DLLx1 in ngspice

@pytest.fixture(scope="module")
def latch_bench(tmp_path_factory):
    # module scope, so the search runs once for both tests that read it
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME"):
        pytest.fail("ngspice, PDK_ROOT or FLOW_HOME is missing; these tests need the kit and ngspice")
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    config["build"] = str(tmp_path_factory.mktemp("latch") / "build")
    # DLLx1 has no step study yet, so its test takes DFFHQNx1's steps, which set the figures it was written with
    config["steps"]["tt"][DLLX1.name] = config["steps"]["tt"]["DFFHQNx1_ASAP7_75t_R"]
    netlist, paths = benches.netlists(config, DLLX1.name)
    header = kit.read_header(kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
    bench = benches.make_bench(config, "tt", DLLX1, netlist, paths["wrapped"], header)
    return bench.at_constraint(SLEW, SLEW)


@pytest.fixture(scope="module")
def searched(latch_bench, tmp_path_factory):
    starts = {key: bracket() for key in constraint.TABLES}
    folder = tmp_path_factory.mktemp("search")
    return constraint.search_entry(folder, latch_bench, ARC, SLEW, SLEW, LOAD, starts)


def test_dllx1_entry(searched):
    searches, relaxed, rounds = searched
    for edge, delay in sorted(relaxed.items()):
        print(f"relaxed D to Q, D {edge}: {delay / PS:.3f} ps")
    for key, search in searches.items():
        print(f"{key[0]} {key[1]}: {search.value / PS:.3f} ps in {search.steps} steps")
    print(f"{rounds} rounds")

    assert set(searches) == set(constraint.TABLES)
    assert all(search.done for search in searches.values())
    assert sorted(relaxed) == ["fall", "rise"]
    assert all(0 < delay < 100 * PS for delay in relaxed.values())
    for search in searches.values():
        assert abs(search.value) < 50 * PS
    # the window between capturing a data edge and corrupting the held value has a positive width
    for edge in ("rise", "fall"):
        assert searches[("setup", edge)].value + searches[("hold", edge)].value > 0


def test_dllx1_sweep_agrees(searched, latch_bench, tmp_path):
    searches, _, _ = searched
    jobs, keys = [], []
    for key, search in searches.items():
        offsets = [search.value + step * SWEEP_STEP for step in range(-SWEEP_STEPS, SWEEP_STEPS + 1)]
        jobs.append((sweep, (latch_bench, ARC, SLEW, LOAD, [(key, offset) for offset in offsets])))
        keys.append((key, offsets))
    results = spice.run_all(jobs, tmp_path / "sweep", WORKERS)

    errors = [error for _, error, _ in results if error]
    assert not errors
    differences = {}
    for (key, offsets), (found, _, seconds) in zip(keys, results):
        outcomes = dict(zip(offsets, found))
        swept = first_passing({offset: outcome.passed for offset, outcome in outcomes.items()})
        differences[key] = swept - searches[key].value
        below = max(offset for offset in outcomes if offset < swept)
        print(f"{key[0]} {key[1]}: bisected {searches[key].value / PS:.3f} ps, swept {swept / PS:.3f} ps "
              f"(margin {outcomes[swept].margin}), failing below at {below / PS:.3f} ps "
              f"(margin {outcomes[below].margin}), {len(outcomes)} captures in {seconds:.0f} s")
    assert all(abs(difference) <= AGREEMENT for difference in differences.values()), differences


@pytest.mark.parametrize("offset", [-26 * PS, -58 * PS])
def test_dllx1_early_hold_is_a_failing_step(latch_bench, tmp_path, offset):
    # A hold search from the default bracket that keeps passing moves down to -10, -26 and -58 ps. A data
    # edge that early passes through the open latch before the closing edge, which must be judged a failing
    # step and not stop the search as a broken run.
    transient = capture.Transient(latch_bench, ARC, SLEW, SLEW, LOAD)
    transient.add(capture.Capture("hold", "rise", offset))
    result = spice.run(transient.deck("early"), tmp_path, latch_bench.osdi)
    measured = capture.read(transient, result, f"hold rise {offset / PS:g} ps")
    outcome = capture.judge(measured[0], None, latch_bench.vdd)
    assert not outcome.passed and outcome.margin > 0
