import re

import numpy as np
import pytest

from conftest import ROOT, library_tables
from ilex import FlowError, cells, liberty, views
from ilex.sta import read
from test_views import kit_header

CELL = "DFFHQNx1_ASAP7_75t_R"
FRESH = ROOT / "results" / "fresh" / "tt" / f"{CELL}.lib"
# a clock slew and a load on the delay tables' grid, (3, 2) of the 7 by 7 entries
SLEW_INDEX, LOAD_INDEX = 3, 2


def fresh_cell():
    """(tables in ps, pin capacitances, area, index values) of the committed fresh library."""
    return library_tables(FRESH)


def shift_table(first):
    """A shift whose entries all differ, in ps."""
    rows, columns = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    return first + 0.37 * rows + 0.11 * columns + 0.013 * rows * columns


def write(path, name, tables, capacitances, area):
    group = views.cell_group(cells.find(CELL), kit_header(), area, capacitances, tables)
    path.write_text(liberty.text(liberty.library(kit_header(), name, "written by the test", [group]), path))
    return path


@pytest.fixture
def libraries(tmp_path):
    """The fresh library, and a late and an early library of known shifts made from it."""
    tables, capacitances, area, axes = fresh_cell()
    shifts = {table: shift_table(1.0 + number) for number, table in enumerate(views.TAILS["late"])}
    late = {table: tables[table] + shifts[table] for table in tables}
    early = {table: tables[table] + (shifts[table] if views.TAILS["early"][table] != "fresh" else 0.0)
             for table in tables}
    return {"fresh": write(tmp_path / "fresh.lib", "case_fresh", tables, capacitances, area),
            "late": write(tmp_path / "late.lib", f"ilex_tt_case_cpe_late_{CELL}", late, capacitances, area),
            "early": write(tmp_path / "early.lib", f"ilex_tt_case_cpe_early_{CELL}", early, capacitances, area),
            "tables": tables, "shifts": shifts, "capacitances": capacitances, "axes": axes}


def arrivals(late, early, slew, load):
    """Tcl that times the two-flop path, reading late alone when there is no early library."""
    libraries = read.read_script(late, early) if early else read.read_script(alone=[late])
    script = libraries + f"""read_verilog {read.tcl_path(ROOT / 'tests' / 'cases' / 'two_flops.v')}
link_design two_flops
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition {slew:g} [get_clocks clk]
set_load {load:.6f} [get_nets n1]
set_input_delay 0 -clock clk [get_ports d]
"""
    for delay in ("max", "min"):
        for edge in ("rise", "fall"):
            script += f"report_checks -path_delay {delay} -{edge}_to [get_pins u2/D] -digits 4\n"
    return script


def timed(folder, late, early, slew, load):
    """({(max or min, rise or fall): data arrival at u2/D in ps}, [library hold time in ps])."""
    output = read.run(arrivals(late, early, slew, load), folder, "path")
    # each report prints the arrival, then its negative in the slack sum
    found = [float(value) for value in re.findall(r"^\s*(\d+\.\d+)\s+data arrival time", output, re.M)]
    if len(found) != 4:
        raise AssertionError(f"expected 4 data arrival times, found {found}\n{output}")
    hold = re.findall(r"(-?\d+\.\d+)\s+library hold time", output)
    return dict(zip([("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")], found)), \
        [float(value) for value in hold]


@pytest.mark.parametrize("edge, table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_an_aged_pair_moves_clock_to_qn_by_the_late_shift_and_hold_keeps_the_fresh_one(libraries, tmp_path, edge,
                                                                                        table):
    slews, loads = libraries["axes"]
    slew = float(slews[SLEW_INDEX])
    # D's capacitance of that edge, so the net's total lies on the grid
    pin = libraries["capacitances"]["D"][0 if edge == "rise" else 1]
    load = float(loads[LOAD_INDEX]) - pin
    fresh, fresh_hold = timed(tmp_path / "fresh", libraries["fresh"], None, slew, load)
    aged, aged_hold = timed(tmp_path / "aged", libraries["late"], libraries["early"], slew, load)

    # the fresh arrival is the fresh table's entry, so the load and slew are the entry's
    assert fresh[("max", edge)] == pytest.approx(libraries["tables"][table][SLEW_INDEX, LOAD_INDEX], abs=1e-3)
    # hand check: the late library moves the arrival by its shift at that entry
    shift = libraries["shifts"][table][SLEW_INDEX, LOAD_INDEX]
    assert aged[("max", edge)] - fresh[("max", edge)] == pytest.approx(shift, abs=1e-3)
    # hold is timed on the early library's clock-to-QN, the fresh one, against its aged hold
    assert aged[("min", edge)] == pytest.approx(fresh[("min", edge)], abs=1e-4)
    assert len(aged_hold) == len(fresh_hold) == 2 and all(a > f for a, f in zip(aged_hold, fresh_hold))


def test_each_library_alone_and_the_pair_read_with_no_warning(libraries, tmp_path):
    read.read_clean(tmp_path / "read", libraries["late"], libraries["early"])


def test_two_libraries_of_one_name_fail_the_reading(libraries, tmp_path):
    with pytest.raises(FlowError, match="sta on .* exited"):
        read.run(read.read_script(alone=[libraries["late"], libraries["late"]]), tmp_path / "twice")


def test_a_library_with_a_missed_table_reads_with_no_warning(libraries, tmp_path):
    written = views.written_tables({"fall_transition": "past the shift gate"})
    tables, capacitances, area, _ = fresh_cell()
    path = write(tmp_path / "missed.lib", f"ilex_tt_case_cpe_late_missed_{CELL}",
                 {table: values for table, values in tables.items() if table in written}, capacitances, area)
    read.run(read.read_script(alone=[path]), tmp_path / "missed")


def test_a_garbled_library_fails_the_reading(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (x) {\n")
    with pytest.raises(FlowError):
        read.run(read.read_script(alone=[path]), tmp_path / "garbled")


@pytest.mark.parametrize("by_cell", [True, False])
def test_aged_libraries_of_two_cells_read_together_with_no_warning(tmp_path, by_cell):
    """Names carry the cell, so the late libraries of two cells under one corner, configuration and method do not
    clash when the counter reads them; without the cell they do."""
    from ilex import config as flowconfig, kit

    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    paths = []
    for cell_name in (CELL, "DFFHQNx3_ASAP7_75t_R"):
        tables, capacitances, area, _ = library_tables(ROOT / "results" / "fresh" / "tt" / f"{cell_name}.lib")
        tables = {name: values + 1.0 for name, values in tables.items()}
        header = kit.cell_header(flowconfig.kit_path(config, "liberty", "tt"), cell_name)
        group = views.cell_group(cells.find(cell_name), header, area, capacitances, tables)
        name = views.library_name("tt", "gated-idle", "cpe", "late", cell_name if by_cell else "")
        name = name if by_cell else name.rstrip("_")
        path = tmp_path / f"{cell_name}.lib"
        path.write_text(liberty.text(liberty.library(header, name, "written by the test", [group]), path))
        paths.append(path)
    if by_cell:
        read.run(read.read_script(alone=paths), tmp_path / "two-cells")
    else:
        with pytest.raises(FlowError, match="already exists"):
            read.run(read.read_script(alone=paths), tmp_path / "two-cells")
