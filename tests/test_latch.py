import os
import shutil

import pytest

from ilex import FlowError, cells, config as flowconfig, kit, spice
from ilex.characterise import bench as benches, capture, constraint, delay
from ilex.characterise.search import bracket
from conftest import ROOT, first_passing, sweep_around

PS = 1e-12
SLEW = 20e-12
LOAD = 0.72e-15
WORKERS = 2

# sweep around each bisected value, and how far the two may differ
SWEEP_STEP = 0.1e-12
SWEEP_STEPS = 10
AGREEMENT = 0.2e-12

LATCHES = {cell.name: cell for cell in (cells.DLLx1, cells.DHLx2)}
DLLX1 = cells.DLLx1
ARC = DLLX1.constraints[0]

# The second simulation of D to Q, its fixed step and entry, and how far its delay and slew may differ from the
# fresh run's. The step study holds a delay within 0.2 % (about 0.08 ps here) of a 0.1 ps step.
REFERENCE_STEP = 0.1e-12
DELAY_LOAD = 2.88e-15
DELAY_AGREEMENT = 0.1e-12
SLEW_AGREEMENT = 0.01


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

def make_bench(tmp_path_factory, cell):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME"):
        pytest.fail("ngspice, PDK_ROOT or FLOW_HOME is missing; these tests need the kit and ngspice")
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    config["build"] = str(tmp_path_factory.mktemp("latch") / "build")
    netlist, paths = benches.netlists(config, cell.name)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    return benches.make_bench(config, "tt", cell, netlist, paths["wrapped"], header), paths


@pytest.fixture(scope="module", params=sorted(LATCHES))
def latch(request, tmp_path_factory):
    # module scope, so each latch's search runs once for the tests that read it
    cell = LATCHES[request.param]
    bench, paths = make_bench(tmp_path_factory, cell)
    return cell, bench, paths


@pytest.fixture(scope="module")
def searched(latch, tmp_path_factory):
    cell, bench, _ = latch
    starts = {key: bracket() for key in constraint.TABLES}
    folder = tmp_path_factory.mktemp("search")
    return constraint.search_entry(folder, bench.at_constraint(SLEW, SLEW), cell.constraints[0], SLEW, SLEW, LOAD,
                                   starts)


def test_latch_entry(latch, searched):
    searches, relaxed, rounds = searched
    print(latch[0].name)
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


def test_latch_sweep_agrees(latch, searched, tmp_path):
    cell, bench, _ = latch
    bench, arc = bench.at_constraint(SLEW, SLEW), cell.constraints[0]
    searches, _, _ = searched
    values = {key: search.value for key, search in searches.items()}
    differences = {}
    for key, (swept, outcomes) in sweep_around(tmp_path / "sweep", bench, arc, SLEW, LOAD, values, WORKERS,
                                               SWEEP_STEP, SWEEP_STEPS).items():
        differences[key] = swept - values[key]
        below = max(offset for offset in outcomes if offset < swept)
        print(f"{key[0]} {key[1]}: bisected {values[key] / PS:.3f} ps, swept {swept / PS:.3f} ps "
              f"(margin {outcomes[swept].margin}), failing below at {below / PS:.3f} ps "
              f"(margin {outcomes[below].margin})")
    assert all(abs(difference) <= AGREEMENT for difference in differences.values()), differences


# D to Q against a second simulation: one edge per run on the plain netlist at a fine fixed step, the crossings
# taken from the log and subtracted here

def second_deck(bench, plain, arc, edge, load):
    # the cell settles from power-up as long as in the fresh deck; after 200 ps D to Q rise came 0.1 ps early
    start = 500e-12
    times, volts = bench.edge(edge, SLEW)
    level = 0 if edge == "rise" else 1
    points = [(0.0, level * bench.vdd)] + [(start + time, volt) for time, volt in zip(times, volts)]
    data = " ".join(f"{time:.12g} {volt:.6g}" for time, volt in points)
    (clock, held), = arc.side
    threshold = bench.level("input", edge)
    low, high = bench.level("slew_lower", edge), bench.level("slew_upper", edge)
    return f"""* second simulation of {bench.cell.name} D to Q, D {edge}
.include "{bench.models}"
.include "{plain}"
.temp {bench.temperature:g}
.option {bench.options}
vvdd vdd 0 {bench.vdd:g}
vvss vss 0 0
v{clock.lower()} {clock.lower()} 0 {held * bench.vdd:g}
vd d 0 pwl({data})
xdut {" ".join(bench.ports)} {bench.cell.name}
cload q 0 {load:g}
.tran {REFERENCE_STEP:g} {start + 400e-12:.6g} 0 {REFERENCE_STEP:g} uic
.meas tran input when v(d)={threshold:.6g} {edge}=1
.meas tran output when v(q)={bench.level('output', edge):.6g} {edge}=1 td={start:.6g}
.meas tran first when v(q)={low:.6g} {edge}=1 td={start:.6g}
.meas tran second when v(q)={high:.6g} {edge}=1 td={start:.6g}
.end
"""


def test_d_to_q_against_a_second_simulation(latch, tmp_path):
    cell, bench, paths = latch
    arc = next(arc for arc in cell.arcs if arc.related == "D")
    fresh = delay.measure(tmp_path / "fresh", bench.at(SLEW), arc, SLEW, DELAY_LOAD)
    for edge in ("rise", "fall"):
        result = spice.run(second_deck(bench, paths["plain"], arc, edge, DELAY_LOAD), tmp_path / edge, bench.osdi)
        second = result.get("output") - result.get("input")
        slew = abs(result.get("second") - result.get("first")) / bench.slew_derate
        print(f"{cell.name} D {edge}: D to Q {fresh[edge].delay / PS:.3f} ps fresh, {second / PS:.3f} ps second; "
              f"slew {fresh[edge].slew / PS:.3f} and {slew / PS:.3f} ps")
        assert abs(fresh[edge].delay - second) <= DELAY_AGREEMENT
        assert abs(fresh[edge].slew - slew) <= SLEW_AGREEMENT * slew


@pytest.fixture(scope="module")
def latch_bench(tmp_path_factory):
    return make_bench(tmp_path_factory, DLLX1)[0].at_constraint(SLEW, SLEW)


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
