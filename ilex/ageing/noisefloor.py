"""The simulation noise of a shift, one figure per class of table, which floors the shift gate.

A shift is measured at the corners, mid-edges and centre of the grid and at the unseen entries at zero shift and with one aged draw, once with the
configured maximum steps and once with them halved. The floor of the delays and slews is the largest change of
their shifts. A constraint's floor is the larger of that change and the change of its shift when both of its
crossings are replaced by 0.01 ps searches.
"""

import copy
import json
from pathlib import Path

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice, surrogate, wrap
from ..characterise import bench as benches, constraint
from ..characterise.search import bracket
from . import aged, training

PS = 1e-12
FINE = 0.01e-12
# half-width of a 0.01 ps search's bracket around the aged search's value
FINE_HALF_WIDTH = 0.1e-12
# the corners, the mid-edges and the centre of the grid, and the unseen entries
ENTRIES = tuple((row, column) for row in (0, 3, 6) for column in (0, 3, 6)) + surrogate.UNSEEN_ENTRIES


def halved(config):
    found = copy.deepcopy(config)
    for cells_steps in found["steps"].values():
        for steps in cells_steps.values():
            for key in ("max_step_ps", "constraint_max_step_ps"):
                steps[key] = [[slew, step / 2] for slew, step in steps[key]]
    return found


def fine_job(folder, bench, description, entry, crossings):
    """Job: {constraint table: value in s} of 0.01 ps searches around the given crossings."""
    _, check = aged.arcs_of(description)
    starts = {(kind, edge): bracket(crossings[f"{kind}_{edge}"], FINE_HALF_WIDTH)
              for kind, edge in constraint.TABLES}
    searches, _, _ = constraint.search_entry(folder, bench.at_constraint(entry.constrained, entry.related), check,
                                             entry.constrained, entry.related, entry.constraint_load, starts,
                                             title="fine", resolution=FINE)
    return {f"{kind}_{edge}": search.value for (kind, edge), search in searches.items()}


def study(config, corner, cell_name, configuration_name, case):
    """Floors in ps of both classes, with every entry's figures; writes results/noise-floor/CELL-CORNER.txt."""
    description = cells.find(cell_name)
    netlist, paths = benches.netlists(config, cell_name)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    fresh_ps = training.fresh_tables(config, corner, cell_name)
    record = json.loads((Path(config["build"]) / "ageing" / corner / f"{cell_name}.json").read_text())
    try:
        devices = record["configurations"][configuration_name]["cases"][case]["devices"]
    except KeyError:
        raise FlowError(f"the ageing record has no case {case} of {configuration_name}") from None
    draws = {"zero": {name: 0.0 for name in devices},
             "aged": {name: figures["shift_mv"] * 1e-3 for name, figures in devices.items()}}
    points = aged.entries(header, ENTRIES)
    workers = config["simulation"]["workers"]
    runs = Path(config["build"]) / "runs" / f"noise-floor-{corner}-{cell_name}"

    def bench_with(settings, vector):
        return benches.make_bench(settings, corner, description, netlist, paths["wrapped"], header,
                                  wrap.instance_parameters(netlist, vector))

    # every entry at both steps, starting each search at the fresh value
    jobs, keys = [], []
    for step, settings in (("configured", config), ("halved", halved(config))):
        for name, vector in draws.items():
            for entry in points:
                starts = {entry.index: {table: float(fresh_ps[table][entry.index]) * PS
                                        for table in aged.CONSTRAINT_TABLES}}
                jobs.append((aged.measure, (bench_with(settings, vector), description, [entry], starts)))
                keys.append((step, name, entry.index))
    results = spice.run_all(jobs, runs / "steps", workers, f"noise floor {cell_name} {corner} steps")
    errors = [error for _, error, _ in results if error]
    if errors:
        raise FlowError(f"{cell_name} at {corner}: noise-floor run failed: {errors[0]}")
    values = {key: value["values"][key[2]] for key, (value, _, _) in zip(keys, results)}
    seconds = sum(spent for _, _, spent in results)

    # 0.01 ps searches around the configured step's crossings
    jobs, keys = [], []
    for name, vector in draws.items():
        for entry in points:
            jobs.append((fine_job, (bench_with(config, vector), description, entry,
                                    values[("configured", name, entry.index)])))
            keys.append((name, entry.index))
    results = spice.run_all(jobs, runs / "fine", workers, f"noise floor {cell_name} {corner} 0.01 ps searches")
    errors = [error for _, error, _ in results if error]
    if errors:
        raise FlowError(f"{cell_name} at {corner}: 0.01 ps search failed: {errors[0]}")
    fine = {key: value for key, (value, _, _) in zip(keys, results)}
    seconds += sum(spent for _, _, spent in results)

    floors, rows = figures(values, fine, ENTRIES)
    return floors, rows, seconds


def figures(values, fine, entries):
    """(floors, rows) from the runs' values in s: values by (step, draw, entry) for the configured and halved
    steps and the zero and aged draws, fine by (draw, entry) for setup and hold. Every value must be there and
    be a number."""
    floors, rows = {"delay": 0.0, "constraint": 0.0}, []

    def get(found, key, table):
        try:
            value = found[key][table]
        except KeyError:
            raise FlowError(f"noise floor: no {table} for {key}") from None
        if not isinstance(value, float) or value != value or abs(value) == float("inf"):
            raise FlowError(f"noise floor: {table} for {key} is {value!r}, not a number")
        return value

    for index in entries:
        for table in aged.TABLES:
            def shift(step):
                return (get(values, (step, "aged", index), table) - get(values, (step, "zero", index), table)) / PS
            by_step = abs(shift("halved") - shift("configured"))
            by_search = None
            if table in aged.CONSTRAINT_TABLES:
                fine_shift = (get(fine, ("aged", index), table) - get(fine, ("zero", index), table)) / PS
                by_search = abs(shift("configured") - fine_shift)
            kind = surrogate.table_class(table)
            floors[kind] = max(floors[kind], by_step, by_search or 0.0)
            rows.append((index, table, shift("configured"), by_step, by_search))
    return floors, rows


def write(path, floors, rows, seconds, run):
    lines = [f"# Generated by {run}.",
             "# Shift in ps of the aged draw at the configured steps, and how far it moves with the steps halved and,",
             "# for setup and hold, with both crossings taken from 0.01 ps searches.",
             "entry   table             shift ps  halved ps  0.01 ps search"]
    for index, table, shift, by_step, by_search in rows:
        search = "-" if by_search is None else f"{by_search:.4f}"
        lines.append(f"{index[0]},{index[1]}     {table:16s} {shift:9.3f} {by_step:10.4f} {search:>15s}")
    lines.append(f"floor: delays and slews {floors['delay']:.4f} ps, setup and hold {floors['constraint']:.4f} ps, "
                 f"{seconds / 60:.1f} ngspice CPU-min")
    outputs.publish({path: "\n".join(lines) + "\n"})
