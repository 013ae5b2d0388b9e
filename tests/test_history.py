import dataclasses

import pytest

from ilex import FlowError, cells, config as flowconfig, kit, spice
from ilex.characterise import bench as benches, capture, constraint
from ilex.characterise.capture import Capture, Outcome
from ilex.characterise.search import bracket
from conftest import CASES, ROOT, crossings, level_at, pwl

PS = 1e-12
SLEW = 20e-12
LOAD = 0.72e-15
DFF = cells.DFFHQNx1
DLL = cells.DLLx1
ICG = cells.ICGx2


def case_bench(description, gates=None):
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(description.name, ["VSS", "VDD"] + [pin.name for pin in description.pins], [], [], [])
    bench = benches.bench(description, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)
    if gates:
        bench = dataclasses.replace(bench, output_gates=gates)
    return bench


# Deck of each history

@pytest.mark.parametrize("history, pulses", [("stored", 2), ("toggled", 1)])
def test_latch_slot_stores_the_other_value_under_toggled(history, pulses):
    # DLLx1 is open while CLK is low: a closing pulse before the measured edge, then D falls at the hold offset
    bench = case_bench(DLL)
    transient = capture.Transient(bench, DLL.constraints[0], SLEW, SLEW, LOAD, history)
    slot = transient.add(Capture("hold", "fall", 20 * PS))
    deck = transient.deck("history")
    clock, data = pwl(deck, "clk"), pwl(deck, "d")
    half = 0.5 * bench.vdd
    closings = [time for time in crossings(clock, half) if level_at(clock, time + 1 * PS) > half]
    assert len(closings) == pulses + 1 and closings[-1] == pytest.approx(slot.clock, abs=2 * PS)
    # the data level at each closing edge of the initialising pulses: the held 1, or a 0 then the held 1
    stored = [round(level_at(data, time) / bench.vdd) for time in closings[:-1]]
    assert stored == ([0, 1] if history == "stored" else [0])
    # under toggled, D rises while the latch is open and stays high until the measured edge
    rises = [time for time in crossings(data, half) if level_at(data, time + 1 * PS) > half]
    assert closings[0] < rises[-1] < closings[-1] - capture.HELD
    assert level_at(clock, rises[-1]) < half


def test_open_deck_starts_from_the_operating_point_with_the_output_stage_held():
    bench = case_bench(DFF, {"QN": ("N_M11_g", "N_M23_g")})
    for edge, gate in (("rise", 0.0), ("fall", bench.vdd)):
        # setup of D rising holds QN high before the edge, so its stage's gates are held low, and the other way
        transient = capture.Transient(bench, DFF.constraints[0], SLEW, SLEW, LOAD, "open")
        transient.add(Capture("setup", edge, 10 * PS))
        deck = transient.deck("open")
        assert f".ic v(xdut.n_m11_g)={gate:g} v(xdut.n_m23_g)={gate:g}" in deck
        assert ".option itl1=300" in deck
        tran = next(line for line in deck.split("\n") if line.startswith(".tran"))
        assert "uic" not in tran
        # the data starts at its old level, and the clock at its idle level
        assert pwl(deck, "d")[0][1] == pytest.approx(0.0 if edge == "rise" else bench.vdd)
        assert pwl(deck, "clk")[0][1] == 0.0


def test_open_deck_of_a_latch_holds_nothing():
    transient = capture.Transient(case_bench(DLL), DLL.constraints[0], SLEW, SLEW, LOAD, "open")
    transient.add(Capture("hold", "fall", 20 * PS))
    deck = transient.deck("open")
    assert ".ic" not in deck and "uic" not in deck


def test_stored_deck_keeps_uic():
    transient = capture.Transient(case_bench(DFF), DFF.constraints[0], SLEW, SLEW, LOAD)
    transient.add(Capture("setup", "rise", 10 * PS))
    tran = next(line for line in transient.deck("stored").split("\n") if line.startswith(".tran"))
    assert tran.endswith(" uic")


def test_open_run_holds_one_capture():
    transient = capture.Transient(case_bench(DLL), DLL.constraints[0], SLEW, SLEW, LOAD, "open")
    transient.add(Capture("hold", "fall", 20 * PS))
    with pytest.raises(FlowError, match="one capture"):
        transient.add(Capture("hold", "rise", 20 * PS))


def test_open_flip_flop_without_its_output_stage_fails():
    transient = capture.Transient(case_bench(DFF), DFF.constraints[0], SLEW, SLEW, LOAD, "open")
    transient.add(Capture("setup", "rise", 10 * PS))
    with pytest.raises(FlowError, match="gates that drive QN"):
        transient.deck("open")


def test_unknown_history():
    with pytest.raises(FlowError, match="history 'nokit'"):
        capture.Transient(case_bench(DLL), DLL.constraints[0], SLEW, SLEW, LOAD, "nokit")


def test_open_search_needs_the_relaxed_delays(tmp_path):
    with pytest.raises(FlowError, match="relaxed delays"):
        constraint.search_entry(tmp_path, case_bench(DFF), DFF.constraints[0], SLEW, SLEW, LOAD,
                                {("setup", "rise"): bracket()}, tables=(("setup", "rise"),), history="open")


def test_histories_of_each_kind_of_storage():
    assert capture.histories(DFF.constraints[0]) == ("open",)
    assert capture.histories(DLL.constraints[0]) == ("toggled", "open")
    assert all(capture.histories(arc) == ("toggled", "open") for arc in ICG.constraints)


def test_output_gates_of_the_kit_netlist(ci_config, kit_available):
    netlist = kit.cell_netlist(flowconfig.kit_path(ci_config, "netlist"), DFF.name)
    assert kit.output_gates(netlist, "QN") == ("N_M11_g", "N_M23_g")
    with pytest.raises(FlowError, match="no transistor drives Q$"):
        kit.output_gates(netlist, "Q")


# The bound and the check

@pytest.mark.parametrize("value, expected", [(30 * PS, 2 * PS), (40 * PS, 2 * PS), (40.2 * PS, 2.01 * PS),
                                             (-50 * PS, 2.5 * PS), (0.0, 2 * PS)])
def test_bound(value, expected):
    assert constraint.bound(value) == pytest.approx(expected)


def fake_runs(monkeypatch, passing, searched):
    """run_captures passes a check where passing[(history, table)] says so, and search_entry finds
    searched[(history, table)]; both record what they were asked."""
    asked = []

    def run_captures(folder, bench, arc, constrained, related, load, title, history, wanted, relaxed, entry,
                     relaxed_wanted=()):
        asked.append(("check", history, tuple(wanted)))
        return {(table, offset): Outcome(passing[(history, table)]) for table, offset in wanted}

    def search_entry(folder, bench, arc, constrained, related, load, starts, title, tables, history, relaxed):
        asked.append(("search", history, dict(starts)))
        return {table: type("Found", (), {"value": searched[(history, table)]}) for table in tables}, relaxed, 1

    monkeypatch.setattr(constraint, "run_captures", run_captures)
    monkeypatch.setattr(constraint, "search_entry", search_entry)
    return asked


SETUP, HOLD = ("setup", "rise"), ("hold", "fall")


def check(values, arc=DLL.constraints[0]):
    return constraint.check_histories("folder", case_bench(DLL), arc, SLEW, SLEW, LOAD, values, {})


def test_check_that_passes_keeps_the_searched_values(monkeypatch):
    asked = fake_runs(monkeypatch, {(h, t): True for h in ("toggled", "open") for t in (SETUP, HOLD)}, {})
    found = check({SETUP: 10 * PS, HOLD: 50 * PS})
    assert found == {SETUP: (10 * PS, "stored"), HOLD: (50 * PS, "stored")}
    # each value is checked at itself relaxed by the bound, in one run under toggled and one run each under open
    checks = [(history, [(table, offset / PS) for table, offset in wanted]) for _, history, wanted in asked]
    assert checks == [("toggled", [(SETUP, pytest.approx(12)), (HOLD, pytest.approx(52.5))]),
                      ("open", [(SETUP, pytest.approx(12))]), ("open", [(HOLD, pytest.approx(52.5))])]


def test_failed_check_takes_the_larger_value_in_either_order(monkeypatch):
    passing = {("toggled", SETUP): False, ("toggled", HOLD): True, ("open", SETUP): False, ("open", HOLD): False}
    for toggled, opened in ((13 * PS, 14 * PS), (14 * PS, 13 * PS)):
        searched = {("toggled", SETUP): toggled, ("open", SETUP): opened, ("open", HOLD): 49 * PS}
        asked = fake_runs(monkeypatch, passing, searched)
        found = check({SETUP: 10 * PS, HOLD: 50 * PS})
        assert found[SETUP] == (14 * PS, "toggled" if toggled > opened else "open")
        # a search under another history that ends below the searched value leaves it
        assert found[HOLD] == (50 * PS, "stored")
        searches = [(history, {table: [end / PS for end in ends] for table, ends in starts.items()})
                    for kind, history, starts in asked if kind == "search"]
        assert searches[0] == ("toggled", {SETUP: [pytest.approx(12), pytest.approx(14)]})


def test_flip_flop_is_checked_left_open_alone(monkeypatch):
    asked = fake_runs(monkeypatch, {("open", SETUP): False, ("open", HOLD): True}, {("open", SETUP): 13 * PS})
    found = check({SETUP: 10 * PS, HOLD: 50 * PS}, DFF.constraints[0])
    assert found == {SETUP: (13 * PS, "open"), HOLD: (50 * PS, "stored")}
    # one run for each value's check, then the failing one searched, all from the operating point
    assert [(kind, history) for kind, history, _ in asked] == [("check", "open")] * 2 + [("search", "open")]


# Rows of committed libraries at ss searched again under another history, each value against the library's by the
# specification's bound

def constraint_table(path, cell, timing_type, table_name):
    """(constrained slews, related slews, values) of one of D's constraint tables, in ps."""
    timing = next(timing for pin in kit.cell_group(path, cell.name).get_groups("pin") if str(pin.args[0]) == "D"
                  for timing in pin.get_groups("timing") if str(timing["timing_type"]).strip('"') == timing_type)
    table = timing.get_groups(table_name)[0]
    rows, columns = (list(table.get_array(key).ravel()) for key in ("index_1", "index_2"))
    return rows, columns, table.get_array("values").tolist()


def ss_bench(cell, tmp_path):
    config = flowconfig.load(ROOT / "configs" / "study.toml")
    config["build"] = str(tmp_path / "build")
    netlist, paths = benches.netlists(config, cell.name)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", "ss"), cell.name)
    return benches.make_bench(config, "ss", cell, netlist, paths["wrapped"], header)


def misses(slews, library, results, axis, history):
    """The entries whose value searched under the history is more than the bound from the library's."""
    found = []
    for slew, value, (searched, error, _) in zip(slews, library, results):
        assert not error, error
        print(f"{axis} {slew:g} ps: library {value / PS:.3f} ps, {history} {searched / PS:.3f} ps")
        if abs(searched - value) > constraint.bound(value):
            found.append(f"{slew:g} ps: {value / PS:.3f} against {searched / PS:.3f}")
    return found


# DLLx1: the hold of D falling at 320 ps data slew after a 0 was captured in the cycle before and D rose with the
# latch open, at every related slew

CONSTRAINED = 320e-12


def toggled_hold(folder, bench, related, centre):
    starts = {HOLD: bracket(centre, 1 * PS)}
    searches, _, _ = constraint.search_entry(folder, bench.at_constraint(CONSTRAINED, related), DLL.constraints[0],
                                             CONSTRAINED, related, LOAD, starts, title="history", tables=(HOLD,),
                                             history="toggled")
    return searches[HOLD].value


def test_dllx1_ss_hold_fall_holds_for_toggling_data(kit_available, tmp_path):
    bench = ss_bench(DLL, tmp_path)
    rows, related, values = constraint_table(ROOT / "results" / "fresh" / "ss" / f"{DLL.name}.lib", DLL,
                                             "hold_rising", "fall_constraint")
    library = [value * PS for value in values[rows.index(CONSTRAINED / PS)]]
    jobs = [(toggled_hold, (bench, slew * PS, value)) for slew, value in zip(related, library)]
    results = spice.run_all(jobs, tmp_path / "runs", 4)
    assert not misses(related, library, results, "related", "toggled")


# DFFHQNx1: the setup of D rising at 320 ps clock slew after the clock rested low for good, its master open from
# the operating point, at every data slew

RELATED = 320e-12


def open_setup(folder, bench, constrained, centre):
    arc = DFF.constraints[0]
    bench = bench.at_constraint(constrained, RELATED)
    relaxed = {}
    constraint.run_captures(folder, bench, arc, constrained, RELATED, LOAD, "history", "stored", [], relaxed,
                            "relaxed", ["rise"])
    searches, _, _ = constraint.search_entry(folder, bench, arc, constrained, RELATED, LOAD,
                                             {SETUP: bracket(centre, 2 * PS)}, title="history", tables=(SETUP,),
                                             history="open", relaxed=relaxed)
    return searches[SETUP].value


def test_dffhqnx1_ss_setup_rise_holds_with_the_clock_left_low(kit_available, tmp_path):
    bench = ss_bench(DFF, tmp_path)
    rows, related, values = constraint_table(ROOT / "results" / "fresh" / "ss" / f"{DFF.name}.lib", DFF,
                                             "setup_rising", "rise_constraint")
    library = [row[related.index(RELATED / PS)] * PS for row in values]
    jobs = [(open_setup, (bench, slew * PS, value)) for slew, value in zip(rows, library)]
    results = spice.run_all(jobs, tmp_path / "runs", 4)
    assert not misses(rows, library, results, "constrained", "open")


# The operating point of an open run

def open_transient():
    transient = capture.Transient(case_bench(DLL), DLL.constraints[0], SLEW, SLEW, LOAD, "open")
    transient.add(Capture("hold", "fall", 20 * PS))
    return transient


def fake_spice(monkeypatch, errors):
    """spice.run raising the given error for each deck in turn, then returning the deck's options line (None in
    a deck without one)."""
    tried = []

    def run(deck, folder, osdi):
        tried.append(next((line for line in deck.split("\n") if line.startswith(".option itl1")), None))
        if len(tried) <= len(errors):
            raise FlowError(errors[len(tried) - 1])
        return tried[-1]

    monkeypatch.setattr(spice, "run", run)
    return tried


OP_FAILED = "ngspice failed on deck.sp: Error: Transient op failed, timestep too small"


def test_open_run_tries_each_setting_while_no_operating_point_is_found(monkeypatch):
    tried = fake_spice(monkeypatch, [OP_FAILED] * (len(capture.OPERATING_POINT) - 1))
    assert constraint.run_deck(open_transient(), "open", "folder") == ".option itl1=100000"
    assert tried == [f".option {settings}" for settings in capture.OPERATING_POINT]


STEP_TOO_SMALL = ("ngspice failed on deck.sp: doAnalyses: TRAN:  Timestep too small; time = 6.80778e-11, "
                  "timestep = 2.5e-24: trouble with node \"xdut.n_m0_g\"")


def test_open_run_that_stops_on_too_small_a_step_tries_the_next_setting(monkeypatch):
    tried = fake_spice(monkeypatch, [STEP_TOO_SMALL])
    assert constraint.run_deck(open_transient(), "open", "folder") == f".option {capture.OPERATING_POINT[1]}"
    assert len(tried) == 2


def test_stored_run_that_stops_on_too_small_a_step_fails(monkeypatch):
    transient = capture.Transient(case_bench(DLL), DLL.constraints[0], SLEW, SLEW, LOAD)
    transient.add(Capture("hold", "fall", 20 * PS))
    tried = fake_spice(monkeypatch, [STEP_TOO_SMALL])
    with pytest.raises(FlowError, match="Timestep too small"):
        constraint.run_deck(transient, "stored", "folder")
    assert len(tried) == 1


def test_open_run_stops_on_any_other_error(monkeypatch):
    tried = fake_spice(monkeypatch, ["ngspice failed on deck.sp: Error: unknown subckt"])
    with pytest.raises(FlowError, match="unknown subckt"):
        constraint.run_deck(open_transient(), "open", "folder")
    assert len(tried) == 1


def test_open_run_with_no_operating_point_fails(monkeypatch):
    fake_spice(monkeypatch, [OP_FAILED] * len(capture.OPERATING_POINT))
    with pytest.raises(FlowError, match="op failed"):
        constraint.run_deck(open_transient(), "open", "folder")
