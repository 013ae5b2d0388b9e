"""Monte Carlo samples run in ngspice at the unseen entries, against the surrogate's prediction."""

import dataclasses
import io
import json
from pathlib import Path

import numpy as np

from . import FlowError, outputs, spice, surrogate
from .ageing import aged, configuration, fitting, shifts, training
from .gates import GATES, Comparison, check_floors, worst

PS = 1e-12

def samples(ageing_record, ageing, method, count, seed, devices):
    """(case, shift vector in V) of count samples of the method, split evenly over the configuration's cases,
    each case drawn with its own seed from the method's sampler."""
    cases = ageing_record["configurations"][ageing.name]["cases"]
    if count % len(cases):
        raise FlowError(f"{count} Monte Carlo samples do not split evenly over {len(cases)} cases")
    found = []
    for number, (case, figures) in enumerate(cases.items()):
        eta = np.array([figures["devices"][device]["eta_mv"] * 1e-3 for device in devices])
        n_t = np.array([figures["devices"][device]["n_t"] for device in devices])
        drawn = shifts.draws(method, eta, n_t, count // len(cases), seed + number)
        found += [(case, row) for row in drawn]
    return found


def shift_figures(comparisons):
    """{(table, entry): {"rms_ps", "worst_ps", "errors_ps"}} of the predicted shift's error."""
    found = {}
    for item in comparisons:
        found.setdefault((item.table, item.entry), []).append(item.error("shift"))
    return {key: {"rms_ps": float(np.sqrt(np.mean(np.square(errors)))), "worst_ps": float(np.max(errors)),
                  "errors_ps": errors} for key, errors in found.items()}


def propagated(models, devices, draw_sets, entries):
    """{(table, entry): shifts in ps} of the surrogate over every draw of the given sets."""
    found = {}
    for values in draw_sets:
        for table, model in models.items():
            tables = model.predict(values * 1e3, devices)
            for entry in entries:
                found.setdefault((table, entry), []).append(tables[:, entry[0], entry[1]])
    return {key: np.concatenate(parts) for key, parts in found.items()}


def kolmogorov_smirnov(first, second):
    """(statistic, p-value) of the two-sample Kolmogorov-Smirnov test, exact where scipy can give it."""
    from scipy.stats import ks_2samp

    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or second.ndim != 1 or len(first) < 2 or len(second) < 2:
        raise FlowError("the Kolmogorov-Smirnov test needs two samples of at least two values")
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise FlowError("the Kolmogorov-Smirnov test got a value that is not a number")
    test = ks_2samp(first, second)
    return float(test.statistic), float(test.pvalue)


def histogram(path, figures, title):
    """A PNG of the shift errors, one panel per table."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    keys = sorted(figures, key=lambda key: (surrogate.TABLES.index(key[0]), key[1]))
    columns = 4
    rows = -(-len(keys) // columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=(3.2 * columns, 2.6 * rows), squeeze=False)
    for panel, key in zip(panels.flat, keys):
        errors = figures[key]["signed_ps"]
        panel.hist(errors, bins=20, color="tab:blue")
        panel.set_title(f"{key[0]} ({key[1][0]}, {key[1][1]})", fontsize=9)
        panel.set_xlabel("predicted - simulated shift (ps)", fontsize=8)
        panel.tick_params(labelsize=7)
    for panel in list(panels.flat)[len(keys):]:
        panel.axis("off")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    return {path: buffer.getvalue()}


def run(config, corner, cell_name):
    """Monte Carlo runs against the surrogate; writes build/montecarlo/CORNER/CELL.json, .txt and .png and
    returns (path, value gate misses)."""
    settings = config["montecarlo"]
    floors = check_floors(settings["noise_floor_ps"])
    setting = training.Setting(config, corner, cell_name)
    devices, fresh_ps = setting.devices, setting.fresh_ps
    models, fitted = fitting.load(setting.out / f"{cell_name}.json")
    ageing = configuration.load(settings["configuration"])
    ageing_record = training.ageing_record(config, corner, cell_name)
    if ageing.name not in ageing_record["configurations"]:
        raise FlowError(f"the ageing record has no configuration {ageing.name}")
    entries = [surrogate.check_entry("Monte Carlo entry", entry) for entry in settings["entries"]]
    for entry in entries:
        if entry not in surrogate.UNSEEN_ENTRIES:
            raise FlowError(f"Monte Carlo entry {entry} is not one of the unseen entries")
    drawn = samples(ageing_record, ageing, settings["method"], settings["samples"], settings["seed"], devices)
    points = aged.entries(setting.header, entries)

    jobs, predictions = [], []
    for case, vector in drawn:
        tables = {table: model.predict(vector[None, :] * 1e3, devices)[0] for table, model in models.items()}
        predicted = {entry: {table: float(values[entry]) for table, values in tables.items()} for entry in entries}
        starts = {entry: {table: (fresh_ps[table][entry] + predicted[entry][table]) * PS
                          for table in aged.CONSTRAINT_TABLES} for entry in entries}
        jobs.append((aged.measure, (setting.bench_with(vector), setting.description, points, starts)))
        predictions.append(predicted)
    runs = Path(config["build"]) / "runs" / f"montecarlo-{corner}-{cell_name}"
    found = spice.run_all(jobs, runs, config["simulation"]["workers"], f"{cell_name} at {corner}: Monte Carlo")
    errors = [f"sample {number}: {error}" for number, (_, error, _) in enumerate(found) if error]
    if errors:
        raise FlowError(f"Monte Carlo: {len(errors)} of {len(jobs)} runs failed; " + "; ".join(errors[:5]))
    spent = [seconds for _, _, seconds in found]
    transients = sum(value["constraint_transients"] for value, _, _ in found)

    comparisons = []
    for number, ((case, _), predicted, (value, _, _)) in enumerate(zip(drawn, predictions, found)):
        for entry in entries:
            for table in aged.TABLES:
                base = float(fresh_ps[table][entry])
                comparisons.append(Comparison(f"{number:03d} {case}", entry, table, base,
                                              value["values"][entry][table] / PS, base + predicted[entry][table]))
    missed = [item for item in comparisons if not item.passed("value", floors)]

    # shift errors against the propagated shifts of the same method and configuration
    sets = training.draw_sets(config, corner, cell_name, devices)
    chosen = [values for key, values in sets.items()
              if key.startswith(f"{ageing.name}|") and key.endswith(f"|{settings['method']}")]
    spread = propagated(models, devices, chosen, entries)
    figures = {}
    for key, item in shift_figures(comparisons).items():
        simulated = [one.simulated - one.fresh for one in comparisons if (one.table, one.entry) == key]
        signed = [(one.predicted - one.simulated) for one in comparisons if (one.table, one.entry) == key]
        statistic, p_value = kolmogorov_smirnov(simulated, spread[key])
        figures[key] = {"rms_ps": item["rms_ps"], "worst_ps": item["worst_ps"], "signed_ps": signed,
                        "ks_p": p_value, "ks_statistic": statistic}
    record = {
        "generated_by": f"python -m ilex montecarlo --config {config['path']}",
        "cell": cell_name, "corner": corner, "configuration": ageing.name, "method": settings["method"],
        "samples": settings["samples"], "seed": settings["seed"], "entries": [list(entry) for entry in entries],
        "noise_floor_ps": floors, "ks_level": settings["ks_level"], "propagated_draws": int(sum(len(values)
                                                                                              for values in chosen)),
        "ngspice": {"runs": len(jobs), "cpu_seconds": round(sum(spent), 1),
                    "constraint_transients": transients},
        "worst": {gate: {table: dataclasses.asdict(item) | {"error_ps": item.error(gate),
                                                             "bound_ps": item.bound(gate, floors)}
                         for table, item in worst(comparisons, gate, floors).items()} for gate in GATES},
        "shift": {f"{table} {entry[0]},{entry[1]}": {key: value for key, value in item.items() if key != "signed_ps"}
                  for (table, entry), item in figures.items()},
        "value_misses": [dataclasses.asdict(item) for item in missed],
        "runs": [{"run": item.run, "entry": list(item.entry), "table": item.table, "fresh_ps": item.fresh,
                  "simulated_ps": item.simulated, "predicted_ps": item.predicted} for item in comparisons],
    }
    path = Path(config["build"]) / "montecarlo" / corner / f"{cell_name}.json"
    text = f"# Generated by python -m ilex montecarlo --config {config['path']} from {path.name}.\n{summary(record)}\n"
    files = {path: json.dumps(record, indent=1) + "\n", path.with_suffix(".txt"): text}
    files.update(histogram(path.with_suffix(".png"), figures, f"{cell_name} {corner}: predicted less simulated "
                           f"shift of {settings['samples']} {settings['method']} samples of {ageing.name}"))
    outputs.publish(files)
    return path, missed


def summary(record):
    """Lines of a confirmation record: the value gate's worst per table, and the shift error per table and
    entry with its Kolmogorov-Smirnov p-value."""
    cost = record["ngspice"]
    entries = len(record["entries"])
    lines = [f"Monte Carlo {record['cell']} {record['corner']}: {record['samples']} {record['method']} samples of "
             f"{record['configuration']} at {', '.join(f'({row}, {column})' for row, column in record['entries'])}, "
             f"{cost['runs']} runs, {cost['cpu_seconds'] / 60:.1f} ngspice CPU-min, "
             f"{cost['constraint_transients'] / (entries * cost['runs']):.2f} setup and hold transients an entry"]
    for table, item in record["worst"]["value"].items():
        state = "holds" if item["error_ps"] <= item["bound_ps"] else "MISSED"
        lines.append(f"  value gate {table:16s} worst {item['error_ps']:7.3f} ps against {item['bound_ps']:.3f} ps "
                     f"at ({item['entry'][0]}, {item['entry'][1]}) in run {item['run']}: {state}")
    lines.append(f"  {len(record['value_misses'])} values past the value gate")
    lines.append(f"  shift error per table and entry (RMS, worst) and the Kolmogorov-Smirnov p-value of the "
                 f"samples' shifts against {record['propagated_draws']} propagated draws (level "
                 f"{record['ks_level']}):")
    for key, item in record["shift"].items():
        verdict = "below the level" if item["ks_p"] < record["ks_level"] else "not below the level"
        lines.append(f"  shift {key:20s} RMS {item['rms_ps']:6.3f} ps  worst {item['worst_ps']:6.3f} ps  "
                     f"p {item['ks_p']:.3f} ({verdict})")
    return "\n".join(lines)
