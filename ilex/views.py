"""The late and early aged views of each method: the fresh tables plus the propagated shift that each view takes,
written as Liberty."""

import json
from pathlib import Path

import numpy as np

from . import FlowError, cells, config as flowconfig, kit, liberty, outputs, propagate, surrogate
from .ageing import aged, configuration, mean, training
from .characterise import bench as benches
from .inputs import finite_array

METHODS = ("mean", "normal", "cpe")

# The tail of the propagated shift that each view takes per table: upper is the stated quantile q, lower is 1 - q.
# Read with read_liberty -max, the late view times setup; read with -min, the early view times hold.
TAILS = {
    "late": {"cell_rise": "upper", "cell_fall": "upper", "rise_transition": "upper", "fall_transition": "upper",
             "setup_rise": "upper", "setup_fall": "upper"},
    "early": {"cell_rise": "lower", "cell_fall": "lower", "rise_transition": "lower", "fall_transition": "lower",
              "hold_rise": "upper", "hold_fall": "upper"},
}
VIEWS = tuple(TAILS)
DELAY_TABLES = surrogate.CLASS_TABLES["delay"]


def view_name(corner, configuration_name, method, view):
    """The sign-off corner of one view, and the folder of its library and playback netlist."""
    return f"{corner}-{configuration_name}-{method}-{view}"


def library_name(corner, configuration_name, method, view):
    return "ilex_" + view_name(corner, configuration_name, method, view).replace("-", "_")


def case_tables(cases, method, view, table):
    """{case: 7 by 7 shift in ps} that the view reads for one table, from a propagated configuration's cases."""
    if view not in TAILS or table not in TAILS[view]:
        raise FlowError(f"the {view} view takes no {table}")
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
    """(7 by 7 shift, 7 by 7 case names) taking at each entry the held value that the view picks, the larger
    delay, slew, setup or hold, or the smaller delay and slew of the early view. A tie takes the first case in
    sorted order, as the mean method's report does."""
    pick = mean.VIEWS[view][table]
    names = sorted(values)
    stacked = np.stack([values[name] for name in names])
    chosen = np.argmax(stacked, axis=0) if pick is max else np.argmin(stacked, axis=0)
    shift = np.take_along_axis(stacked, chosen[None], axis=0)[0]
    return shift, np.array(names, dtype=object)[chosen]


def view_shifts(propagated, configuration_name, method, view, tables=None):
    """{table: (shift, held)} of one view of one method under one configuration."""
    found = propagated["configurations"].get(configuration_name)
    if found is None:
        raise FlowError(f"the propagation record has no configuration {configuration_name}")
    tables = list(TAILS[view]) if tables is None else tables
    return {table: worse(case_tables(found["cases"], method, view, table), table, view) for table in tables}


def check_order(shifts):
    """FlowError unless the late view's delays and slews are at least the mean method's at every entry for the
    random methods, and the early view's at most. shifts is {(method, view): {table: (shift, held)}}."""
    for method in ("normal", "cpe"):
        for view, sense in (("late", 1), ("early", -1)):
            if (method, view) not in shifts or ("mean", view) not in shifts:
                continue
            for table in DELAY_TABLES:
                if table not in shifts[(method, view)] or table not in shifts[("mean", view)]:
                    continue
                drawn, middle = shifts[(method, view)][table][0], shifts[("mean", view)][table][0]
                wrong = np.argwhere(sense * (drawn - middle) < 0)
                if len(wrong):
                    row, column = wrong[0]
                    word = "below" if sense > 0 else "above"
                    raise FlowError(f"the {view} view of {method} has {table} at ({row}, {column}) {word} the mean "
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
    """Words for the shift that each written table of a view takes."""
    if method == "mean":
        return "the shift of the mean vector in " + ", ".join(found)
    parts = []
    for tail, level in (("upper", quantile), ("lower", 1 - quantile)):
        tables = [table for table in found if TAILS[view][table] == tail]
        if tables:
            parts.append(f"the shift at {level:.5g} in {', '.join(tables)}")
    return " and ".join(parts)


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
            surrogate.table_class(table)

    record, files = {}, {}
    for path in settings["configurations"]:
        ageing = configuration.load(path)
        left_out = settings["left_out"].get(ageing.name, {})
        # the order against the mean method holds for every table, written or left out
        shifts = {(method, view): view_shifts(propagated, ageing.name, method, view)
                  for method in settings["methods"] for view in VIEWS}
        check_order(shifts)
        for (method, view), every in shifts.items():
            found = {table: values for table, values in every.items() if table not in left_out}
            name = view_name(corner, ageing.name, method, view)
            if not found:
                record[name] = {"configuration": ageing.name, "method": method, "view": view,
                                "quantile": ageing.quantile, "library": None, "shift_ps": {}, "held": {},
                                "left_out": dict(left_out)}
                continue
            missing = [f"{table} ({reason})" for table, reason in left_out.items() if table in TAILS[view]]
            comment = (f"Generated by ilex (python -m ilex views): {cell_name} at {corner} aged under the ageing "
                       f"configuration {ageing.name} by the {method} method, {view} view, stated quantile "
                       f"{ageing.quantile:g}. Each entry is the fresh entry plus "
                       f"{taken(found, method, view, ageing.quantile)}, of the held value that the view takes at "
                       f"that entry. Left out: {', '.join(missing) or 'none'}")
            group = cell_group(description, header, area, capacitances,
                               {table: fresh[table] + shift for table, (shift, _) in found.items()})
            lib = Path(config["build"]) / "views" / name / f"{cell_name}.lib"
            files[lib] = liberty.text(liberty.library(header, library_name(corner, ageing.name, method, view),
                                                      comment, [group]), lib)
            record[name] = {"configuration": ageing.name, "method": method, "view": view,
                            "quantile": ageing.quantile, "library": str(lib),
                            "shift_ps": {table: shift.tolist() for table, (shift, _) in found.items()},
                            "held": {table: held.tolist() for table, (_, held) in found.items()},
                            "left_out": dict(left_out)}
    return record, files


def run(config, corner, cell_name):
    """Writes build/views/NAME/CELL.lib for every view and build/views/CORNER/CELL.json."""
    propagated, _ = propagate.load(config, corner, cell_name)
    record, files = write_views(config, corner, cell_name, propagated)
    path = Path(config["build"]) / "views" / corner / f"{cell_name}.json"
    files[path] = json.dumps({"generated_by": f"python -m ilex views --config {config['path']}", "cell": cell_name,
                              "corner": corner, "views": record}, indent=1) + "\n"
    outputs.publish(files)
    return path
