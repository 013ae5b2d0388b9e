import dataclasses

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ilex import FlowError, cells, kit, liberty
from ilex.characterise import bench as benches, capacitance, delay, fresh
from conftest import CASES, level_at, pwl

SCAN = cells.SDFLx1


# Conditions and the kit's arc list

@pytest.mark.parametrize("text, levels", [
    ("(!SE * SI)", {"SE": 0, "SI": 1}),
    ('"D"', {"D": 1}),
    ("!D & SE", {"D": 0, "SE": 1}),
    ("((D * !SI))", {"D": 1, "SI": 0}),
    ("", {}),
])
def test_condition_of_a_product(text, levels):
    assert kit.condition(text, "case") == levels


@pytest.mark.parametrize("text, message", [
    ("(D * SE) + (!D * !SE)", "not a product"),
    ("D * !D", "both levels"),
    ("D *", "not a product"),
    ("1", "not a product"),
])
def test_garbled_condition(text, message):
    with pytest.raises(FlowError, match=message):
        kit.condition(text, "case")


def test_cell_timing_of_the_case():
    found = kit.cell_timing(CASES / "timing.lib", "case_scan")
    assert found == [("QN", "CLK", "falling_edge", ""),
                     ("CLK", "CLK", "min_pulse_width", "(D * SE) + (!D * !SE)"),
                     ("D", "CLK", "setup_falling", "(!SE * SI)"),
                     ("D", "CLK", "setup_falling", "(SI * !SE)"),
                     ("D", "CLK", "hold_falling", "")]
    assert kit.cell_timing(CASES / "timing.lib", "case_other") == [("A", "B", "combinational", "")]


def test_cell_timing_of_a_missing_or_unclosed_cell(tmp_path):
    with pytest.raises(FlowError, match="no cell nokit_cell"):
        kit.cell_timing(CASES / "timing.lib", "nokit_cell")
    with pytest.raises(FlowError, match="kit Liberty not found"):
        kit.cell_timing(tmp_path / "nokit.lib", "case_scan")
    cut = tmp_path / "cut.lib"
    cut.write_text((CASES / "timing.lib").read_text().split("timing_type : hold_falling;")[0])
    with pytest.raises(FlowError, match="no closing brace"):
        kit.cell_timing(cut, "case_scan")


def test_cell_timing_without_a_timing_type_is_combinational(tmp_path):
    path = tmp_path / "untyped.lib"
    path.write_text((CASES / "timing.lib").read_text().replace("timing_type : combinational;", ""))
    assert kit.cell_timing(path, "case_other") == [("A", "B", "combinational", "")]


def test_cell_timing_without_a_related_pin(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "timing.lib").read_text().replace('related_pin : "B";', ""))
    with pytest.raises(FlowError, match="without related_pin"):
        kit.cell_timing(path, "case_other")


def scan_groups():
    """The timing groups of SDFLx1 as its kit Liberty names them, with a pulse width that we do not build."""
    groups = [("QN", "CLK", "falling_edge", ""), ("CLK", "CLK", "min_pulse_width", "(D * SE) + (!D * !SE)")]
    for pin, conditions in (("D", ("(!SE * SI)", "(!SE * !SI)")), ("SE", ("(D * !SI)", "(!D * SI)")),
                            ("SI", ("(D * SE)", "(!D * SE)"))):
        for kind in ("hold_falling", "setup_falling"):
            groups += [(pin, "CLK", kind, when) for when in conditions + ("",)]
    return groups


def test_scan_arcs_against_the_kit():
    others = fresh.check_arcs(SCAN, scan_groups(), "case")
    assert others == [("CLK", "CLK", "min_pulse_width", "(D * SE) + (!D * !SE)")]
    assert len(SCAN.timing_groups()) == 19


def test_a_group_the_description_lacks():
    groups = scan_groups() + [("SE", "CLK", "setup_falling", "(D * SI)")]
    with pytest.raises(FlowError, match="the cell description lacks: setup_falling of SE against CLK when D \\* SI"):
        fresh.check_arcs(SCAN, groups, "case")


def test_a_group_the_kit_lacks():
    groups = [group for group in scan_groups() if group != ("SI", "CLK", "hold_falling", "")]
    with pytest.raises(FlowError, match="the kit's Liberty lacks: hold_falling of SI against CLK$"):
        fresh.check_arcs(SCAN, groups, "case")


def test_flip_flop_arcs_against_the_kit():
    groups = [("QN", "CLK", "rising_edge", ""), ("CLK", "CLK", "min_pulse_width", "D"),
              ("D", "CLK", "hold_rising", ""), ("D", "CLK", "setup_rising", "")]
    assert fresh.check_arcs(cells.DFFHQNx3, groups, "case") == [("CLK", "CLK", "min_pulse_width", "D")]
    with pytest.raises(FlowError, match="lacks: falling_edge"):
        fresh.check_arcs(cells.DFFHQNx3, [("QN", "CLK", "falling_edge", "")] + groups[1:], "case")


# The larger of several tables

def test_largest_in_both_orders():
    first = np.array([[1.0, 5.0], [-3.0, 2.0]])
    second = np.array([[2.0, 4.0], [-4.0, 2.5]])
    expected = [[2.0, 5.0], [-3.0, 2.5]]
    assert liberty.largest("case", [first, second]).tolist() == expected
    assert liberty.largest("case", [second, first]).tolist() == expected
    assert liberty.largest("case", [first]).tolist() == first.tolist()


def test_largest_of_garbled_tables():
    with pytest.raises(FlowError, match="no table"):
        liberty.largest("case", [])
    with pytest.raises(FlowError, match="shapes"):
        liberty.largest("case", [np.zeros((2, 2)), np.zeros((2, 3))])
    with pytest.raises(FlowError, match="not finite"):
        liberty.largest("case", [np.zeros((2, 2)), np.array([[0.0, np.nan], [0.0, 0.0]])])


def test_spread_of_side_states():
    members = [{"cell_rise": np.array([[1.0, 2.0]])}, {"cell_rise": np.array([[1.5, 1.0]])},
               {"cell_rise": np.array([[1.25, 1.75]])}]
    assert fresh.spread(members, 1e-12) == {"cell_rise": 1.0}
    assert fresh.spread(members[::-1], 1e-12) == {"cell_rise": 1.0}


def test_conditional_constraint_group(tmp_path):
    arc = SCAN.constraints[2]
    assert arc.pin == "SE" and arc.when == "D * !SI"
    rows = np.arange(9, dtype=float).reshape(3, 3)
    indices = (np.array([10.0, 20.0, 40.0]),) * 2
    conditional = liberty.constraint_group(arc, "setup_falling", "constraint_template_3x3", indices,
                                           {"rise_constraint": rows, "fall_constraint": rows}, when=arc.when)
    plain = liberty.constraint_group(arc, "setup_falling", "constraint_template_3x3", indices,
                                     {"rise_constraint": rows, "fall_constraint": rows})
    group = liberty.cell_group(SCAN, 1.0, {pin: (0.5, 0.5) for pin in ("CLK", "D", "SE", "SI")},
                               {"SE": [conditional, plain]}, {"max_transition": 40.0, "max_capacitance": 4.0})
    path = tmp_path / "case.lib"
    liberty.write(liberty.library(kit.read_header(CASES / "header.lib"), "case_lib", "case", [group]), path)
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    found = [timing["when"] for timing in pins["SE"].get_groups("timing")]
    assert [str(when).strip('"') if when is not None else None for when in found] == ["D * !SI", None]
    assert str(cell.get_groups("ff")[0]["clocked_on"]).strip('"') == "!CLK"


# The scan flop's description

def selected(levels):
    return levels["SI"] if levels["SE"] else levels["D"]


def test_scan_clock_states_store_what_they_capture():
    states = SCAN.capacitance_states["CLK"]
    assert len(states) == 8
    assert all(state["stored"] == selected(state) for state in states)
    for pin in ("D", "SE", "SI"):
        assert len(SCAN.capacitance_states[pin]) == 16
        assert all(pin not in state for state in SCAN.capacitance_states[pin])


@pytest.mark.parametrize("arc", SCAN.constraints, ids=lambda arc: f"{arc.pin} {arc.when}")
def test_scan_constraint_senses(arc):
    # QN is the inverse of the captured value, which SE chooses between D and SI
    levels = dict(arc.side)
    captured = [selected(dict(levels, **{arc.pin: level})) for level in (0, 1)]
    assert captured[0] != captured[1]
    output = [1 - value for value in captured]
    assert arc.inverting == (output == [1, 0])


def test_scan_clocked_arcs_capture_their_data():
    for arc in SCAN.arcs:
        levels = dict(arc.side)
        assert [selected(dict(levels, **{arc.data: level})) for level in (0, 1)] == [0, 1]
        assert arc.rise_data == 0 and arc.timing_type == "falling_edge"


@pytest.fixture
def scan_bench():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(SCAN.name, ["VSS", "VDD", "CLK", "D", "QN", "SE", "SI"], [], [], [])
    return benches.bench(SCAN, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)


def test_scan_capacitance_stores_on_the_falling_edge(scan_bench):
    text = capacitance.deck(scan_bench, "SI", {"CLK": 1, "D": 1, "SE": 1, "stored": 1}, 20e-12)
    clock, data, enable = pwl(text, "clk"), pwl(text, "d"), pwl(text, "se")
    # the clock rests high and its store pulse goes low, while D carries the stored value and SE selects D
    assert clock[0][1] == pytest.approx(0.7)
    store = next(time for (time, volts), (_, after) in zip(clock, clock[1:]) if after < volts)
    assert data[-1][1] == pytest.approx(0.7) and max(time for time, _ in data) < store
    assert all(volts == 0 for time, volts in enable if time <= store + 2 * capacitance.GAP)
    assert enable[-1][1] == pytest.approx(0.7)


def test_flip_flop_capacitance_deck_unchanged(scan_bench):
    # the store of DFFHQNx1 goes through its arc's D with a rising edge from a low clock
    bench = dataclasses.replace(scan_bench, cell=cells.DFFHQNx1, ports=("vss", "vdd", "clk", "d", "qn"))
    clock = pwl(capacitance.deck(bench, "D", {"CLK": 0, "stored": 1}, 20e-12), "clk")
    assert [volts for _, volts in clock] == [0, 0, 0.7, 0.7, 0]


def test_bench_without_studied_steps(ci_config, kit_available):
    description = cells.find("DFFHQNx1_ASAP7_75t_R")
    netlist = kit.CellNetlist(description.name, ["VSS", "VDD", "CLK", "D", "QN"], [], [], [])
    del ci_config["steps"]["tt"][description.name]
    header = kit.read_header(CASES / "header.lib")
    bench = benches.make_bench(ci_config, "tt", description, netlist, "cell.sp", header)
    for at in (bench.at, bench.at_constraint):
        with pytest.raises(FlowError, match=r"no maximum steps at this corner.*\[steps.CORNER.DFFHQNx1"):
            at(20e-12)


# The scan flop's groups from its measured tables

INDICES = (np.array([10.0, 20.0]), np.array([1.0, 2.0]))


def test_clocked_group_takes_the_slowest_side_state_at_every_entry():
    # each side state is the slowest at one entry, and the order of the arcs does not matter
    base = np.array([[50.0, 60.0], [70.0, 80.0]])
    bumps = [np.array([[1.0, 0, 0, 0]]), np.array([[0, 2.0, 0, 0]]), np.array([[0, 0, 3.0, 0]]),
             np.array([[0, 0, 0, 4.0]])]
    tables = {arc: {kind: base + bump.reshape(2, 2) + offset for offset, kind in
                    enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}
              for arc, bump in zip(SCAN.arcs, bumps)}
    expected = [[51.0, 62.0], [73.0, 84.0]]
    for order in (list(tables), list(tables)[::-1]):
        timings, named, spreads = fresh.clocked_groups(SCAN.name, {arc: tables[arc] for arc in order},
                                                       "delay_template_2x2", INDICES, 1e-12)
        assert list(timings) == ["QN"] and len(timings["QN"]) == 1
        group = timings["QN"][0]
        assert group["timing_type"] == "falling_edge"
        assert group.get_groups("cell_rise")[0].get_array("values").tolist() == expected
        assert named["cell_rise"][0].tolist() == pytest.approx(np.array(expected))
        assert spreads["CLK to QN"]["cell_fall"] == 4.0


def entries(value):
    return {(i, j): {table: (value + 10 * i + j) * 1e-12 for table in
                     (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))}
            for i in range(2) for j in range(2)}


def test_constraint_groups_by_condition_and_their_larger():
    values = {arc: entries(number) for number, arc in enumerate(SCAN.constraints)}
    # the second condition of SE is the larger at one entry only
    values[SCAN.constraints[3]][(1, 0)][("setup", "rise")] = 50e-12
    timings, _, spreads = fresh.constraint_groups(SCAN.name, values, "constraint_template_2x2", INDICES, 1e-12)
    assert sorted(timings) == ["D", "SE", "SI"]
    setups = [group for group in timings["SE"] if group["timing_type"] == "setup_falling"]
    whens = [str(group["when"]).strip('"') if group["when"] is not None else None for group in setups]
    assert whens == ["D * !SI", "!D * SI", None]
    rise = setups[-1].get_groups("rise_constraint")[0].get_array("values")
    assert rise.tolist() == [[3.0, 4.0], [50.0, 14.0]]
    assert spreads["SE setup"]["rise_constraint"] == 38.0
    assert len(timings["D"]) == 6


def written_groups(cell):
    """(pin, related pin, timing_type, when) of the groups the fresh step writes for a cell, and the clocked
    groups with the side states' spread."""
    tables = {arc: {kind: np.zeros((2, 2)) for kind in ("cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition")} for arc in cell.arcs}
    clocked, _, spreads = fresh.clocked_groups(cell.name, tables, "delay_template_2x2", INDICES, 1e-12)
    checks, _, _ = fresh.constraint_groups(cell.name, {arc: entries(0) for arc in cell.constraints},
                                           "constraint_template_2x2", INDICES, 1e-12)
    written = set()
    for pin, groups in list(clocked.items()) + list(checks.items()):
        for group in groups:
            when = str(group["when"]).strip('"') if group["when"] is not None else ""
            written.add((pin, str(group["related_pin"]).strip('"'), str(group["timing_type"]), when))
    return written, clocked, spreads


def test_written_groups_are_the_described_ones():
    # the list that the fresh step holds to the kit's is the list that its writer makes
    assert written_groups(SCAN)[0] == SCAN.timing_groups()


def test_constraint_group_with_a_missing_entry():
    values = {SCAN.constraints[0]: entries(0)}
    del values[SCAN.constraints[0]][(1, 1)]
    with pytest.raises(FlowError, match="not finite"):
        fresh.constraint_groups(SCAN.name, values, "constraint_template_2x2", INDICES, 1e-12)


# Latches and the clock gate

LATCH_GROUPS = {
    "DLLx1_ASAP7_75t_R": [("Q", "CLK", "falling_edge", ""), ("Q", "D", "combinational", ""),
                          ("CLK", "CLK", "min_pulse_width", "D"), ("CLK", "CLK", "min_pulse_width", "!D"),
                          ("D", "CLK", "hold_rising", ""), ("D", "CLK", "setup_rising", "")],
    "DHLx2_ASAP7_75t_R": [("Q", "CLK", "rising_edge", ""), ("Q", "D", "combinational", ""),
                          ("CLK", "CLK", "min_pulse_width", "D"), ("CLK", "CLK", "min_pulse_width", "!D"),
                          ("D", "CLK", "hold_falling", ""), ("D", "CLK", "setup_falling", "")],
}


def gate_groups():
    """The timing groups of ICGx2 as its kit Liberty names them."""
    groups = [("GCLK", "CLK", "combinational_fall", "(ENA) + (!ENA * SE)"),
              ("GCLK", "CLK", "combinational_fall", "(!ENA * !SE)"), ("GCLK", "CLK", "combinational", ""),
              ("CLK", "CLK", "min_pulse_width", "(ENA) + (!ENA * SE)"),
              ("CLK", "CLK", "min_pulse_width", "(!ENA * !SE)")]
    for pin, when in (("ENA", "!SE"), ("SE", "!ENA")):
        for kind in ("hold_rising", "setup_rising"):
            groups += [(pin, "CLK", kind, when), (pin, "CLK", kind, "")]
    return groups


@pytest.mark.parametrize("name", sorted(LATCH_GROUPS))
def test_latch_arcs_against_the_kit(name):
    others = fresh.check_arcs(cells.find(name), LATCH_GROUPS[name], "case")
    assert [kind for _, _, kind, _ in others] == ["min_pulse_width", "min_pulse_width"]
    with pytest.raises(FlowError, match="the kit's Liberty lacks: combinational of Q against D$"):
        fresh.check_arcs(cells.find(name), [group for group in LATCH_GROUPS[name] if group[1] != "D"], "case")


def test_gate_arcs_against_the_kit():
    others = fresh.check_arcs(cells.ICGx2, gate_groups(), "case")
    assert sorted({kind for _, _, kind, _ in others}) == ["combinational_fall", "min_pulse_width"]
    groups = [group for group in gate_groups() if group != ("SE", "CLK", "setup_rising", "!ENA")]
    with pytest.raises(FlowError, match="the kit's Liberty lacks: setup_rising of SE against CLK when !ENA$"):
        fresh.check_arcs(cells.ICGx2, groups, "case")


@pytest.mark.parametrize("name", ["DLLx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"])
def test_kit_groups_of_the_new_cells(name, kit_available):
    path = kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
    expected = gate_groups() if name == "ICGx2_ASAP7_75t_R" else LATCH_GROUPS[name]
    assert sorted(kit.cell_timing(path, name)) == sorted(expected)


@pytest.mark.parametrize("name", ["DLLx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"])
def test_latch_and_gate_written_groups_are_the_described_ones(name):
    written, clocked, spreads = written_groups(cells.find(name))
    assert written == cells.find(name).timing_groups()
    if name == "ICGx2_ASAP7_75t_R":
        assert len(clocked["GCLK"]) == 1 and list(spreads) == ["CLK to GCLK"]


@pytest.mark.parametrize("state, group, attributes", [
    (cells.DLLx1.state, "latch", {"enable": "!CLK", "data_in": "D"}),
    (cells.DHLx2.state, "latch", {"enable": "CLK", "data_in": "D"}),
    (cells.ICGx2.state, "latch", {"enable": "!CLK", "data_in": "(ENA + SE)"}),
    (cells.DFFHQNx1.state, "ff", {"clocked_on": "CLK", "next_state": "!D"}),
])
def test_state_groups(state, group, attributes):
    written = liberty.state_group(state)
    assert written.group_name == group
    assert {name: str(written[name]).strip('"') for name in attributes} == attributes


@pytest.mark.parametrize("change, message", [
    ({"group": "statetable"}, "state group 'statetable' is not one of ff, latch"),
    ({"enable": ""}, "latch group has no enable"),
    ({"data_in": None}, "latch group has no data_in"),
])
def test_garbled_state_groups(change, message):
    with pytest.raises(FlowError, match=message):
        liberty.state_group(dict(cells.DLLx1.state, **change))


def test_clock_gate_attributes():
    gate = cells.ICGx2
    capacitances = {pin.name: (1.0, 1.0) for pin in gate.inputs}
    group = liberty.cell_group(gate, 0.27, capacitances, {}, {"max_transition": 320, "max_capacitance": 92.16})
    text = str(group)
    assert "clock_gating_integrated_cell : latch_posedge_precontrol;" in text
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    for name, role in (("CLK", "clock"), ("ENA", "enable"), ("SE", "test"), ("GCLK", "out")):
        assert pins[name][f"clock_gate_{role}_pin"] == "true"
    assert pins["ENA"]["clock_gate_clock_pin"] is None
    assert str(pins["GCLK"]["function"]).strip('"') == "(CLK * IQ)"
    assert "clock_gating_integrated_cell" not in str(liberty.cell_group(
        cells.DLLx1, 1.0, {"CLK": (1.0, 1.0), "D": (1.0, 1.0)}, {}, {"max_transition": 320, "max_capacitance": 1}))


# Decks of arcs through logic or an open latch

@pytest.fixture
def latch_bench():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(cells.DLLx1.name, ["VSS", "VDD", "CLK", "D", "Q"], [], [], [])
    return benches.bench(cells.DLLx1, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)


def measure_lines(text):
    return {line.split()[2]: line for line in text.splitlines() if line.startswith(".meas")}


def test_combinational_deck_of_the_open_latch(latch_bench):
    arc = cells.DLLx1.arcs[1]
    text = delay.combinational_deck(latch_bench, arc, 20e-12, 2.88e-15)
    data = pwl(text, "d")
    assert "vclk clk 0 pwl(0 0)" in text
    assert data[0][1] == 0 and data[-1][1] == 0 and max(volts for _, volts in data) == pytest.approx(0.7)
    rise_at = next(time for time, volts in data if volts > 0)
    lines = measure_lines(text)
    # the output rises on D rising, which starts first, and falls on D falling
    assert "trig v(d) val=0.35 rise=1" in lines["delay_rise"] and "targ v(q) val=0.35 rise=1" in lines["delay_rise"]
    assert "trig v(d) val=0.35 fall=1" in lines["delay_fall"] and "targ v(q) val=0.35 fall=1" in lines["delay_fall"]
    rise_td = float(lines["delay_rise"].split("td=")[1].split()[0])
    fall_td = float(lines["delay_fall"].split("td=")[1].split()[0])
    assert rise_td < rise_at < fall_td


def test_combinational_deck_of_a_negative_arc(latch_bench):
    arc = dataclasses.replace(cells.DLLx1.arcs[1], timing_sense="negative_unate")
    lines = measure_lines(delay.combinational_deck(latch_bench, arc, 20e-12, 2.88e-15))
    assert "trig v(d) val=0.35 fall=1" in lines["delay_rise"] and "targ v(q) val=0.35 rise=1" in lines["delay_rise"]
    assert "trig v(d) val=0.35 rise=1" in lines["delay_fall"]
    rise_td = float(lines["delay_rise"].split("td=")[1].split()[0])
    fall_td = float(lines["delay_fall"].split("td=")[1].split()[0])
    assert fall_td < rise_td


def test_combinational_deck_refuses_a_non_unate_arc_or_an_input_without_a_level(latch_bench):
    with pytest.raises(FlowError, match="non_unate has no edge order"):
        delay.combinational_deck(latch_bench, dataclasses.replace(cells.DLLx1.arcs[1], timing_sense="non_unate"),
                                 20e-12, 2.88e-15)
    with pytest.raises(FlowError, match="input CLK has no level"):
        delay.combinational_deck(latch_bench, dataclasses.replace(cells.DLLx1.arcs[1], side=()), 20e-12, 2.88e-15)


def test_latch_clock_deck_opens_on_the_falling_edge(latch_bench):
    text = delay.clocked_deck(latch_bench, cells.DLLx1.arcs[0], 20e-12, 2.88e-15)
    clock = pwl(text, "clk")
    assert clock[0][1] == pytest.approx(0.7)
    assert "trig v(clk) val=0.35 fall=1" in measure_lines(text)["delay_rise"]


def test_gate_capacitance_stores_through_the_enable():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(cells.ICGx2.name, ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], [], [], [])
    bench = benches.bench(cells.ICGx2, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)
    text = capacitance.deck(bench, "SE", {"CLK": 1, "ENA": 1, "stored": 1}, 20e-12)
    clock, enable = pwl(text, "clk"), pwl(text, "ena")
    # the latch closes on the clock's rising store pulse with ENA at the stored level
    assert clock[0][1] == 0
    closing = next(time for (time, volts), (_, after) in zip(clock, clock[1:]) if after > volts)
    assert level_at(enable, closing) == pytest.approx(0.7)
    assert len(cells.ICGx2.capacitance_states["CLK"]) == 4 and len(cells.ICGx2.capacitance_states["ENA"]) == 8


def test_a_cell_without_a_clocked_arc_stores_nothing():
    cell = dataclasses.replace(cells.ICGx2, storage=None)
    with pytest.raises(FlowError, match="no clocked arc to store a value through"):
        cell.store
    assert cells.DLLx1.store is cells.DLLx1.arcs[0]
