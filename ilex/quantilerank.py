"""Quantile-rank runs: the draws whose propagated shift ranks nearest the stated quantile, run in ngspice at one
entry against each library's entry and against the surrogate."""

import dataclasses
import json
from pathlib import Path

import numpy as np

from . import FlowError, outputs, propagate, spice, surrogate, views
from .ageing import aged, configuration, fitting, training
from .gates import GATES, Comparison, check_floors, worst

PS = 1e-12


def nearest_ranks(values, level, count):
    """Indices of the count draws whose rank among the sorted values lies nearest level (n - 1), in rank order.

    This sort is the quantile-rank runs' own, apart from the views' quantiles, so that a view taken from the
    wrong tail is judged against draws from the right one."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < count or count < 1:
        raise FlowError(f"{count} draws nearest a rank need at least as many propagated shifts, not {values.shape}")
    if not np.isfinite(values).all():
        raise FlowError("a propagated shift is not a finite number")
    if not 0 < level < 1:
        raise FlowError(f"rank level {level!r} is outside (0, 1)")
    order = np.argsort(values, kind="stable")
    target = level * (len(values) - 1)
    ranks = np.argsort(np.abs(np.arange(len(values)) - target), kind="stable")[:count]
    return order[np.sort(ranks)]


@dataclasses.dataclass(frozen=True)
class Pick:
    """One draw of one set to run for one table."""

    configuration: str
    case: str
    method: str
    table: str
    tail: str
    draw: int
    predicted_ps: float


def picks_for(shifts_at_entry, configuration_name, case, method, table, quantile, count, tails=("upper",)):
    """Picks of the count draws nearest rank q (upper), and with tails also 1 - q (lower), of one table's shifts
    at the entry."""
    found = []
    for tail, level in (("upper", quantile), ("lower", 1 - quantile)):
        if tail not in tails:
            continue
        for draw in nearest_ranks(shifts_at_entry, level, count):
            found.append(Pick(configuration_name, case, method, table, tail, int(draw),
                              float(shifts_at_entry[draw])))
    return found


def plan(views_record, propagated, unseen, settings, corner, entry):
    """(picks, roles): every run once, and for each view and table the picks at its own tail and the view's
    entry in ps of shift. roles is [(view name, table, tail of the view, view shift, [pick indices])]."""
    column = surrogate.UNSEEN_ENTRIES.index(entry)
    picks, index, roles = [], {}, []

    def add(pick):
        key = (pick.configuration, pick.case, pick.method, pick.table, pick.draw)
        if key not in index:
            index[key] = len(picks)
            picks.append(pick)
        return index[key]

    def table_picks(configuration_name, quantile, method, view, table, held, shift, tails=("upper",)):
        key = propagate.set_key(configuration_name, held, method)
        if key not in unseen:
            raise FlowError(f"no propagated shifts of {key}")
        values = unseen[key][:, surrogate.TABLES.index(table), column]
        found = [add(pick) for pick in picks_for(values, configuration_name, held, method, table, quantile,
                                                 settings["draws"], tails)]
        own = [number for number in found if picks[number].tail == views.TAILS[view][table]]
        roles.append((views.view_name(corner, configuration_name, method, view), table, views.TAILS[view][table],
                      float(shift), own))

    for path in settings["configurations"]:
        ageing = configuration.load(path)
        for method in settings["methods"]:
            for view in views.VIEWS:
                name = views.view_name(corner, ageing.name, method, view)
                if name not in views_record:
                    raise FlowError(f"the views record has no view {name}; the views step comes first")
                for table, held in views_record[name]["held"].items():
                    # an early entry kept at its fresh value takes no held value's draws
                    if held[entry[0]][entry[1]] == "fresh":
                        continue
                    table_picks(ageing.name, ageing.quantile, method, view, table, held[entry[0]][entry[1]],
                                views_record[name]["shift_ps"][table][entry[0]][entry[1]])

    # The planted wrong-tail fault's entry, from a library that need not be written. Its runs at 1 - q set no
    # written value, and show that the two tails lie far enough apart for a library from the wrong one to miss.
    fault = settings["fault"]
    other = configuration.load(fault["configuration"])
    shift, held = views.view_shifts(propagated, other.name, fault["method"], fault["view"],
                                    [fault["table"]])[fault["table"]]
    table_picks(other.name, other.quantile, fault["method"], fault["view"], fault["table"], held[entry], shift[entry],
                ("upper", "lower"))
    return picks, roles


def run(config, corner, cell_name):
    """Every pick in ngspice at the entry, measuring its own table; writes build/quantile-rank/CORNER/CELL.json
    and .txt and returns (path, comparisons past a gate)."""
    settings = config["quantile_rank"]
    floors = check_floors(config["montecarlo"]["noise_floor_ps"])
    entry = surrogate.check_entry("quantile-rank entry", settings["entry"])
    if entry not in surrogate.UNSEEN_ENTRIES:
        raise FlowError(f"quantile-rank entry {entry} is not one of the unseen entries")
    setting = training.Setting(config, corner, cell_name)
    propagated, unseen = propagate.load(config, corner, cell_name)
    views_path = Path(config["build"]) / "views" / corner / f"{cell_name}.json"
    if not views_path.is_file():
        raise FlowError(f"{views_path} not found; the views step comes first")
    views_record = json.loads(views_path.read_text())["views"]
    picks, roles = plan(views_record, propagated, unseen, settings, corner, entry)

    sets = training.draw_sets(config, corner, cell_name, setting.devices)
    points = aged.entries(setting.header, [entry])
    jobs = []
    for pick in picks:
        vector = sets[propagate.set_key(pick.configuration, pick.case, pick.method)][pick.draw]
        starts = {}
        if surrogate.table_class(pick.table) == "constraint":
            starts = {entry: {pick.table: (setting.fresh_ps[pick.table][entry] + pick.predicted_ps) * PS}}
        jobs.append((aged.measure, (setting.bench_with(vector), setting.description, points, starts, (pick.table,))))
    found = spice.run_all(jobs, Path(config["build"]) / "runs" / f"quantile-rank-{corner}-{cell_name}",
                          setting.workers, f"{cell_name} {corner}: quantile-rank runs")
    errors = [f"{pick.method} {pick.case} {pick.table} draw {pick.draw}: {error}"
              for pick, (_, error, _) in zip(picks, found) if error]
    if errors:
        raise FlowError(f"quantile-rank runs: {len(errors)} of {len(jobs)} failed; " + "; ".join(errors[:5]))
    simulated = [value["values"][entry][pick.table] / PS for pick, (value, _, _) in zip(picks, found)]

    left_out = {(name, table) for name, tables in config["views"]["left_out"].items()
                for table in surrogate.TABLES if table not in views.written_tables(tables)}
    comparisons = judged(picks, simulated, roles, setting.fresh_ps, entry)
    spread_runs = [{"run": label(pick), "table": pick.table, "simulated_ps": value,
                    "shift_error_ps": abs((value - float(setting.fresh_ps[pick.table][entry])) - pick.predicted_ps)}
                   for pick, value in zip(picks, simulated) if pick.tail == "lower"]
    failing, listed = misses(comparisons, picks, left_out, floors)
    missed = [item for _, item in failing]
    spread = fault_spread(settings, picks, simulated, floors, setting.fresh_ps, entry)

    record = {
        "generated_by": f"python -m ilex quantile-rank --config {config['path']}", "cell": cell_name,
        "corner": corner, "entry": list(entry), "draws_per_tail": settings["draws"], "noise_floor_ps": floors,
        "ngspice": {"runs": len(jobs), "cpu_seconds": round(sum(seconds for _, _, seconds in found), 1),
                    "constraint_transients": sum(value["constraint_transients"] for value, _, _ in found)},
        "fault": dict(settings["fault"]) | spread,
        "picks": [dataclasses.asdict(pick) | {"simulated_ps": value} for pick, value in zip(picks, simulated)],
        "roles": [{"view": name, "table": table, "tail": tail, "shift_ps": shift, "picks": own}
                  for name, table, tail, shift, own in roles],
        "worst": {gate: {table: dataclasses.asdict(item) | {"error_ps": item.error(gate),
                                                             "bound_ps": item.bound(gate, floors)}
                         for table, item in worst([item for kind, number, item in comparisons if kind == gate
                                                   and (picks[number].configuration, picks[number].table)
                                                   not in left_out], gate, floors).items()} for gate in GATES},
        "misses": [dataclasses.asdict(item) | {"gate": gate} for gate, item in failing],
        "listed": [dataclasses.asdict(item) | {"gate": gate, "error_ps": item.error(gate),
                                               "bound_ps": item.bound(gate, floors)}
                   for gate, item in listed],
        "spread_runs": spread_runs,
    }
    path = Path(config["build"]) / "quantile-rank" / corner / f"{cell_name}.json"
    outputs.publish({path: json.dumps(record, indent=1) + "\n",
                     path.with_suffix(".txt"): f"# Generated by python -m ilex quantile-rank --config "
                                               f"{config['path']} from {path.name}.\n{summary(record)}\n"})
    return path, missed


def judged(picks, simulated, roles, fresh_ps, entry):
    """[(gate, pick number, Comparison)]: the surrogate's shift against every run at q, each library's entry against
    the runs at q of its table, and the surrogate's value against the runs at q of no library's table. The fault
    table's runs at 1 - q set no written value and only show the fault's spread, so neither gate judges them."""
    found = []
    for number, (pick, value) in enumerate(zip(picks, simulated)):
        if pick.tail == "lower":
            continue
        fresh = float(fresh_ps[pick.table][entry])
        found.append(("shift", number, Comparison(label(pick), entry, pick.table, fresh, value,
                                                  fresh + pick.predicted_ps)))
    owned = set()
    for name, table, _, shift, own in roles:
        fresh = float(fresh_ps[table][entry])
        for number in own:
            owned.add(number)
            found.append(("value", number, Comparison(f"{name} {label(picks[number])}", entry, table, fresh,
                                                      simulated[number], fresh + shift)))
    for number, (pick, value) in enumerate(zip(picks, simulated)):
        if number not in owned and pick.tail != "lower":
            fresh = float(fresh_ps[pick.table][entry])
            found.append(("value", number, Comparison(label(pick), entry, pick.table, fresh, value,
                                                      fresh + pick.predicted_ps)))
    return found


def misses(comparisons, picks, left_out, floors):
    """([(gate, comparison)] past a gate on a written table, the same on a table left out of its configuration's
    views). A left-out table has no written value to guard, so its misses are listed with their error and stand
    in signoff/pending, and only the written tables' misses fail the step."""
    failing, listed = [], []
    for gate, number, item in comparisons:
        if not item.passed(gate, floors):
            pick = picks[number]
            (listed if (pick.configuration, pick.table) in left_out else failing).append((gate, item))
    return failing, listed


def label(pick):
    return f"{pick.configuration} {pick.case} {pick.method} {pick.tail} draw {pick.draw}"


def fault_spread(settings, picks, simulated, floors, fresh_ps, entry):
    """The fault table's simulated spread between its runs at q and at 1 - q, which must be more than twice the
    value gate's bound for a view from the wrong tail to miss it."""
    fault = settings["fault"]
    other = configuration.load(fault["configuration"])
    chosen = {tail: [value for pick, value in zip(picks, simulated)
                     if (pick.configuration, pick.method, pick.table, pick.tail) ==
                     (other.name, fault["method"], fault["table"], tail)] for tail in ("upper", "lower")}
    if not all(chosen.values()):
        raise FlowError(f"the fault table {fault['table']} has no runs at one of its tails")
    upper, lower = min(chosen["upper"]), max(chosen["lower"])
    fresh = float(fresh_ps[fault["table"]][entry])
    bound = Comparison("fault", entry, fault["table"], fresh, upper, upper).bound("value", floors)
    if upper - lower <= 2 * bound:
        raise FlowError(f"the fault table {fault['table']} of {other.name} {fault['method']} spreads "
                        f"{upper - lower:.3f} ps between its runs at q and 1 - q, not more than twice the value "
                        f"gate's {bound:.3f} ps, so a view from the wrong tail could pass")
    return {"spread_ps": upper - lower, "value_bound_ps": bound}


def summary(record):
    cost = record["ngspice"]
    lines = [f"Quantile-rank runs {record['cell']} {record['corner']} at ({record['entry'][0]}, {record['entry'][1]}): "
             f"{cost['runs']} runs, {cost['cpu_seconds'] / 60:.1f} ngspice CPU-min, {record['draws_per_tail']} "
             "draws nearest each rank"]
    for gate in GATES:
        for table, item in record["worst"][gate].items():
            state = "holds" if item["error_ps"] <= item["bound_ps"] else "MISSED"
            lines.append(f"  {gate} gate {table:16s} worst {item['error_ps']:7.3f} ps against {item['bound_ps']:.3f} "
                         f"ps in {item['run']}: {state}")
    fault = record["fault"]
    lines.append(f"  fault table {fault['table']} of {fault['configuration']} {fault['method']} spreads "
                 f"{fault['spread_ps']:.3f} ps between q and 1 - q against twice {fault['value_bound_ps']:.3f} ps")
    for item in record["spread_runs"]:
        lines.append(f"  spread run at 1 - q, judged by neither gate: {item['table']} {item['simulated_ps']:.3f} ps in "
                     f"{item['run']}, {item['shift_error_ps']:.3f} ps from the surrogate's shift")
    for item in record["listed"]:
        lines.append(f"  listed miss, left out of its views: {item['gate']} gate {item['table']} {item['error_ps']:.3f} ps "
                     f"against {item['bound_ps']:.3f} ps in {item['run']}")
    lines.append(f"  {len(record['misses'])} comparisons of written tables past a gate")
    return "\n".join(lines)


def check_tail(config, corner, cell_name):
    """Lines of the wrong-tail check and whether it passed: the fault view's entry, propagated afresh with the
    current code, against the quantile-rank runs at its own tail from the last quantile-rank step."""
    settings = config["quantile_rank"]
    fault = settings["fault"]
    floors = check_floors(config["montecarlo"]["noise_floor_ps"])
    path = Path(config["build"]) / "quantile-rank" / corner / f"{cell_name}.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; the quantile-rank step comes first")
    record = json.loads(path.read_text())
    entry = tuple(record["entry"])

    setting = training.Setting(config, corner, cell_name)
    models, _ = fitting.load(setting.out / f"{cell_name}.json")
    other = configuration.load(fault["configuration"])
    sets = {key: values for key, values in training.draw_sets(config, corner, cell_name, setting.devices).items()
            if key.startswith(f"{other.name}|")}
    cases, _ = propagate.configuration_record(models, setting.devices, sets,
                                              training.ageing_record(config, corner, cell_name), other)
    shift, _ = views.worse(views.case_tables(cases, fault["method"], fault["view"], fault["table"]), fault["table"],
                           fault["view"])
    name = views.view_name(corner, other.name, fault["method"], fault["view"])
    roles = [role for role in record["roles"] if role["view"] == name and role["table"] == fault["table"]]
    if len(roles) != 1 or not roles[0]["picks"]:
        raise FlowError(f"{path} holds no runs of {name} {fault['table']}")

    lines, passed = [], True
    fresh = float(setting.fresh_ps[fault["table"]][entry])
    for number in roles[0]["picks"]:
        pick = record["picks"][number]
        item = Comparison(name, entry, fault["table"], fresh, pick["simulated_ps"], fresh + float(shift[entry]))
        verdict = "PASS" if item.passed("value", floors) else "FAIL"
        passed = passed and verdict == "PASS"
        lines.append(f"{verdict} wrong-tail check {name} {fault['table']} at ({entry[0]}, {entry[1]}): view "
                     f"{item.predicted:.3f} ps, draw {pick['draw']} at its {pick['tail']} rank {item.simulated:.3f} ps "
                     f"in ngspice, error {item.error('value'):.3f} ps against {item.bound('value', floors):.3f} ps")
    return lines, passed
