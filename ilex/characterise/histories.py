"""A written library's setup and hold values checked under each cell's other ordinary histories."""

from pathlib import Path

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice
from .bench import delay_template, make_bench, netlists
from .capture import needs_relaxed, relaxed_edge
from .constraint import TABLES, bound, check_histories, run_captures

TIMING_TYPES = {"setup": "setup_", "hold": "hold_"}
TABLE_NAMES = {"rise": "rise_constraint", "fall": "fall_constraint"}


def library_constraints(path, description):
    """{arc: (constrained slews, related slews, {(kind, edge): rows of values})} of a library we wrote, in its
    own units. Every constraint arc of the description must be there with its four tables."""
    found = {}
    pins = {str(pin.args[0]): pin for pin in kit.cell_group(path, description.name).get_groups("pin")}
    for arc in description.constraints:
        if arc.pin not in pins:
            raise FlowError(f"{path}: {description.name} has no pin {arc.pin}")
        tables, axes = {}, None
        for timing in pins[arc.pin].get_groups("timing"):
            if (str(timing["related_pin"]).strip('"') != arc.related
                    or str(timing["when"] or "").strip('"') != arc.when):
                continue
            kind = str(timing["timing_type"]).strip('"')
            for name, prefix in TIMING_TYPES.items():
                if kind != prefix + arc.suffix:
                    continue
                for edge, group_name in TABLE_NAMES.items():
                    for table in timing.get_groups(group_name):
                        axes = tuple(tuple(float(x) for x in table.get_array(key).ravel())
                                     for key in ("index_1", "index_2"))
                        tables[(name, edge)] = table.get_array("values").tolist()
        missing = [table for table in TABLES if table not in tables]
        if missing:
            raise FlowError(f"{path}: {description.name} {arc.pin} against {arc.related}"
                            f"{' when ' + arc.when if arc.when else ''} has no {missing[0][0]} {missing[0][1]} table")
        found[arc] = (axes[0], axes[1], tables)
    return found


def check_entry(folder, bench, arc, constrained_slew, related_slew, load, values):
    """Job for the pool: check_histories at one entry, with the relaxed delays of the slot's own history."""
    bench = bench.at_constraint(constrained_slew, related_slew)
    relaxed = {}
    edges = sorted({relaxed_edge(arc, *table) for table in TABLES if needs_relaxed(arc, *table)})
    entry = f"{bench.cell.name} {arc.pin} relaxed"
    run_captures(folder, bench, arc, constrained_slew, related_slew, load, "histories", "stored", [], relaxed, entry,
                 edges)
    return check_histories(folder, bench, arc, constrained_slew, related_slew, load, values, relaxed, "histories")


def check_library(config, corner, cell_name, path, workers=None):
    """(lines, failed lines): every value of a written library checked by check_histories. A value passes when
    it is at most the bound short of every other history's."""
    description = cells.find(cell_name)
    netlist, paths = netlists(config, cell_name)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    bench = make_bench(config, corner, description, netlist, paths["wrapped"], header)
    unit = header.time_unit
    _, (_, loads) = delay_template(header)
    load = loads[0] * header.capacitance_unit

    jobs, keys = [], []
    for arc, (rows, columns, tables) in library_constraints(path, description).items():
        for i, constrained in enumerate(rows):
            for j, related in enumerate(columns):
                values = {table: tables[table][i][j] * unit for table in TABLES}
                jobs.append((check_entry, (bench, arc, constrained * unit, related * unit, load, values)))
                keys.append((arc, i, j, constrained, related, values))
    runs = Path(config["build"]) / "runs" / f"histories-{corner}-{cell_name}"
    count = workers or config["simulation"]["workers"]
    results = spice.run_all(jobs, runs, count, f"histories {cell_name} {corner}")

    lines, failed, seconds = [], [], 0.0
    for (arc, i, j, constrained, related, values), (found, error, spent) in zip(keys, results):
        seconds += spent
        name = f"{arc.pin} against {arc.related}{' when ' + arc.when if arc.when else ''} ({i}, {j})"
        if error:
            failed.append(f"ERROR {name}: {error}")
            lines.append(failed[-1])
            continue
        for table in TABLES:
            value, history = found[table]
            if history == "stored":
                continue
            short = value - values[table]
            verdict = "FAIL" if short > bound(values[table]) else "PASS"
            line = (f"{verdict} {name} {table[0]}_{table[1]} at {constrained:g}, {related:g}: library "
                    f"{values[table] / unit:.3f}, {history} {value / unit:.3f}, short by {short / unit:.3f} "
                    f"against {bound(values[table]) / unit:.3f}")
            lines.append(line)
            if verdict == "FAIL":
                failed.append(line)
    checked = len(keys) * len(TABLES)
    head = [f"# {cell_name} at {corner}: {path} checked under the histories of each arc by python -m ilex "
            f"check-histories; {checked} values, {len(failed)} failed, {seconds / 60:.1f} ngspice CPU-min.",
            "# Only values whose check capture failed are listed, each with the other history's searched value."]
    out = Path(config["build"]) / "histories" / corner / f"{cell_name}.txt"
    outputs.publish({out: "\n".join(head + lines) + "\n"})
    return head + lines, failed, out
