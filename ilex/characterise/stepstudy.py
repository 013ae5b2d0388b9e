"""The largest transient step per input slew that leaves delays, slews and constraints where a fine step has them.

Two steps are picked per slew: one for delay, slew and capacitance runs, held by the delays and slews, and one
for the captures of setup and hold searches, held by the constraints."""

import dataclasses
import json
from pathlib import Path

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice
from ..inputs import is_number
from . import bench as benches, constraint, delay
from .search import bracket

REFERENCE = 0.1e-12
CANDIDATES = (0.2e-12, 0.5e-12, 1e-12, 1.25e-12, 1.5e-12, 2e-12, 3e-12, 5e-12, 8e-12)

# a delay or slew holds within the larger of floor and share, a constraint within its floor
FIGURE_FLOOR = 0.05e-12
FIGURE_SHARE = 0.002
CONSTRAINT_FLOOR = 0.05e-12

# A capture at the reference step costs several times one at the finest candidate, so the reference search
# starts this close to the finest candidate's value and relies on the search's own doubling when it is off.
REFERENCE_HALF_WIDTH = 0.3e-12


@dataclasses.dataclass
class Measured:
    """Figures in s of one step at one slew, and the messages of its failed runs."""

    figures: dict
    constraints: dict
    failures: list = dataclasses.field(default_factory=list)
    seconds: float = None


@dataclasses.dataclass
class Verdict:
    step: float
    # delays and slews within their bound, and constraints within theirs
    figures_hold: bool
    constraints_hold: bool
    # (figure name, difference in s)
    worst_figure: tuple = None
    worst_constraint: tuple = None
    failures: list = dataclasses.field(default_factory=list)


def figure_bound(reference):
    return max(FIGURE_FLOOR, FIGURE_SHARE * abs(reference))


def differences(what, reference, candidate):
    """{name: (|candidate - reference|, reference)} over figures both sides must have."""
    if not reference:
        raise FlowError(f"{what}: the reference has no figures")
    for name in sorted(set(reference) | set(candidate)):
        if name not in reference:
            raise FlowError(f"{what}: {name} has no reference value")
        if name not in candidate:
            raise FlowError(f"{what}: {name} is missing at the candidate step")
        for side, value in (("reference", reference[name]), ("candidate", candidate[name])):
            if not is_number(value):
                raise FlowError(f"{what}: {name} at the {side} step is {value!r}, not a number")
    return {name: (abs(candidate[name] - value), value) for name, value in reference.items()}


def worst(found):
    name = max(found, key=lambda key: found[key][0])
    return name, found[name][0]


def judge(what, step, reference, candidate):
    """The verdict on one candidate step at one slew. A failed reference run leaves the slew undecided."""
    if reference.failures:
        raise FlowError(f"{what}: the reference run failed, so no step can be judged: {reference.failures[0]}")
    if candidate.failures:
        return Verdict(step, False, False, failures=list(candidate.failures))
    figures = differences(f"{what} delay and slew", reference.figures, candidate.figures)
    constraints = differences(f"{what} constraint", reference.constraints, candidate.constraints)
    figures_hold = all(difference <= figure_bound(value) for difference, value in figures.values())
    constraints_hold = all(difference <= CONSTRAINT_FLOOR for difference, _ in constraints.values())
    return Verdict(step, figures_hold, constraints_hold, worst(figures), worst(constraints))


KINDS = {"figures": "delay and slew", "constraints": "constraint"}


def pick(slew, verdicts, kind):
    """The largest step whose figures of this kind ("figures" or "constraints") hold, with every smaller
    candidate's holding too. A failed run holds neither."""
    steps = [verdict.step for verdict in verdicts]
    if len(set(steps)) != len(steps):
        raise FlowError(f"slew {slew * 1e12:g} ps: a candidate step is judged twice")
    chosen = None
    for verdict in sorted(verdicts, key=lambda verdict: verdict.step):
        if not getattr(verdict, f"{kind}_hold"):
            break
        chosen = verdict.step
    if chosen is None:
        raise FlowError(f"slew {slew * 1e12:g} ps: no candidate step holds the {KINDS[kind]} bound against "
                        f"{REFERENCE * 1e12:g} ps")
    return chosen


# Pool jobs

def constraint_entry(folder, bench, check, slew, load, starts, tables):
    searches, relaxed, rounds = constraint.search_entry(folder, bench, check, slew, slew, load, starts,
                                                        title="step study", tables=tables)
    return {
        "values": {f"{kind} {edge}": float(search.value) for (kind, edge), search in searches.items()},
        "captures": {f"{kind} {edge}": search.steps for (kind, edge), search in searches.items()},
        "relaxed": {edge: float(value) for edge, value in relaxed.items()},
        "rounds": rounds,
    }


def delay_names(edge, load, label=""):
    prefix = f"{label} " if label else ""
    return f"{prefix}{edge} delay {load * 1e15:g} fF", f"{prefix}{edge} slew {load * 1e15:g} fF"


def studied_arcs(description):
    """(label, arc) of the first arc of each timing type; the first arc's figures carry no label."""
    found, types = [], set()
    for arc in description.arcs:
        if arc.timing_type not in types:
            types.add(arc.timing_type)
            found.append(("" if not found else f"{arc.related} to {arc.pin}", arc))
    return found


# Report

def ps(value):
    return None if value is None else round(value * 1e12, 6)


def table_line(slew, step, figure, constraint_difference, verdict, seconds):
    def cell(value, width, digits):
        return f"{'-':>{width}}" if value is None else f"{value:>{width}.{digits}f}"
    return (f"{slew * 1e12:>7g} {step * 1e12:>7g} {cell(ps(figure), 14, 4)} {cell(ps(constraint_difference), 14, 4)}"
            f"  {verdict:<11} {cell(seconds, 8, 0)}")


def verdict_word(verdict):
    """Whether the delays and slews hold, then the constraints."""
    if verdict.failures:
        return "run failed"
    return " ".join("holds" if held else "fails" for held in (verdict.figures_hold, verdict.constraints_hold))


def finest_values(results, slew):
    """{table: value} of the finest candidate with a constraint value at this slew."""
    found = {}
    for (kind, step, at_slew, _), (value, _, _) in sorted(results, key=lambda item: item[0][1], reverse=True):
        if kind == "constraint" and at_slew == slew and value is not None:
            found.update(value["values"])
    return found


def gather(results, steps, slews):
    """Measured per (step, slew), and a record of every run."""
    measured = {(step, slew): Measured({}, {}, seconds=0.0) for step in steps for slew in slews}
    records = {key: [] for key in measured}
    for (kind, step, slew, detail), (value, error, seconds) in results:
        entry = measured[(step, slew)]
        record = {"kind": kind, "cpu_s": round(seconds, 1)}
        if kind == "delay":
            label, load = detail
            record["load_ff"] = round(load * 1e15, 6)
            if label:
                record["arc"] = label
        elif detail is not None:
            record["table"] = " ".join(detail)
        records[(step, slew)].append(record)
        if error:
            entry.failures.append(error)
            entry.seconds = None
            record["failure"] = error
            continue

        figures = value
        if entry.seconds is not None:
            entry.seconds += seconds
        if kind == "delay":
            for edge in ("rise", "fall"):
                delay_name, slew_name = delay_names(edge, detail[1], detail[0])
                entry.figures[delay_name] = figures[edge].delay
                entry.figures[slew_name] = figures[edge].slew
        else:
            entry.constraints.update(figures["values"])
            record.update(rounds=figures["rounds"], captures=figures["captures"],
                          relaxed_ps={edge: ps(time) for edge, time in figures["relaxed"].items()})
    return measured, records


def step_record(step, entry, runs, verdict):
    record = {
        "step_ps": ps(step),
        "figures_ps": {name: ps(value) for name, value in entry.figures.items()},
        "constraints_ps": {name: ps(value) for name, value in entry.constraints.items()},
        "failures": entry.failures,
        "cpu_s": None if entry.seconds is None else round(entry.seconds, 1),
        "runs": runs,
    }
    if verdict is not None:
        record["figures_hold"] = bool(verdict.figures_hold)
        record["constraints_hold"] = bool(verdict.constraints_hold)
        for key in ("worst_figure", "worst_constraint"):
            pair = getattr(verdict, key)
            record[key] = None if pair is None else [pair[0], ps(pair[1])]
    return record


def study(config, corner, cell_name):
    """Run the study for one cell at one corner, print its table and write build/step-study/CELL-CORNER.json."""
    description = cells.find(cell_name)
    if not description.arcs or not description.constraints:
        raise FlowError(f"{cell_name}: the step study needs a clocked arc and a constraint")
    arcs, check = studied_arcs(description), description.constraints[0]
    runs = Path(config["build"]) / "runs" / f"step-study-{corner}-{cell_name}"
    netlist, paths = benches.netlists(config, cell_name, runs / "netlist")
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    bench = benches.make_bench(config, corner, description, netlist, paths["wrapped"], header)
    _, (template_slews, template_loads) = benches.delay_template(header)
    all_slews = sorted(float(slew) * header.time_unit for slew in template_slews)
    all_loads = sorted(float(load) * header.capacitance_unit for load in template_loads)
    slews = [all_slews[0], all_slews[len(all_slews) // 2], all_slews[-1]]
    loads = [all_loads[0], all_loads[-1]]
    constraint_load = all_loads[0]
    workers = config["simulation"]["workers"]
    steps = (REFERENCE,) + CANDIDATES

    def at(step):
        return dataclasses.replace(bench, max_step=step)

    # candidate constraints and every delay, costliest first
    jobs, keys = [], []
    for step in CANDIDATES:
        for slew in reversed(slews):
            starts = {table: bracket() for table in constraint.TABLES}
            jobs.append((constraint_entry, (at(step), check, slew, constraint_load, starts, constraint.TABLES)))
            keys.append(("constraint", step, slew, None))
    for step in steps:
        for slew in reversed(slews):
            for label, arc in arcs:
                for load in loads:
                    jobs.append((delay.measure, (at(step), arc, slew, load)))
                    keys.append(("delay", step, slew, (label, load)))
    print(f"step study {cell_name} {corner}: {len(jobs)} runs at the candidate steps and the reference delays",
          flush=True)
    results = list(zip(keys, spice.run_all(jobs, runs / "candidates", workers,
                                           f"step study {cell_name} {corner} candidates")))

    # reference constraints, one table per job
    jobs, keys = [], []
    for slew in reversed(slews):
        centres = finest_values(results, slew)
        for table in constraint.TABLES:
            name = " ".join(table)
            if name in centres:
                starts = {table: bracket(centres[name], REFERENCE_HALF_WIDTH)}
            else:
                starts = {table: bracket()}
            jobs.append((constraint_entry, (at(REFERENCE), check, slew, constraint_load, starts, [table])))
            keys.append(("constraint", REFERENCE, slew, table))
    print(f"step study {cell_name} {corner}: {len(jobs)} reference constraint runs", flush=True)
    results += list(zip(keys, spice.run_all(jobs, runs / "reference", workers,
                                            f"step study {cell_name} {corner} references")))
    measured, records = gather(results, steps, slews)

    # judge and pick per slew
    print(f"{'slew ps':>7} {'step ps':>7} {'delay/slew ps':>14} {'constraint ps':>14}  {'verdict':<11} {'CPU s':>8}")
    chosen, errors, report = {kind: {} for kind in KINDS}, [], []
    for slew in slews:
        reference = measured[(REFERENCE, slew)]
        print(table_line(slew, REFERENCE, None, None, "reference", reference.seconds))
        verdicts, error = {}, None
        try:
            for step in CANDIDATES:
                entry = measured[(step, slew)]
                verdict = judge(f"slew {slew * 1e12:g} ps step {step * 1e12:g} ps", step, reference, entry)
                verdicts[step] = verdict
                print(table_line(slew, step, verdict.worst_figure and verdict.worst_figure[1],
                                 verdict.worst_constraint and verdict.worst_constraint[1], verdict_word(verdict),
                                 entry.seconds))
            for kind in KINDS:
                chosen[kind][slew] = pick(slew, list(verdicts.values()), kind)
        except FlowError as failure:
            error = str(failure)
            errors.append(error)
            print(f"error: {error}", flush=True)
        report.append({
            "slew_ps": ps(slew), "chosen_ps": {kind: ps(chosen[kind].get(slew)) for kind in KINDS}, "error": error,
            "steps": [step_record(step, measured[(step, slew)], records[(step, slew)], verdicts.get(step))
                      for step in steps],
        })
    for slew in slews:
        for step in steps:
            for failure in measured[(step, slew)].failures:
                print(f"run failed at slew {slew * 1e12:g} ps step {step * 1e12:g} ps: {failure}")

    ngspice_seconds = sum(record.get("cpu_s", 0.0) for group in records.values() for record in group)
    failed_runs = sum("failure" in record for group in records.values() for record in group)
    lines = None
    if not errors:
        lines = [f"{key} = [" + ", ".join(f"[{slew * 1e12:g}, {chosen[kind][slew] * 1e12:g}]" for slew in slews) + "]"
                 for key, kind in (("max_step_ps", "figures"), ("constraint_max_step_ps", "constraints"))]
        print("\n".join(lines))
    print(f"CPU: {ngspice_seconds:.0f} s in ngspice, {failed_runs} runs failed", flush=True)

    path = Path(config["build"]) / "step-study" / f"{cell_name}-{corner}.json"
    outputs.publish({path: json.dumps({
        "cell": cell_name, "corner": corner, "reltol": config["simulation"]["reltol"],
        "reference_ps": ps(REFERENCE), "candidates_ps": [ps(step) for step in CANDIDATES],
        "bounds": {"figure_ps": ps(FIGURE_FLOOR), "figure_share": FIGURE_SHARE,
                   "constraint_ps": ps(CONSTRAINT_FLOOR)},
        "delay_loads_ff": [round(load * 1e15, 6) for load in loads],
        "constraint_load_ff": round(constraint_load * 1e15, 6),
        "slews": report, "chosen": lines,
        "cpu_s": round(ngspice_seconds, 1),
        "failed_runs": failed_runs,
    }, indent=1) + "\n"})
    if errors:
        raise FlowError(f"{cell_name} at {corner}: {'; '.join(errors)}; figures in {path}")
    return chosen, path
