import math

import pytest

from ilex import FlowError, cells, kit, spice
from ilex.characterise import bench as benches, capture, constraint
from ilex.characterise.capture import Capture, Outcome
from ilex.characterise.search import DOUBLINGS, EXTRA, RESOLUTION, Search, bracket, predict, start
from conftest import CASES, crossings, first_passing, pwl, sweep

CELL = "DFFHQNx1_ASAP7_75t_R"
PS = 1e-12
SLEW = 20e-12
LOAD = 0.72e-15
VDD = 0.7
RELAXED = 50e-12
ENTRY = f"{CELL} D against CLK constrained 20 ps related 20 ps"
FLIP_FLOP = cells.find(CELL).constraints[0]
LATCH = cells.ConstraintArc("CLK", "D", "Q", closing="fall", inverting=False, storage="latch")


def linear(threshold, slope=0.05 / PS):
    """Outcomes of a push-out whose margin falls linearly with the offset and crosses zero at threshold."""
    def outcome(offset):
        margin = (threshold - offset) * slope
        return Outcome(margin <= 0, margin)
    return outcome


def drive(search, outcome, rounds=100):
    for _ in range(rounds):
        if search.done:
            return search
        for offset in search.wanted():
            search.record(offset, outcome(offset))
    raise AssertionError(f"{search.name}: still open after {rounds} rounds")


def in_ps(*values):
    return [value / PS for value in values]


# Bracket

@pytest.mark.parametrize("threshold, ends", [(5 * PS, (2, 10)), (-5 * PS, (-10, -2))])
def test_bracket_doubles_once(threshold, ends):
    search = Search("entry", -2 * PS, 2 * PS)
    outcome = linear(threshold)
    for _ in range(2):
        for offset in search.wanted():
            search.record(offset, outcome(offset))
    assert search.bracketed and search.doubled == 1 and search.steps == 3
    assert in_ps(search.failing, search.passing) == pytest.approx(ends)

    drive(search, outcome)
    assert search.doubled == 1
    assert abs(search.value - threshold) < 1e-6 * PS


def test_bracket_that_never_closes():
    search = Search(f"{ENTRY} setup rise", -2 * PS, 2 * PS)
    with pytest.raises(FlowError, match=f"{ENTRY} setup rise: bracket never closes"):
        drive(search, lambda offset: Outcome(False))
    assert search.doubled == DOUBLINGS


# From (-2, 2) ps the passing end after each doubling is at 10, 26, 58, 122, 250 and 506 ps.
@pytest.mark.parametrize("threshold, closes", [(506 * PS * (1 - 1e-6), True), (506 * PS * (1 + 1e-6), False)])
def test_last_doubling(threshold, closes):
    search = Search(f"{ENTRY} hold rise", -2 * PS, 2 * PS)
    if closes:
        drive(search, linear(threshold))
        assert search.doubled == DOUBLINGS
        assert abs(search.value - threshold) < 1e-6 * PS
    else:
        with pytest.raises(FlowError, match="never closes"):
            drive(search, linear(threshold))


def test_bracket_the_wrong_way():
    search = Search(f"{ENTRY} hold fall", -2 * PS, 2 * PS)
    with pytest.raises(FlowError, match=f"{ENTRY} hold fall: passes at -2.000 ps but fails at 2.000 ps"):
        drive(search, lambda offset: Outcome(offset < 0))


def test_bracket_around_a_prediction_or_open():
    assert in_ps(*bracket(3 * PS, 1 * PS)) == pytest.approx([2, 4])
    assert in_ps(*bracket()) == pytest.approx([-2, 2])
    assert in_ps(*start((3 * PS, "plane"))) == pytest.approx([2.85, 3.15])
    assert in_ps(*start((3 * PS, "parabola"))) == pytest.approx([2.65, 3.35])
    assert in_ps(*start((3 * PS, "seed"))) == pytest.approx([2, 4])
    assert in_ps(*start(None)) == pytest.approx([-2, 2])
    with pytest.raises(FlowError, match="no half-width"):
        bracket(3 * PS)


SHAPE = (7, 7)
SEED = (3, 3)


@pytest.mark.parametrize("near, middle, far", [(5.0, 2.0, 1.0), (1.0, 2.0, 5.0)])
def test_prediction_on_the_seeds_row_and_column_in_both_orders(near, middle, far):
    # the parabola through the three entries before it, rising or falling, on both axes and both sides
    for entry, points in (((5, 3), [(4, 3), SEED, (2, 3)]), ((1, 3), [(2, 3), SEED, (4, 3)]),
                          ((3, 0), [(3, 1), (3, 2), SEED])):
        found = dict(zip(points, (near, middle, far)))
        assert predict(entry, found, SHAPE) == (3 * near - 3 * middle + far, "parabola")
    # a seed on the edge leaves a line through two for the entry two steps out
    assert predict((3, 2), {(3, 1): near, (3, 0): middle}, SHAPE, seed=(3, 0)) == (
        2 * near - middle, "line")


@pytest.mark.parametrize("first, second", [(7.0, -1.0), (-1.0, 7.0)])
def test_prediction_off_the_axes_takes_both_neighbours_in_either_order(first, second):
    # entry (5, 1): neighbours (4, 1) and (5, 2), the square's far corner (4, 2)
    found = {(4, 1): first, (5, 2): second, (4, 2): 2.0}
    swapped = {(4, 1): second, (5, 2): first, (4, 2): 2.0}
    assert predict((5, 1), found, SHAPE) == predict((5, 1), swapped, SHAPE) == (4.0, "plane")


def test_prediction_next_to_the_seed_and_at_it():
    assert predict((3, 4), {SEED: 1.5}, SHAPE) == (1.5, "seed")
    assert predict(SEED, {}, SHAPE) is None


def test_prediction_without_its_neighbour_fails():
    with pytest.raises(FlowError, match=r"entry \(5, 1\): no value at \(4, 2\)"):
        predict((5, 1), {(4, 1): 1.0, (5, 2): 1.0}, SHAPE)


# Limits

@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_pushout_limit(share, passed):
    outcome = capture.judge((True, RELAXED * 1.1 * share, None), RELAXED, VDD)
    assert outcome.passed == passed
    assert (outcome.margin > 0) == (not passed)


@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_glitch_limit(share, passed):
    outcome = capture.judge((True, None, 0.1 * VDD * share), None, VDD)
    assert outcome.passed == passed
    assert (outcome.margin > 0) == (not passed)


def test_small_glitch_but_output_moved():
    assert not capture.judge((False, None, 0.01 * VDD), None, VDD).passed


def test_output_that_never_switches_has_no_margin():
    outcome = capture.judge((False, None, None), RELAXED, VDD)
    assert not outcome.passed and outcome.margin is None


# Value and steps

def test_value_on_a_linear_pushout():
    search = drive(Search("entry", -2 * PS, 2 * PS), linear(1.234 * PS))
    assert abs(search.value - 1.234 * PS) < 1e-6 * PS


def test_value_without_margin_at_the_failing_end():
    threshold = 1.234 * PS
    pushout = linear(threshold)
    search = drive(Search("entry", -2 * PS, 2 * PS),
                   lambda offset: pushout(offset) if offset >= threshold else Outcome(False))
    assert search.value == search.passing
    assert threshold <= search.value <= threshold + RESOLUTION / 2 ** EXTRA
    assert search.extra_used == EXTRA
    assert search.steps == 2 + math.ceil(math.log2(4 * PS / RESOLUTION)) + EXTRA


# ceil(log2(W / 0.1 ps)) halvings, with widths on and just past the powers of two
@pytest.mark.parametrize("width, halvings", [
    (0.1 * PS, 0),
    (0.1 * PS * (1 + 1e-6), 1),
    (3.2 * PS * (1 - 1e-6), 5),
    (3.2 * PS * (1 + 1e-6), 6),
    (4 * PS, 6),
    (50 * PS, 9),
])
def test_halvings(width, halvings):
    search = drive(Search("entry", -0.5 * width, 0.5 * width), linear(0.2 * width))
    assert search.doubled == 0
    assert search.steps - 2 == halvings == math.ceil(math.log2(width / RESOLUTION))


# Garbled input

@pytest.mark.parametrize("low, high", [(1 * PS, 1 * PS), (2 * PS, 1 * PS)])
def test_empty_bracket(low, high):
    with pytest.raises(FlowError, match="entry: bracket .* is empty"):
        Search("entry", low, high)


def test_value_before_the_end():
    search = Search("entry", -2 * PS, 2 * PS)
    with pytest.raises(FlowError, match="has not ended"):
        search.value
    for offset in search.wanted():
        search.record(offset, linear(1.234 * PS)(offset))
    with pytest.raises(FlowError, match="has not ended"):
        search.value


def test_offset_recorded_twice():
    search = Search("entry", -2 * PS, 2 * PS)
    search.record(-2 * PS, Outcome(False))
    with pytest.raises(FlowError, match="simulated twice"):
        search.record(-2 * PS, Outcome(False))


# Measures

@pytest.fixture
def case_transient():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(CELL, ["VSS", "VDD", "CLK", "D", "QN"], [], [], [])
    bench = benches.bench(cells.DFFHQNx1, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)
    transient = capture.Transient(bench, FLIP_FLOP, SLEW, SLEW, LOAD)
    transient.add(Capture("setup", "rise", 10 * PS))
    return transient


def fake_result(values):
    return spice.Result(deck="fake.sp", log="", values=values, failed=[])


def test_read_a_capture(case_transient):
    # setup rise: QN falls from its high level
    # the deck times the output from the start of the watch, and read takes off the clock crossing's lead
    slot = case_transient.slots[0]
    lead = slot.clock - slot.watch_from
    assert lead > 5 * PS
    values = {"before0": 0.7, "level0": 0.01, "delay0": 60 * PS + lead}
    found = capture.read(case_transient, fake_result(values), "entry")
    assert found[0][0] and found[0][2] is None
    assert found[0][1] == pytest.approx(60 * PS, abs=1e-6 * PS)
    found = capture.read(case_transient, fake_result({"before0": 0.7, "level0": 0.69}), "entry")
    assert found[0] == (False, None, None)


def test_read_an_output_ahead_of_the_clock_crossing(case_transient):
    # a slow clock edge that the capture races through: QN crosses before the clock does
    slot = case_transient.slots[0]
    lead = slot.clock - slot.watch_from
    found = capture.read(case_transient, fake_result({"before0": 0.7, "level0": 0.01, "delay0": 0.5 * lead}),
                         "entry")
    assert found[0][0] and found[0][1] == pytest.approx(-0.5 * lead)
    assert capture.judge(found[0], 60 * PS, VDD).passed


@pytest.mark.parametrize("level, stayed", [(0.0701, False), (0.0699, True), (0.3499, False), (0.3501, False)])
def test_read_an_output_still_moving_without_a_crossing(case_transient, level, stayed):
    # past half-way at the probe but the delay measure failed: a failed capture while QN is still more than
    # 10 % of VDD from its new rail, and an error once it is settled there
    values = {"before0": 0.7, "level0": level}
    if stayed:
        with pytest.raises(FlowError, match="measure delay0 failed"):
            capture.read(case_transient, fake_result(values), "entry")
    else:
        assert capture.read(case_transient, fake_result(values), "entry")[0] == (False, None, None)


def test_read_an_output_still_moving_with_a_crossing(case_transient):
    slot = case_transient.slots[0]
    values = {"before0": 0.7, "level0": 0.15, "delay0": 67 * PS + slot.clock - slot.watch_from}
    found = capture.read(case_transient, fake_result(values), "entry")
    assert found[0][0] and found[0][1] == pytest.approx(67 * PS)


@pytest.mark.parametrize("values, message", [
    ({"before0": 0.7, "level0": 0.01}, "measure delay0 failed"),
    ({"before0": 0.7}, "measure level0 failed"),
    ({"level0": 0.01, "delay0": 60 * PS}, "measure before0 failed"),
    ({"before0": 0.3, "level0": 0.01, "delay0": 60 * PS}, "entry: QN was at 0.3 V before capture 0"),
])
def test_read_missing_or_garbled(case_transient, values, message):
    with pytest.raises(FlowError, match=message):
        capture.read(case_transient, fake_result(values), "entry")


def test_deck_places_the_offsets(case_transient):
    # offsets off any grid, in captures running past 10 ns
    transient = case_transient
    for number in range(100):
        if transient.slots[-1].clock > 10.5e-9:
            break
        kind, edge = constraint.TABLES[number % 4]
        transient.add(Capture(kind, edge, (1.234567 + 0.0123 * number) * PS))
    text = transient.deck("placement")
    bench = transient.bench
    clock = crossings(pwl(text, "clk"), bench.level("input", "rise"))
    data = {edge: crossings(pwl(text, "d"), bench.level("input", edge)) for edge in ("rise", "fall")}
    errors = []
    for slot in transient.slots:
        sign = -1 if slot.capture.kind == "setup" else 1
        clock_crossing = min(clock, key=lambda time: abs(time - slot.clock))
        data_crossing = min(data[slot.capture.edge], key=lambda time: abs(time - slot.data))
        errors.append((abs(sign * (data_crossing - clock_crossing) - slot.capture.offset), slot.clock))
    error, at = max(errors)
    assert transient.slots[-1].clock > 10e-9
    assert error < 1e-3 * PS, f"offset placed {error / PS:.4f} ps off at {at * 1e9:.3f} ns"


# ngspice

# Starting brackets of 1 ps around the values that a search at the 0.4 ps step gave, to keep the run count
# down. A bracket that misses its value doubles outward.
CENTRES = {("setup", "rise"): 9.4, ("setup", "fall"): 0.6, ("hold", "rise"): -4.4, ("hold", "fall"): 13.4}
FINE_TABLE = ("setup", "rise")
SWEEP_STEPS = range(-10, 11)
# each table's sweep is split over two runs, each with its own relaxed capture, to run them side by side
SWEEP_PARTS = 2
SEARCHED = {}


@pytest.fixture
def kit_bench(ci_config, kit_available):
    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
    return benches.make_bench(ci_config, "tt", description, netlist, paths["wrapped"], header).at_constraint(SLEW, SLEW)


@pytest.fixture
def searched(kit_bench, tmp_path):
    """The 0.1 ps searches of the four tables and the 0.01 ps search of one, run side by side once per file."""
    if not SEARCHED:
        starts = {table: bracket(centre * PS, 0.5 * PS) for table, centre in CENTRES.items()}
        common = (kit_bench, FLIP_FLOP, SLEW, SLEW, LOAD, starts)
        jobs = [(constraint.search_entry, common),
                (constraint.search_entry, common + ("constraint", (FINE_TABLE,), 0.01 * PS))]
        results = spice.run_all(jobs, tmp_path / "searches", 2)
        for _, error, _ in results:
            if error:
                raise FlowError(error)
        SEARCHED["coarse"], SEARCHED["fine"] = (value[0] for value, _, _ in results)
    return SEARCHED


def test_output_that_never_switches(kit_bench, tmp_path, monkeypatch):
    deck = capture.Transient.deck

    def held_data(self, title):
        return "\n".join("vd d 0 0" if line.startswith("vd ") else line for line in deck(self, title).split("\n"))

    # D held low: QN stays high, so not even the relaxed capture switches
    monkeypatch.setattr(capture.Transient, "deck", held_data)
    starts = {("setup", "rise"): bracket()}
    with pytest.raises(FlowError, match=f"{ENTRY}: .*did not switch"):
        constraint.search_entry(tmp_path, kit_bench, FLIP_FLOP, SLEW, SLEW, LOAD, starts, tables=(("setup", "rise"),))


def test_bisection_against_a_sweep(searched, kit_bench, tmp_path):
    searches = searched["coarse"]
    parts = []
    for table in constraint.TABLES:
        captures = [(table, searches[table].value + step * 0.1 * PS) for step in SWEEP_STEPS]
        parts += [captures[part::SWEEP_PARTS] for part in range(SWEEP_PARTS)]
    results = spice.run_all([(sweep, (kit_bench, FLIP_FLOP, SLEW, LOAD, part)) for part in parts], tmp_path / "sweep", 3)
    assert [error for _, error, _ in results] == [None] * len(parts)

    swept = {table: [] for table in constraint.TABLES}
    for part, (passed, _, _) in zip(parts, results):
        for (table, offset), outcome in zip(part, passed):
            swept[table].append((offset, bool(outcome.passed)))
    figures = {}
    for table, search in searches.items():
        ordered = sorted(swept[table])
        pattern = "".join("P" if passed else "F" for _, passed in ordered)
        first = first_passing(dict(ordered))
        figures[table] = (search.value / PS, first / PS)
        print(f"{' '.join(table)}: bisection {search.value / PS:.4f} ps, sweep {pattern} from "
              f"{ordered[0][0] / PS:.4f} ps, first passing {first / PS:.4f} ps")

    for table, (value, first) in figures.items():
        assert abs(first - value) <= 0.2, f"{table}: bisection {value:.3f} ps, sweep {first:.3f} ps"


def test_crossing_against_a_finer_search(searched):
    coarse, fine = searched["coarse"][FINE_TABLE], searched["fine"][FINE_TABLE]
    assert fine.passing - fine.failing <= 0.01 * PS
    print(f"{' '.join(FINE_TABLE)}: 0.1 ps search {coarse.value / PS:.4f} ps, 0.01 ps search {fine.value / PS:.4f} ps")
    assert abs(coarse.value - fine.value) <= 0.02 * PS
