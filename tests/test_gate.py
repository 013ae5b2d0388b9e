import dataclasses
import importlib.util

import pytest

from ilex import FlowError, cells, config as flowconfig, kit, spice
from ilex.characterise import bench as benches, capture, constraint
from ilex.characterise.capture import Capture
from ilex.characterise.search import bracket
from conftest import CASES, ROOT, level_at, pwl, sweep_around

PS = 1e-12
SLEW = 20e-12
LOAD = 1.44e-15
VDD = 0.7
RELAXED = 20e-12
ENABLE = cells.ICGx2.constraints[0]
TEST = cells.ICGx2.constraints[1]
WORKERS = 2

# sweep around each bisected value, and how far the two may differ
SWEEP_STEP = 0.1e-12
SWEEP_STEPS = 10
AGREEMENT = 0.2e-12


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def case_bench():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(cells.ICGx2.name, ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], [], [], [])
    return benches.bench(cells.ICGx2, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)


def fake_result(values, failed=()):
    return spice.Result(deck="fake.sp", log="", values=values, failed=list(failed))


# Which cycles pass the clock

@pytest.mark.parametrize("kind, edge, passes", [("setup", "rise", True), ("setup", "fall", False),
                                                ("hold", "rise", False), ("hold", "fall", True)])
def test_enabled_cycles(kind, edge, passes):
    assert capture.enabled(ENABLE, Capture(kind, edge, 0.0)) == passes
    assert capture.needs_relaxed(ENABLE, kind, edge) == passes
    assert capture.relaxed_edge(ENABLE, kind, edge) == "rise"


def test_an_inverting_enable_passes_on_the_other_levels():
    inverted = dataclasses.replace(ENABLE, inverting=True)
    assert not capture.enabled(inverted, Capture("setup", "rise", 0.0))
    assert capture.enabled(inverted, Capture("hold", "rise", 0.0))
    assert capture.relaxed_edge(inverted, "setup", "fall") == "fall"


def test_glitch_limit_is_the_low_slew_threshold(case_bench):
    assert capture.glitch_limit(case_bench, ENABLE) == pytest.approx(0.1)
    moved = dict(case_bench.thresholds)
    moved[("slew_lower", "rise")] = 0.2
    assert capture.glitch_limit(dataclasses.replace(case_bench, thresholds=moved), ENABLE) == pytest.approx(0.2)
    assert capture.glitch_limit(case_bench, cells.DFFHQNx1.constraints[0]) == capture.GLITCH


# The deck

@pytest.fixture
def gate_transient(case_bench):
    transient = capture.Transient(case_bench, ENABLE, SLEW, SLEW, LOAD)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            transient.add(Capture(kind, edge, 5 * PS))
    return transient


def test_gate_deck_watches_the_whole_clock_high_time(gate_transient):
    deck = gate_transient.deck("case")
    clock = pwl(deck, "clk")
    for number, slot in enumerate(gate_transient.slots):
        # the clock is high from its measured edge to the end of the watch, and low once its ramp is over
        assert level_at(clock, slot.clock + 5 * PS) > 0.5 * VDD
        assert level_at(clock, slot.end) == pytest.approx(VDD)
        assert level_at(clock, slot.end + gate_transient.bench.side_duration) == pytest.approx(0.0)
        assert f".meas tran before{number} find v(gclk) at={slot.watch_from:.12g}" in deck
        if capture.enabled(ENABLE, slot.capture):
            assert f".meas tran level{number} find v(gclk) at={slot.end:.12g}" in deck
            assert (f".meas tran delay{number} trig at={slot.watch_from:.12g} targ v(gclk) val=0.35 rise=last "
                    f"from={slot.watch_from:.12g} to={slot.end:.12g}") in deck
            assert f"swing{number}" not in deck
        else:
            assert f".meas tran swing{number} max v(gclk) from={slot.watch_from:.12g} to={slot.end:.12g}" in deck
            assert f"level{number}" not in deck
    assert "vse se 0 pwl(0 0)" in deck


def test_test_pin_deck_holds_the_enable_low(case_bench):
    transient = capture.Transient(case_bench, TEST, SLEW, SLEW, LOAD)
    transient.add(Capture("setup", "rise", 5 * PS))
    deck = transient.deck("case")
    assert "vena ena 0 pwl(0 0)" in deck
    assert pwl(deck, "se")[-1][1] == pytest.approx(VDD)


def test_gate_deck_needs_every_input(case_bench):
    arc = dataclasses.replace(ENABLE, side=())
    transient = capture.Transient(case_bench, arc, SLEW, SLEW, LOAD)
    transient.add(Capture("setup", "rise", 5 * PS))
    with pytest.raises(FlowError, match="input SE has no level"):
        transient.deck("case")


# Reading and judging a capture

def read(transient, values, failed=()):
    found = capture.read(transient, fake_result(values, failed), "entry")
    glitch = capture.glitch_limit(transient.bench, ENABLE)
    return found, {number: capture.judge(measured, RELAXED, VDD, glitch) for number, measured in found.items()}


def test_a_full_pulse_in_time_passes(gate_transient):
    lead = gate_transient.slots[0].clock - gate_transient.slots[0].watch_from
    found, outcomes = read(gate_transient, {"before0": 0.0, "level0": 0.7, "delay0": RELAXED + lead,
                                            "before1": 0.0, "swing1": 0.001, "before2": 0.0, "swing2": 0.001,
                                            "before3": 0.0, "level3": 0.7, "delay3": RELAXED + lead})
    assert found[0] == (True, pytest.approx(RELAXED), None)
    assert all(outcome.passed for outcome in outcomes.values())


@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_blocked_peak_at_the_low_slew_threshold(gate_transient, share, passed):
    _, outcomes = read(gate_transient, {"before1": 0.0, "swing1": 0.1 * VDD * share,
                                        "before0": 0.0, "level0": 0.7, "delay0": 1.0,
                                        "before2": 0.0, "swing2": 0.0, "before3": 0.0, "level3": 0.7,
                                        "delay3": 1.0})
    assert outcomes[1].passed == passed
    assert (outcomes[1].margin > 0) == (not passed)


@pytest.mark.parametrize("level, full", [(0.9 * VDD * (1 + 1e-6), True), (0.9 * VDD * (1 - 1e-6), False)])
def test_enabled_pulse_must_be_full_where_the_clock_starts_to_fall(gate_transient, level, full):
    lead = gate_transient.slots[0].clock - gate_transient.slots[0].watch_from
    found, outcomes = read(gate_transient, {"before0": 0.0, "level0": level, "delay0": RELAXED + lead,
                                            "before1": 0.0, "swing1": 0.0, "before2": 0.0, "swing2": 0.0,
                                            "before3": 0.0, "level3": 0.7, "delay3": RELAXED + lead})
    assert found[0][0] == full
    assert outcomes[0].passed == full


@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_late_full_pulse_fails_on_its_pushout(gate_transient, share, passed):
    lead = gate_transient.slots[0].clock - gate_transient.slots[0].watch_from
    _, outcomes = read(gate_transient, {"before0": 0.0, "level0": 0.7, "delay0": 1.1 * RELAXED * share + lead,
                                        "before1": 0.0, "swing1": 0.0, "before2": 0.0, "swing2": 0.0,
                                        "before3": 0.0, "level3": 0.7, "delay3": lead + RELAXED})
    assert outcomes[0].passed == passed


def test_enabled_cycle_without_a_rising_crossing_fails(gate_transient):
    found, outcomes = read(gate_transient, {"before0": 0.0, "level0": 0.7, "before1": 0.0, "swing1": 0.0,
                                            "before2": 0.0, "swing2": 0.0, "before3": 0.0, "level3": 0.7,
                                            "delay3": 1.0}, failed=["delay0"])
    assert found[0] == (False, None, None)
    assert not outcomes[0].passed and outcomes[0].margin is None


def test_gclk_high_before_the_edge_is_an_error(gate_transient):
    with pytest.raises(FlowError, match="GCLK was at 0.7 V before capture 0"):
        capture.read(gate_transient, fake_result({"before0": 0.7, "level0": 0.7, "delay0": 1.0}), "entry")


def test_a_missing_peak_is_an_error(gate_transient):
    values = {"before0": 0.0, "level0": 0.7, "delay0": 1.0, "before1": 0.0}
    with pytest.raises(FlowError, match="measure swing1 failed"):
        capture.read(gate_transient, fake_result(values), "entry")


# ICGx2 in ngspice

@pytest.fixture(scope="module")
def gate_bench(tmp_path_factory):
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    config["build"] = str(tmp_path_factory.mktemp("gate") / "build")
    if not flowconfig.steps(config, "tt", cells.ICGx2.name):
        pytest.fail("configs/ci.toml has no maximum steps for ICGx2 at tt")
    return load_case("icg_runt").make_bench(config, tmp_path_factory.mktemp("netlist"))


def test_runt_fails_the_setup_step(gate_bench, tmp_path):
    # ENA falling at the case's offset leaves a runt on GCLK, which a level read at a fixed time after the
    # edge would take for a blocked cycle
    case = load_case("icg_runt")
    if case.OFFSET is None:
        pytest.fail("tests/cases/icg_runt.py holds no runt offset")
    transient = capture.Transient(gate_bench, ENABLE, case.SLEW, case.SLEW, case.LOAD)
    transient.add(Capture("setup", "fall", case.OFFSET))
    result = spice.run(transient.deck("runt"), tmp_path, gate_bench.osdi)
    measured = capture.read(transient, result, "runt")[0]
    peak = measured[2]
    print(f"GCLK peak {peak:.4f} V with ENA falling {case.OFFSET / PS:.9f} ps before CLK")
    assert gate_bench.level("slew_lower", "rise") < peak < gate_bench.level("slew_upper", "rise")
    outcome = capture.judge(measured, None, gate_bench.vdd, capture.glitch_limit(gate_bench, ENABLE))
    assert not outcome.passed and outcome.margin > 0


@pytest.fixture(scope="module")
def enable_setup(gate_bench, tmp_path_factory):
    tables = [("setup", "rise"), ("setup", "fall")]
    starts = {table: bracket() for table in tables}
    folder = tmp_path_factory.mktemp("search")
    searches, relaxed, _ = constraint.search_entry(folder, gate_bench, ENABLE, SLEW, SLEW, LOAD, starts,
                                                   tables=tables)
    return searches, relaxed


def test_enable_setup_agrees_with_a_sweep(enable_setup, gate_bench, tmp_path):
    searches, relaxed = enable_setup
    print(f"relaxed CLK to GCLK: {relaxed['rise'] / PS:.3f} ps")
    values = {key: search.value for key, search in searches.items()}
    differences = {}
    for key, (swept, _) in sweep_around(tmp_path / "sweep", gate_bench, ENABLE, SLEW, LOAD, values, WORKERS,
                                        SWEEP_STEP, SWEEP_STEPS).items():
        differences[key] = swept - values[key]
        print(f"ENA {key[0]} {key[1]}: bisected {values[key] / PS:.3f} ps, swept {swept / PS:.3f} ps")
    assert all(abs(difference) <= AGREEMENT for difference in differences.values()), differences
