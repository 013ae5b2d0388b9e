import numpy as np
import pytest

from ilex import FlowError, kit
from conftest import CASES

CELL = "DFFHQNx1_ASAP7_75t_R"


def kit_netlist():
    return kit.expand("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp")


def test_cell_netlist(kit_available):
    cell = kit.cell_netlist(kit_netlist(), CELL)
    assert cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert len(cell.devices) == 24
    assert sum(d.polarity == "p" for d in cell.devices) == 12
    first = cell.devices[0]
    assert (first.name, first.nfin, first.length, first.model) == ("M0", 2, 2e-8, "nmos_rvt")
    assert len([line for line in cell.children if line.startswith(".subckt")]) == 15
    text = cell.text([])
    assert "$" not in text and "W=" not in text


def test_missing_netlist(tmp_path):
    with pytest.raises(FlowError, match="kit netlist not found"):
        kit.cell_netlist(tmp_path / "nokit.sp", CELL)


def test_wrong_kit_name(kit_available):
    with pytest.raises(FlowError, match="not found: .*nokit"):
        kit.cell_netlist(kit.expand("$PDK_ROOT/nokit/netlist/asap7sc7p5t_28_R.sp"), CELL)


def test_unknown_cell(kit_available):
    with pytest.raises(FlowError, match="no subcircuit nokit_cell"):
        kit.cell_netlist(kit_netlist(), "nokit_cell")


def test_unset_variable(monkeypatch):
    monkeypatch.delenv("ILEX_UNSET", raising=False)
    with pytest.raises(FlowError, match="ILEX_UNSET is not set"):
        kit.expand("$ILEX_UNSET/x.sp")


def test_device_without_nfin(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt bad A Y VDD VSS\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08\n.ends\n")
    with pytest.raises(FlowError, match="M0 lacks"):
        kit.cell_netlist(path, "bad")


def test_unclosed_subcircuit(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt bad A Y VDD VSS\nM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1\n")
    with pytest.raises(FlowError, match="has no .ends"):
        kit.cell_netlist(path, "bad")


def test_header_case():
    header = kit.read_header(CASES / "header.lib")
    assert header.vdd == 0.7 and header.temperature == 25
    assert header.time_unit == 1e-12 and header.capacitance_unit == 1e-15
    assert header.threshold("input", "rise") == 0.5
    variables, (slews, loads) = header.templates["delay_template_3x3"]
    assert variables == ["input_net_transition", "total_output_net_capacitance"]
    assert list(slews) == [10, 20, 40] and list(loads) == [1, 2, 4]
    assert set(header.driver) == {"rise", "fall"}


def test_kit_header(kit_available):
    header = kit.read_header(kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
    assert (header.vdd, header.temperature) == (0.7, 25)
    _, (slews, loads) = header.templates["delay_template_7x7"]
    assert len(slews) == 7 and loads[-1] == 46.08


def garbled(tmp_path, old, new):
    text = (CASES / "header.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("  time_unit : \"1ps\";", "  time_unit : : \"1ps\";", "does not parse"),
    ("  nom_voltage : 0.7;", "  nom_voltage : 0.7x;", "nom_voltage"),
    ("  nom_voltage : 0.7;", "  nom_voltage : nan;", "nom_voltage is nan, not a finite number"),
    ("  nom_voltage : 0.7;", "  nom_voltage : inf;", "nom_voltage is inf, not a finite number"),
    ("  slew_derate_from_library : 1;\n", "", "no slew_derate_from_library"),
    ("  time_unit : \"1ps\";", "  time_unit : \"1parsec\";", "time_unit"),
    ("index_1 (\"10, 20, 40\");\n    index_2 (\"0, 0.1", "index_1 (\"10, 2x0, 40\");\n    index_2 (\"0, 0.1", "not a list of numbers"),
    ("      \"0, 5, 24, 45, 60\" \\\n", "      \"0, 5, 24, 45\" \\\n", "unequal length"),
    ("library (header_case) {", "library (header_case) {{", "does not parse"),
])
def test_garbled_header(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        kit.read_header(garbled(tmp_path, old, new))


def test_header_without_driver(tmp_path):
    path = garbled(tmp_path, "driver_waveform_name : \"case:fall\";", "driver_waveform_name : \"case:other\";")
    with pytest.raises(FlowError, match="no normalized_driver_waveform for fall"):
        kit.read_header(path)


def test_missing_header(tmp_path):
    with pytest.raises(FlowError, match="kit Liberty not found"):
        kit.read_header(tmp_path / "nokit.lib")


def test_driver_times_last_interval():
    header = kit.read_header(CASES / "header.lib")
    # the last interval, between the rows for 20 and 40
    assert np.allclose(kit.driver_times(header.driver["rise"], 30), [0, 4, 18.5, 34, 43.5])
    with pytest.raises(FlowError, match="outside"):
        kit.driver_times(header.driver["rise"], 4.9)


def test_cell_area(kit_available, tmp_path):
    assert kit.cell_area(kit.expand("$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"), CELL) == 0.2916
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n")
    with pytest.raises(FlowError, match="no MACRO nokit"):
        kit.cell_area(lef, "nokit")
    lef.write_text("MACRO nosize\n  CLASS CORE ;\nEND nosize\n")
    with pytest.raises(FlowError, match="has no SIZE"):
        kit.cell_area(lef, "nosize")


# A cell's own load grid

def table(kind, loads):
    return f"""        {kind} (delay_template_3x3) {{
          index_1 ("10, 20, 40");
          index_2 ("{loads}");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }}
"""


def grid_case(tmp_path, cells):
    """header.lib with cells whose CLK to Q tables take the given load grids, one list per cell."""
    text = ""
    for name, grids in cells.items():
        tables = "".join(table(kind, loads) for kind, loads in zip(kit.DELAY_TABLES, grids))
        text += f"""  cell ({name}) {{
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
{tables}      }}
    }}
  }}
"""
    path = tmp_path / "grids.lib"
    path.write_text((CASES / "header.lib").read_text().replace("  cell (unused) {\n    area : 1;\n  }\n", text))
    return path


def test_cell_header_takes_the_cells_loads(tmp_path):
    path = grid_case(tmp_path, {"case_x1": ["1, 2, 4"] * 4, "case_x2": ["2, 4, 8"] * 4})
    for cell, loads in (("case_x1", [1, 2, 4]), ("case_x2", [2, 4, 8])):
        header = kit.cell_header(path, cell)
        variables, (slews, found) = header.templates["delay_template_3x3"]
        assert found.tolist() == loads and slews.tolist() == [10, 20, 40]
        # the driver's template is not a delay template and keeps its grid
        assert header.templates["waveform_template_name"][1][1].tolist() == [0, 1, 2]
    assert kit.read_header(path).templates["delay_template_3x3"][1][1].tolist() == [1, 2, 4]


@pytest.mark.parametrize("grids, message", [
    (["1, 2, 4", "1, 2, 4", "2, 4, 8", "1, 2, 4"], "has 2 load grids"),
    (["1, 2, 4, 8"] * 4, "has 4 loads where delay_template_3x3 has 3"),
    (["1, two, 4"] * 4, "not a list of numbers"),
    ([], "has no delay or slew table"),
])
def test_cell_header_of_a_garbled_grid(tmp_path, grids, message):
    path = grid_case(tmp_path, {"case_cell": grids})
    with pytest.raises(FlowError, match=message):
        kit.cell_header(path, "case_cell")


def test_cell_header_of_a_missing_cell(tmp_path):
    with pytest.raises(FlowError, match="no cell nokit_cell"):
        kit.cell_header(grid_case(tmp_path, {"case_x1": ["1, 2, 4"] * 4}), "nokit_cell")


@pytest.mark.parametrize("cell, last", [("DFFHQNx1_ASAP7_75t_R", 46.08), ("DFFHQNx3_ASAP7_75t_R", 92.16),
                                        ("DHLx2_ASAP7_75t_R", 92.16), ("ICGx2_ASAP7_75t_R", 92.16),
                                        ("DLLx1_ASAP7_75t_R", 46.08), ("SDFLx1_ASAP7_75t_R", 46.08)])
def test_kit_cells_load_grids(kit_available, cell, last):
    path = kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
    loads = kit.cell_loads(path, cell)
    assert len(loads) == 7 and loads[-1] == pytest.approx(last) and loads[0] == pytest.approx(last / 64)
