"""Fresh characterisation of a cell at a corner, through the wrapper at zero shift."""

import concurrent.futures
import json
import time
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, liberty, outputs, spice
from . import capacitance, constraint, delay, search
from .bench import CONSTRAINT_VARIABLES, delay_template, make_bench, netlists, template


def characterise(config, corner, cell_name):
    """The netlists and every fresh table of one cell. Writes build/fresh/CORNER/CELL.lib and .json together, or .failed naming each
    failed entry, in which case the library and record of the last good run stay in place."""
    description = cells.find(cell_name)
    if not description.arcs:
        raise FlowError(f"{cell_name}: no arcs are described yet, so there is no library to write")
    netlist, paths = netlists(config, cell_name)
    liberty_path = flowconfig.kit_path(config, "liberty", corner)
    header = kit.cell_header(liberty_path, cell_name)
    for pin, related, kind, when in check_arcs(description, kit.cell_timing(liberty_path, cell_name), liberty_path):
        print(f"fresh {cell_name} {corner}: the kit's {kind} of {pin} against {related}"
              f"{' when ' + when if when else ''} is not characterised", flush=True)
    area = kit.cell_area(flowconfig.kit_path(config, "lef"), cell_name)
    bench = make_bench(config, corner, description, netlist, paths["wrapped"], header)
    delay_name, (slews, loads) = delay_template(header)
    unit_t, unit_c = header.time_unit, header.capacitance_unit

    jobs, keys = [], []
    for arc in description.arcs:
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                jobs.append((delay.measure, (bench.at(slew * unit_t), arc, slew * unit_t, load * unit_c)))
                keys.append(("delay", arc, i, j))
    cap_slew = config["simulation"]["capacitance_slew_ps"] * 1e-12
    for pin, states in description.capacitance_states.items():
        for state in states:
            jobs.append((capacitance.measure, (bench.at(cap_slew), pin, state, cap_slew)))
            keys.append(("capacitance", pin, state))

    out = Path(config["build"]) / "fresh" / corner
    runs = Path(config["build"]) / "runs" / f"fresh-{corner}-{cell_name}"
    constraint_name, (constrained, related) = template(header, CONSTRAINT_VARIABLES)
    # constraints are taken with the delay template's smallest load
    constraint_load = loads[0] * unit_c
    started = time.perf_counter()
    count = spice.workers(config["simulation"]["workers"])
    with spice.Pool(runs, count) as pool:
        grids = [Grid(bench, arc, constrained * unit_t, related * unit_t, constraint_load)
                 for arc in description.constraints]
        total = len(jobs) + sum(len(grid.waiting) for grid in grids)
        progress = spice.Progress(f"fresh {cell_name} {corner}", total, count)
        results = schedule(pool, count, grids, jobs, progress)
    searched = {grid.arc: (grid.entries, grid.errors, grid.spent) for grid in grids}
    wall = time.perf_counter() - started
    failed = [error for _, error, _ in results if error]
    for _, errors, _ in searched.values():
        failed += errors
    if failed:
        outputs.publish({out / f"{cell_name}.failed": "\n".join(failed) + "\n"})
        raise FlowError(f"{cell_name} at {corner}: {len(failed)} runs or entries failed, so no library is "
                        f"written; see {out / (cell_name + '.failed')}")

    tables, caps, seconds = {}, {}, {"delay": [], "capacitance": [], "constraint": []}
    for key, (value, _, spent) in zip(keys, results):
        seconds[key[0]].append(spent)
        if key[0] == "delay":
            _, arc, i, j = key
            arc_tables = tables.setdefault(arc, {kind: np.zeros((len(slews), len(loads)))
                                                 for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
            arc_tables["cell_rise"][i, j] = value["rise"].delay / unit_t
            arc_tables["rise_transition"][i, j] = value["rise"].slew / unit_t
            arc_tables["cell_fall"][i, j] = value["fall"].delay / unit_t
            arc_tables["fall_transition"][i, j] = value["fall"].slew / unit_t
        else:
            caps.setdefault(key[1], []).append(value)
    capacitances = {pin: (capacitance.greatest(r for r, _ in found) / unit_c,
                          capacitance.greatest(f for _, f in found) / unit_c) for pin, found in caps.items()}
    counts = {"rounds": 0, "captures": 0}
    # entries whose value was taken under another history than the slot's own
    taken = []
    for arc, (entries, _, spent) in searched.items():
        seconds["constraint"] += spent
        for (i, j), entry in sorted(entries.items()):
            counts["rounds"] += entry["rounds"]
            counts["captures"] += entry["captures"]
            for (kind, edge), history in entry["histories"].items():
                if history != "stored":
                    taken.append({"pin": arc.pin, "related": arc.related, "when": arc.when, "table": f"{kind}_{edge}",
                                  "index": [i, j], "history": history,
                                  "value_ps": round(entry["values"][(kind, edge)] / unit_t, 4),
                                  "stored_ps": round(entry["searched"][(kind, edge)] / unit_t, 4)})

    # every table in ps by its Liberty name, for the ageing steps; a cell with one clocked and one constraint
    # arc has one table of each name
    timings, named, spreads = clocked_groups(cell_name, tables, delay_name, (slews, loads), unit_t)
    values = {arc: {entry: found["values"] for entry, found in entries.items()}
              for arc, (entries, _, _) in searched.items()}
    checks, checked, check_spreads = constraint_groups(cell_name, values, constraint_name, (constrained, related),
                                                       unit_t)
    for pin, groups in checks.items():
        timings.setdefault(pin, []).extend(groups)
    for kind, tables_ps in checked.items():
        named.setdefault(kind, []).extend(tables_ps)
    spreads.update(check_spreads)
    limits = {"max_transition": float(header.group["default_max_transition"] or slews[-1]),
              "max_capacitance": float(loads[-1])}
    group = liberty.cell_group(description, area, capacitances, timings, limits)
    name = f"ilex_fresh_{corner}_{cell_name}"
    comment = (f"Generated by ilex (python -m ilex fresh): fresh {cell_name} at {corner}, every table from ngspice "
               f"through the zero-shift wrapper; header from {header.path.name}")
    library = liberty.text(liberty.library(header, name, comment, [group]), out / f"{cell_name}.lib")

    record = {
        "cell": cell_name, "corner": corner, "vdd": header.vdd, "temperature": header.temperature,
        "capacitance_ff": {pin: list(value) for pin, value in capacitances.items()},
        "wall_seconds": round(wall, 1),
        "ngspice_cpu": {kind: {"count": len(spent), "seconds_each": round(float(np.mean(spent)), 3) if spent else None,
                               "seconds_total": round(float(np.sum(spent)), 1)} for kind, spent in seconds.items()},
        "constraint_transients": counts["rounds"],
        "constraint_captures": counts["captures"],
        "constraint_histories": taken,
        "tables_ps": {kind: found[0].tolist() for kind, found in named.items() if len(found) == 1},
        "side_state_spread_ps": spreads,
    }
    outputs.publish({out / f"{cell_name}.json": json.dumps(record, indent=1) + "\n",
                     out / f"{cell_name}.lib": library})
    (out / f"{cell_name}.failed").unlink(missing_ok=True)
    return out / f"{cell_name}.lib"


def clocked_groups(cell_name, tables, template, indices, unit):
    """Timing groups of the clocked arcs by output pin, their tables in ps by Liberty name, and the side states'
    spread per group. tables maps each arc to its four tables in library units. Arcs that differ only in their
    side levels make one group, the slowest of them."""
    timings, named, spreads, groups = {}, {}, {}, {}
    for arc, arc_tables in tables.items():
        groups.setdefault((arc.related, arc.pin, arc.timing_type, arc.timing_sense), []).append((arc, arc_tables))
    for members in groups.values():
        arc = members[0][0]
        found = [arc_tables for _, arc_tables in members]
        slowest = {kind: liberty.largest(f"{cell_name} {arc.related} to {arc.pin} {kind}",
                                         [each[kind] for each in found]) for kind in found[0]}
        spreads[f"{arc.related} to {arc.pin}"] = spread(found, unit)
        timings.setdefault(arc.pin, []).append(liberty.timing_group(arc, template, indices, slowest))
        for kind, values in slowest.items():
            named.setdefault(kind, []).append(values * unit * 1e12)
    return timings, named, spreads


def constraint_groups(cell_name, values, template, indices, unit):
    """Setup and hold groups by data pin, their tables in ps by Liberty name, and the conditions' spread per pin
    and kind. values maps each constraint arc to {(i, j): {(kind, edge): value in s}}. An arc with side levels
    is written with its when, and a pin whose arcs have them also gets a group without one that takes the larger
    value of them at every entry."""
    timings, named, spreads, conditions = {}, {}, {}, {}
    shape = tuple(len(index) for index in indices)
    for arc, entries in values.items():
        for kind in ("setup", "hold"):
            kind_tables = {}
            for edge in ("rise", "fall"):
                found = np.full(shape, np.nan)
                for (i, j), entry in entries.items():
                    found[i, j] = entry[(kind, edge)] / unit
                kind_tables[f"{edge}_constraint"] = found
                named.setdefault(f"{kind}_{edge}", []).append(found * unit * 1e12)
            timings.setdefault(arc.pin, []).append(liberty.constraint_group(
                arc, f"{kind}_{arc.suffix}", template, indices, kind_tables, when=arc.when))
            if arc.side:
                conditions.setdefault((arc.pin, kind), []).append((arc, kind_tables))
    for (pin, kind), members in conditions.items():
        arc = members[0][0]
        found = [kind_tables for _, kind_tables in members]
        larger = {name: liberty.largest(f"{cell_name} {pin} {kind} {name}", [each[name] for each in found])
                  for name in found[0]}
        spreads[f"{pin} {kind}"] = spread(found, unit)
        timings[pin].append(liberty.constraint_group(arc, f"{kind}_{arc.suffix}", template, indices, larger))
    return timings, named, spreads


BUILT_TYPES = ("combinational", "rising_edge", "falling_edge", "setup_rising", "setup_falling", "hold_rising",
               "hold_falling")


def check_arcs(description, groups, path):
    """Our timing groups against the kit's (pin, related pin, timing_type, when) for the timing types we
    characterise. A group that only one side has is an error; the kit's groups of other types are returned."""
    ours = {(pin, related, kind, frozenset(kit.condition(when, description.name).items()))
            for pin, related, kind, when in description.timing_groups()}
    theirs, others = set(), []
    for pin, related, kind, when in groups:
        if kind not in BUILT_TYPES:
            others.append((pin, related, kind, when))
            continue
        theirs.add((pin, related, kind, frozenset(kit.condition(when, f"{path}: {description.name} pin {pin}").items())))

    def named(found):
        return "; ".join(f"{kind} of {pin} against {related}" + (f" when {cells.when(sorted(when))}" if when else "")
                         for pin, related, kind, when in sorted(found, key=str))
    if theirs - ours:
        raise FlowError(f"{description.name}: the kit's Liberty has timing groups that the cell description "
                        f"lacks: {named(theirs - ours)}")
    if ours - theirs:
        raise FlowError(f"{description.name}: the cell description has timing groups that the kit's Liberty "
                        f"lacks: {named(ours - theirs)}")
    return others


def spread(members, unit):
    """The largest difference in ps between the tables that one written table takes the larger of, per table."""
    return {kind: round(float(np.max(np.ptp([found[kind] for found in members], axis=0))) * unit * 1e12, 4)
            for kind in members[0]}


class Grid:
    """The entries of one constraint arc, run in waves outward from the seed entry.

    Each entry starts once the entries that predict it are done, and its brackets start around the value
    extrapolated from their values under the slot's own history, so the brackets, and so the values, do not
    depend on which worker finished first."""

    def __init__(self, bench, arc, constrained, related, load):
        self.bench, self.arc, self.load = bench, arc, load
        self.constrained, self.related = constrained, related
        self.shape = (len(constrained), len(related))
        self.waiting = {(i, j) for i in range(self.shape[0]) for j in range(self.shape[1])}
        self.running = set()
        self.entries, self.errors, self.spent = {}, [], []

    def ready(self):
        """(entry, job) pairs whose predicting entries are done; an entry whose predicting entry failed is an
        error."""
        found, lost_any = [], True
        while lost_any:
            lost_any = False
            for entry in sorted(self.waiting):
                _, before = search.needed(entry, self.shape)
                if any(point in self.waiting or point in self.running for point in before):
                    continue
                self.waiting.discard(entry)
                lost = [point for point in before if point not in self.entries]
                if lost:
                    self.errors.append(f"{self.bench.cell.name} {self.arc.pin} entry {entry}: not run, because "
                                       f"entry {lost[0]}, which predicts it, failed")
                    lost_any = True
                    continue
                predictions = {table: search.predict(entry, {point: done["searched"][table]
                                                             for point, done in self.entries.items()},
                                                    self.shape)
                               for table in constraint.TABLES}
                self.running.add(entry)
                found.append((entry, (constraint.measure, (self.bench, self.arc, self.constrained[entry[0]],
                                                           self.related[entry[1]], self.load, predictions))))
        return found

    def finish(self, entry, result):
        value, error, seconds = result
        self.running.discard(entry)
        self.spent.append(seconds)
        if error:
            self.errors.append(error)
        else:
            self.entries[entry] = value


def schedule(pool, count, grids, jobs, progress=None):
    """Run the grids' entries ahead of the independent jobs, keeping count runs in flight, and return the
    jobs' results in order. The independent jobs fill the workers while the first waves are narrow."""
    progress = progress or spice.Progress(None, 0, count)
    results = [None] * len(jobs)
    queue = list(enumerate(jobs))
    flight = {}
    while True:
        for grid in grids:
            for entry, job in grid.ready():
                flight[pool.submit(*job)] = (grid, entry)
        while queue and len(flight) < count:
            index, job = queue.pop(0)
            flight[pool.submit(*job)] = (None, index)
        if not flight:
            break
        done, _ = concurrent.futures.wait(flight, return_when=concurrent.futures.FIRST_COMPLETED)
        for future in done:
            progress.step()
            grid, key = flight.pop(future)
            if grid is None:
                results[key] = future.result()
            else:
                grid.finish(key, future.result())
    return results
