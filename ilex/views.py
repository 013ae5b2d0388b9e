"""The late and early aged libraries of each method: the fresh tables plus the propagated shift that each takes,
written as Liberty."""

import json
from pathlib import Path

import numpy as np

from . import FlowError, cells, config as flowconfig, kit, liberty, outputs, propagate, surrogate
from .ageing import aged, configuration, mean, training
from .characterise import bench as benches
from .inputs import finite_array
from .sta import read

METHODS = ("mean", "normal", "cpe")

# The tail of the propagated shift that each view takes per table: upper is the stated quantile q, and fresh is no
# shift. The late library, read with read_liberty -max, carries every table at q. The early library, read with
# -min, keeps the fresh delays and slews, because no model reaches the least-aged tail at 1 - q, and carries setup
# and hold at q.
TAILS = {
    "late": {table: "upper" for table in surrogate.TABLES},
    "early": {"cell_rise": "fresh", "cell_fall": "fresh", "rise_transition": "fresh", "fall_transition": "fresh",
              "setup_rise": "upper", "setup_fall": "upper", "hold_rise": "upper", "hold_fall": "upper"},
}
VIEWS = tuple(TAILS)
DELAY_TABLES = surrogate.CLASS_TABLES["delay"]
# Liberty's unit is the timing group, so a table that misses takes its whole group out of both libraries.
GROUPS = {"clock_to_output": DELAY_TABLES, "setup": ("setup_rise", "setup_fall"), "hold": ("hold_rise", "hold_fall")}


def view_name(corner, configuration_name, method, view):
    """The sign-off corner of one view, and the folder of its library and playback netlist."""
    return f"{corner}-{configuration_name}-{method}-{view}"


def library_name(corner, configuration_name, method, view, cell_name):
    """Corner, configuration, method, view and cell, so that the aged libraries of several cells and methods
    read into one OpenSTA run have names of their own."""
    return "ilex_" + view_name(corner, configuration_name, method, view).replace("-", "_") + f"_{cell_name}"


def group_of(table):
    for group, tables in GROUPS.items():
        if table in tables:
            return group
    raise FlowError(f"{table!r} is not a table of any timing group")


def written_tables(left_out):
    """Tables whose timing group has no table left out."""
    dropped = {group_of(table) for table in left_out}
    return [table for table in surrogate.TABLES if group_of(table) not in dropped]


def case_tables(cases, method, view, table):
    """{case: 7 by 7 shift in ps} that the view reads for one table, from a propagated configuration's cases."""
    if view not in TAILS or table not in TAILS[view] or TAILS[view][table] == "fresh":
        raise FlowError(f"the {view} view takes no shift of {table}")
    if method not in METHODS:
        raise FlowError(f"method {method!r} is not one of {', '.join(METHODS)}")
    found = {}
    for case, methods in cases.items():
        if method == "mean":
            values = methods["mean"]["shift_ps"][table]
        else:
            values = methods[method][f"{TAILS[view][table]}_ps"][table]
        found[case] = finite_array(f"{case} {method} {table}", values)
        if found[case].shape != (surrogate.GRID, surrogate.GRID):
            raise FlowError(f"{case} {method} {table} is not a {surrogate.GRID} by {surrogate.GRID} table")
    if not found:
        raise FlowError(f"{method} {table}: no held values to pick from")
    return found


def worse(values, table, view):
    """(7 by 7 shift, 7 by 7 case names) taking at each entry the held value whose shift is larger. A tie takes
    the first case in sorted order, as the mean method's report does."""
    if table not in mean.VIEWS.get(view, {}):
        raise FlowError(f"the {view} view takes no shift of {table}")
    names = sorted(values)
    stacked = np.stack([values[name] for name in names])
    chosen = np.argmax(stacked, axis=0)
    shift = np.take_along_axis(stacked, chosen[None], axis=0)[0]
    return shift, np.array(names, dtype=object)[chosen]


def view_shifts(propagated, configuration_name, method, view, tables=None):
    """{table: (shift, held)} of one view of one method under one configuration; a fresh table has no shift and
    takes no held value.

    The early library is signed off against the unshifted netlist, which meets no setup or hold shorter than the
    fresh one, so its setup and hold never go below fresh. Only the mean method's early libraries have such
    entries at q (under gated-idle 7 of hold_rise, under ten-year-always-on 12 of setup_rise and 21 of
    setup_fall), and they keep the fresh value."""
    found = propagated["configurations"].get(configuration_name)
    if found is None:
        raise FlowError(f"the propagation record has no configuration {configuration_name}")
    tables = list(TAILS[view]) if tables is None else tables
    shifts = {}
    for table in tables:
        if TAILS[view].get(table) == "fresh":
            shifts[table] = (np.zeros((surrogate.GRID, surrogate.GRID)),
                             np.full((surrogate.GRID, surrogate.GRID), "fresh", dtype=object))
        else:
            shift, held = worse(case_tables(found["cases"], method, view, table), table, view)
            if view == "early":
                held = np.where(shift < 0, "fresh", held)
                shift = np.maximum(shift, 0.0)
            shifts[table] = (shift, held)
    return shifts


def check_order(shifts):
    """FlowError unless the late view's delays and slews are at least the mean method's at every entry for the
    random methods. shifts is {(method, view): {table: (shift, held)}}."""
    for method in ("normal", "cpe"):
        if (method, "late") not in shifts or ("mean", "late") not in shifts:
            continue
        for table in DELAY_TABLES:
            if table not in shifts[(method, "late")] or table not in shifts[("mean", "late")]:
                continue
            drawn, middle = shifts[(method, "late")][table][0], shifts[("mean", "late")][table][0]
            wrong = np.argwhere(drawn - middle < 0)
            if len(wrong):
                row, column = wrong[0]
                raise FlowError(f"the late view of {method} has {table} at ({row}, {column}) below the mean "
                                f"method's: {drawn[row, column]:.3f} against {middle[row, column]:.3f} ps")


# Liberty

def cell_group(description, header, area, capacitances, tables_ps):
    """The cell with one clocked arc and one constraint arc, from named tables in ps; a table, or a timing group,
    of which nothing is given is left out."""
    arc, check = aged.arcs_of(description)
    unit = header.time_unit / 1e-12
    delay_name, delay_indices = benches.delay_template(header)
    constraint_name, constraint_indices = benches.template(header, benches.CONSTRAINT_VARIABLES)
    timings = {}
    delays = {table: np.asarray(tables_ps[table]) / unit for table in DELAY_TABLES if table in tables_ps}
    if delays:
        timings[arc.pin] = [liberty.timing_group(arc, delay_name, delay_indices, delays, required=False)]
    for kind in ("setup", "hold"):
        found = {f"{edge}_constraint": np.asarray(tables_ps[f"{kind}_{edge}"]) / unit for edge in ("rise", "fall")
                 if f"{kind}_{edge}" in tables_ps}
        if found:
            timings.setdefault(check.pin, []).append(liberty.constraint_group(
                check, f"{kind}_{check.suffix}", constraint_name, constraint_indices, found, required=False))
    _, (slews, loads) = benches.delay_template(header)
    limits = {"max_transition": float(header.group["default_max_transition"] or slews[-1]),
              "max_capacitance": float(loads[-1])}
    return liberty.cell_group(description, area, capacitances, timings, limits)


def taken(found, method, view, quantile):
    """Sentences saying what the written tables of a view take."""
    fresh = [table for table in found if TAILS[view][table] == "fresh"]
    shifted = [table for table in found if TAILS[view][table] != "fresh"]
    kept = sum(int((held == "fresh").sum()) for table, (_, held) in found.items() if table in shifted)
    sentences = []
    if shifted:
        shift = "the shift of the mean vector" if method == "mean" else f"the shift at the stated quantile {quantile:.5g}"
        sentences.append(f"Each entry of {', '.join(shifted)} is the fresh entry plus {shift} of the held value whose "
                         "shift is larger at that entry.")
    if fresh:
        sentences.append(f"{', '.join(fresh)} are the fresh tables.")
    if kept:
        sentences.append(f"{kept} setup and hold entries whose shift is below zero keep the fresh value.")
    return " ".join(sentences)


def left_out_words(left_out):
    """The arcs left out, each with the table that missed and its error."""
    found = []
    for group in GROUPS:
        missed = [f"{table} ({reason})" for table, reason in left_out.items() if group_of(table) == group]
        if missed:
            found.append(f"the {group.replace('_', ' ')} group, for " + ", ".join(missed))
    return "; ".join(found) or "none"


def write_views(config, corner, cell_name, propagated):
    """Every configured view as Liberty; returns the views record and {path: text} to publish."""
    settings = config["views"]
    description = cells.find(cell_name)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    area = kit.cell_area(flowconfig.kit_path(config, "lef"), cell_name)
    fresh_path = Path(config["build"]) / "fresh" / corner / f"{cell_name}.json"
    fresh = training.fresh_tables(config, corner, cell_name)
    capacitances = {pin: tuple(value) for pin, value in
                    json.loads(fresh_path.read_text())["capacitance_ff"].items()}
    for tables in settings["left_out"].values():
        for table in tables:
            group_of(table)

    record, files = {}, {}
    for path in settings["configurations"]:
        ageing = configuration.load(path)
        left_out = settings["left_out"].get(ageing.name, {})
        written = written_tables(left_out)
        # the order against the mean method holds for every table, written or left out
        shifts = {(method, view): view_shifts(propagated, ageing.name, method, view)
                  for method in settings["methods"] for view in VIEWS}
        check_order(shifts)
        for (method, view), every in shifts.items():
            found = {table: values for table, values in every.items() if table in written}
            shifted = {table: values for table, values in found.items() if TAILS[view][table] != "fresh"}
            name = view_name(corner, ageing.name, method, view)
            entry = {"configuration": ageing.name, "method": method, "view": view, "quantile": ageing.quantile,
                     "library": None, "library_name": library_name(corner, ageing.name, method, view, cell_name),
                     "shift_ps": {table: shift.tolist() for table, (shift, _) in shifted.items()},
                     "held": {table: held.tolist() for table, (_, held) in shifted.items()},
                     "fresh": [table for table in found if table not in shifted], "left_out": dict(left_out)}
            if not found:
                record[name] = entry
                continue
            comment = (f"Generated by ilex (python -m ilex views): {cell_name} at {corner} aged under the ageing "
                       f"configuration {ageing.name} by the {method} method, {view} library, stated quantile "
                       f"{ageing.quantile:g}. {taken(found, method, view, ageing.quantile)} Arcs left out: "
                       f"{left_out_words(left_out)}")
            group = cell_group(description, header, area, capacitances,
                               {table: fresh[table] + shift for table, (shift, _) in found.items()})
            lib = Path(config["build"]) / "views" / name / f"{cell_name}.lib"
            files[lib] = liberty.text(liberty.library(header, entry["library_name"], comment, [group]), lib)
            record[name] = entry | {"library": str(lib)}
    return record, files


def run(config, corner, cell_name):
    """Writes build/views/NAME/CELL.lib for every view and build/views/CORNER/CELL.json."""
    propagated, _ = propagate.load(config, corner, cell_name)
    record, files = write_views(config, corner, cell_name, propagated)
    path = Path(config["build"]) / "views" / corner / f"{cell_name}.json"
    files[path] = json.dumps({"generated_by": f"python -m ilex views --config {config['path']}", "cell": cell_name,
                              "corner": corner, "views": record}, indent=1) + "\n"
    outputs.publish(files)

    # OpenSTA reads each library alone and each late and early pair together, with no warning
    for name, entry in record.items():
        if entry["view"] != "late" or entry["library"] is None:
            continue
        early = record[view_name(corner, entry["configuration"], entry["method"], "early")]["library"]
        read.read_clean(Path(config["build"]) / "sta" / "read" / name, entry["library"], early)
    return path
