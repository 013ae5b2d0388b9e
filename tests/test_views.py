import numpy as np
import pytest

from conftest import ROOT, library_tables
from ilex import FlowError, cells, config as flowconfig, kit, liberty, views

GRID = (7, 7)


def flat(value):
    return np.full(GRID, float(value))


# The worse held value

def test_late_view_takes_the_larger_in_either_order():
    first, second = flat(1.0), flat(2.0)
    first[3, 4] = 5.0
    shift, held = views.worse({"held 0": first, "held 1": second}, "cell_rise", "late")
    assert shift[3, 4] == 5.0 and held[3, 4] == "held 0"
    assert shift[0, 0] == 2.0 and held[0, 0] == "held 1"
    shift, held = views.worse({"held 0": second, "held 1": first}, "cell_rise", "late")
    assert shift[3, 4] == 5.0 and held[3, 4] == "held 1"
    assert shift[0, 0] == 2.0 and held[0, 0] == "held 0"


@pytest.mark.parametrize("view", views.VIEWS)
def test_both_views_take_the_larger_hold_in_either_order(view):
    first, second = flat(1.0), flat(2.0)
    shift, held = views.worse({"held 1": first, "held 0": second}, "hold_rise", view)
    assert shift[0, 0] == 2.0 and held[0, 0] == "held 0"
    shift, held = views.worse({"held 1": second, "held 0": first}, "hold_rise", view)
    assert shift[0, 0] == 2.0 and held[0, 0] == "held 1"


def test_a_tie_takes_the_first_held_value_in_order():
    _, held = views.worse({"held 1": flat(1.0), "held 0": flat(1.0)}, "cell_rise", "late")
    assert held[0, 0] == "held 0"


def test_the_early_view_takes_no_shift_of_a_delay():
    with pytest.raises(FlowError, match="early view takes no shift of cell_rise"):
        views.case_tables({}, "cpe", "early", "cell_rise")
    with pytest.raises(FlowError, match="early view takes no shift of fall_transition"):
        views.worse({"held 0": flat(1.0)}, "fall_transition", "early")


def propagated(upper, lower, middle):
    cases = {}
    for case in ("held 0", "held 1"):
        methods = {"mean": {"shift_ps": {table: flat(middle).tolist() for table in views.DELAY_TABLES}}}
        for method in ("normal", "cpe"):
            methods[method] = {"upper_ps": {table: flat(upper).tolist() for table in views.DELAY_TABLES},
                               "lower_ps": {table: flat(lower).tolist() for table in views.DELAY_TABLES}}
        cases[case] = methods
    return {"configurations": {"case": {"quantile": 0.99865, "cases": cases}}}


def all_views(record):
    return {(method, view): views.view_shifts(record, "case", method, view, list(views.DELAY_TABLES))
            for method in views.METHODS for view in views.VIEWS}


def test_order_against_the_mean_method_holds():
    views.check_order(all_views(propagated(3.0, -1.0, 1.0)))


def test_the_early_view_has_fresh_delays():
    found = all_views(propagated(3.0, -1.0, 1.0))
    for method in views.METHODS:
        shift, held = found[(method, "early")]["cell_fall"]
        assert not shift.any() and set(held.ravel()) == {"fresh"}


@pytest.mark.parametrize("method", ["normal", "cpe"])
def test_order_fails_with_one_entry_swapped(method):
    found = all_views(propagated(3.0, -1.0, 1.0))
    shift, held = found[(method, "late")]["fall_transition"]
    shift = shift.copy()
    shift[6, 2] = 0.5
    found[(method, "late")]["fall_transition"] = (shift, held)
    with pytest.raises(FlowError, match=f"late view of {method} has fall_transition at \\(6, 2\\)"):
        views.check_order(found)


# Names and whole groups

def test_library_names_hold_corner_configuration_method_view_and_cell():
    assert (views.library_name("tt", "gated-idle", "cpe", "late", "DFFHQNx1_ASAP7_75t_R")
            == "ilex_tt_gated_idle_cpe_late_DFFHQNx1_ASAP7_75t_R")
    assert (views.library_name("tt", "gated-idle", "cpe", "late", "ICGx2_ASAP7_75t_R")
            != views.library_name("tt", "gated-idle", "cpe", "late", "DFFHQNx1_ASAP7_75t_R"))


@pytest.mark.parametrize("missed, dropped", [
    ("fall_transition", {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}),
    ("setup_rise", {"setup_rise", "setup_fall"}),
    ("hold_fall", {"hold_rise", "hold_fall"}),
])
def test_a_missed_table_takes_its_whole_group_out(missed, dropped):
    written = views.written_tables({missed: "past the shift gate"})
    assert set(views.TAILS["late"]) - set(written) == dropped


def test_a_left_out_table_of_no_group_fails():
    with pytest.raises(FlowError, match="not a table of any timing group"):
        views.written_tables({"cell_middle": "garbled"})


# Liberty of a view

def kit_header():
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    return kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))


def cell_text(tables):
    header = kit_header()
    description = cells.find("DFFHQNx1_ASAP7_75t_R")
    capacitances = {"CLK": (0.47, 0.46), "D": (0.55, 0.52)}
    group = views.cell_group(description, header, 0.3, capacitances, tables)
    return liberty.text(liberty.library(header, "case_lib", "written by the test", [group]), "case.lib")


def table_values(index):
    return np.arange(49.0).reshape(GRID) + 100 * index


def test_both_views_carry_every_group():
    for view in views.VIEWS:
        text = cell_text({table: table_values(number) for number, table in enumerate(views.TAILS[view])})
        assert "setup_rising" in text and "hold_rising" in text and "rising_edge" in text
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                     "fall_constraint"):
            assert f"{kind} (" in text


def test_a_library_with_a_missed_table_has_no_group_for_its_arc():
    written = views.written_tables({"fall_transition": "past the shift gate"})
    text = cell_text({table: table_values(number) for number, table in enumerate(views.TAILS["late"])
                      if table in written})
    assert "rising_edge" not in text and "cell_rise (" not in text and "setup_rising" in text


def test_view_writer_rebuilds_the_fresh_cell():
    """The committed fresh library read back and written by the views' writer at zero shift gives its cell."""
    from liberty.parser import parse_liberty

    path = ROOT / "results" / "fresh" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"
    fresh = path.read_text()
    tables, capacitances, area, _ = library_tables(path)
    header = kit_header()
    rebuilt = views.cell_group(cells.find("DFFHQNx1_ASAP7_75t_R"), header, area, capacitances, tables)
    library = parse_liberty(fresh)
    text = liberty.text(liberty.library(header, str(library.args[0]), str(library["comment"]).strip("\""), [rebuilt]), "fresh")
    assert text == fresh


def test_a_view_without_delay_tables_has_no_clocked_timing_group():
    text = cell_text({"setup_fall": table_values(1)})
    assert "rising_edge" not in text and "setup_rising" in text and "rise_constraint" not in text


@pytest.mark.parametrize("order", [(1.5, -2.0), (-2.0, 1.5)])
def test_the_early_view_keeps_setup_and_hold_at_or_above_fresh(order):
    cases = {}
    for number, case in enumerate(("held 0", "held 1")):
        values = flat(0.5)
        values[2, 3] = order[number]
        values[4, 4] = -1.0
        cases[case] = {"mean": {"shift_ps": {"hold_rise": values.tolist()}}}
    record = {"configurations": {"case": {"quantile": 0.99865, "cases": cases}}}
    early = views.view_shifts(record, "case", "mean", "early", ["hold_rise"])["hold_rise"]
    late = views.view_shifts(record, "case", "mean", "late", ["hold_rise"])["hold_rise"]
    assert early[0][2, 3] == 1.5 and early[0][4, 4] == 0.0 and early[1][4, 4] == "fresh"
    assert late[0][4, 4] == -1.0 and late[1][4, 4] == "held 0"
