"""Screening, training runs and the fitted surrogate of every table, for one cell and corner.

Screening runs the cell at zero shift and with each device alone at its largest draw, at the two screening
entries. Devices whose change of a table is below the stated share of that table's largest change are held at
their mean. Training draws the active devices through the pooled draws' marginals and runs each draw at one
training entry. Every table gets a linear model in the active shifts and the entry's indices (surrogate.py).
"""

import json
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice, surrogate, wrap
from ..characterise import bench as benches
from . import aged

PS = 1e-12


def fresh_tables(config, corner, cell_name):
    """{table: 7 by 7 array in ps} of the fresh run, which every shift is taken against."""
    path = Path(config["build"]) / "fresh" / corner / f"{cell_name}.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; the fresh step comes first")
    tables = json.loads(path.read_text()).get("tables_ps")
    if not isinstance(tables, dict) or set(tables) != set(aged.TABLES):
        raise FlowError(f"{path}: tables_ps must hold exactly {', '.join(aged.TABLES)}")
    found = {table: np.asarray(values, dtype=float) for table, values in tables.items()}
    for table, values in found.items():
        if values.shape != (surrogate.GRID, surrogate.GRID) or not np.isfinite(values).all():
            raise FlowError(f"{path}: {table} is not a finite {surrogate.GRID} by {surrogate.GRID} table")
    return found


def pooled_draws(config, corner, cell_name, devices):
    """Every draw of every method, configuration and case as one (draws, devices) array in V, with the mean
    method's shifts as rows of their own."""
    folder = Path(config["build"]) / "ageing" / corner
    record_path, draws_path = folder / f"{cell_name}.json", folder / f"{cell_name}-draws.npz"
    for path in (record_path, draws_path):
        if not path.is_file():
            raise FlowError(f"{path} not found; the ageing step comes first")
    record = json.loads(record_path.read_text())
    rows = []
    for name, found in record["configurations"].items():
        for case, figures in found["cases"].items():
            devices_found = figures["devices"]
            rows.append([devices_found[device]["shift_mv"] * 1e-3 for device in devices])
    with np.load(draws_path) as stored:
        sets = [stored[key] for key in sorted(stored.files)]
    for values in sets:
        if values.ndim != 2 or values.shape[1] != len(devices):
            raise FlowError(f"{draws_path}: a draw set has shape {values.shape}, not (draws, {len(devices)})")
    return np.vstack([np.asarray(rows)] + sets)


def axes(header):
    """{class of table: its two lists of index values} in the header's units."""
    _, delay_axes = benches.delay_template(header)
    _, constraint_axes = benches.template(header, benches.CONSTRAINT_VARIABLES)
    return {"delay": [list(map(float, values)) for values in delay_axes],
            "constraint": [list(map(float, values)) for values in constraint_axes]}


def at_entry(tables, index, which=aged.TABLES):
    return {table: float(tables[table][index]) for table in which}


def predicted_starts(fresh_ps, screened, unit_shifts, shift_vector, indices, constraint_axes):
    """{index: {constraint table: value in s}}: the fresh value plus the screening's linear guess of the shift.

    Each device's change at the two screening entries is scaled by its shift over its screening shift and
    taken along the line between the two entries in the mean of the two scaled slews. It only places the
    first captures of a search."""
    first, second = constraint_axes
    def along(index):
        return 0.5 * (surrogate.on_axis(index[0], first) + surrogate.on_axis(index[1], second))
    centre, corner = (along(index) for index in surrogate.SCREENING_ENTRIES)
    found = {}
    for index in indices:
        share = (along(index) - centre) / (corner - centre)
        found[index] = {}
        for table in aged.CONSTRAINT_TABLES:
            low, high = (screened[entry][table] for entry in surrogate.SCREENING_ENTRIES)
            guess = sum((low[device] + share * (high[device] - low[device])) * shift / unit_shifts[device]
                        for device, shift in shift_vector.items())
            found[index][table] = (float(fresh_ps[table][index]) + guess) * PS
    return found


def record_of(kind, index, shift_vector, values, fresh_ps):
    return {"kind": kind, "entry": list(index),
            "shifts_mv": {device: shift * 1e3 for device, shift in shift_vector.items()},
            "aged_ps": {table: value / PS for table, value in values.items()},
            "fresh_ps": at_entry(fresh_ps, index)}


def run_set(name, jobs, folder, workers):
    """Results of a set of aged runs; any failed run fails the step, naming it."""
    results = spice.run_all(jobs, folder, workers, name)
    errors = [f"run {number}: {error}" for number, (_, error, _) in enumerate(results) if error]
    if errors:
        raise FlowError(f"{name}: {len(errors)} of {len(jobs)} runs failed; " + "; ".join(errors))
    spent = [seconds for _, _, seconds in results]
    counts = {"runs": len(jobs), "cpu_seconds": round(sum(spent), 1),
              "seconds_each": round(sum(spent) / len(spent), 2),
              "constraint_transients": sum(value["constraint_transients"] for value, _, _ in results),
              "captures": sum(value["captures"] for value, _, _ in results),
              "per_run": [[round(seconds, 1), value["constraint_transients"]] for value, _, seconds in results]}
    return [value for value, _, _ in results], counts


class Setting:
    """What screening and training share for one cell and corner."""

    def __init__(self, config, corner, cell_name):
        self.config, self.corner, self.cell_name = config, corner, cell_name
        self.description = cells.find(cell_name)
        self.netlist, self.paths = benches.netlists(config, cell_name)
        self.header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
        self.devices = [device.name for device in self.netlist.devices]
        self.fresh_ps = fresh_tables(config, corner, cell_name)
        self.pooled = pooled_draws(config, corner, cell_name, self.devices)
        self.workers = config["simulation"]["workers"]
        self.runs = Path(config["build"]) / "runs" / f"surrogate-{corner}-{cell_name}"
        self.out = Path(config["build"]) / "surrogate" / corner
        self.grids = axes(self.header)

    def bench_with(self, shift_vector):
        words = wrap.instance_parameters(self.netlist, shift_vector)
        return benches.make_bench(self.config, self.corner, self.description, self.netlist, self.paths["wrapped"],
                                  self.header, words)

    def vector(self, row):
        return dict(zip(self.devices, (float(value) for value in row)))


def screen(config, corner, cell_name):
    """Screening runs and the active devices of every table; writes build/surrogate/CORNER/CELL-screening.json."""
    setting = Setting(config, corner, cell_name)
    devices, fresh_ps = setting.devices, setting.fresh_ps

    # zero shift, then each device alone at its largest draw
    largest = setting.pooled.max(axis=0)
    if not (largest > 0).all():
        raise FlowError(f"{cell_name}: device {devices[int(np.argmin(largest))]} has no positive draw to screen with")
    unit_shifts = dict(zip(devices, (float(value) for value in largest)))
    vectors = [dict.fromkeys(devices, 0.0)]
    for device in devices:
        vectors.append({**dict.fromkeys(devices, 0.0), device: unit_shifts[device]})
    points = aged.entries(setting.header, surrogate.SCREENING_ENTRIES)
    starts = {index: {table: float(fresh_ps[table][index]) * PS for table in aged.CONSTRAINT_TABLES}
              for index in surrogate.SCREENING_ENTRIES}
    found, cost = run_set(f"{cell_name} at {corner}: screening",
                          [(aged.measure, (setting.bench_with(vector), setting.description, points, starts))
                           for vector in vectors], setting.runs / "screening", setting.workers)
    records = []
    for vector, value in zip(vectors, found):
        for index in surrogate.SCREENING_ENTRIES:
            records.append(record_of("screening", index, vector, value["values"][index], fresh_ps))

    zero = found[0]["values"]
    screened = {index: {table: {device: (value["values"][index][table] - zero[index][table]) / PS
                                for device, value in zip(devices, found[1:])} for table in aged.TABLES}
                for index in surrogate.SCREENING_ENTRIES}
    changes = {table: {device: max((screened[index][table][device] for index in surrogate.SCREENING_ENTRIES),
                                   key=abs) for device in devices} for table in aged.TABLES}
    active = surrogate.active_devices(changes, config["surrogate"]["share"])
    record = {"cell": cell_name, "corner": corner, "devices": devices, "screening_shift_mv":
              {device: shift * 1e3 for device, shift in unit_shifts.items()},
              "change_ps": {f"{index[0]},{index[1]}": found for index, found in screened.items()},
              "share": config["surrogate"]["share"], "active": active, "ngspice": cost, "records": records}
    path = setting.out / f"{cell_name}-screening.json"
    outputs.publish({path: json.dumps(record, indent=1) + "\n"})
    return path


def active_lines(path):
    """The active devices of every table in a screening record, one line a table."""
    record = json.loads(Path(path).read_text())
    return [f"  {table}: {' '.join(devices)} ({len(devices)} of {len(record['devices'])})"
            for table, devices in record["active"].items()]


def read_screening(setting):
    path = setting.out / f"{setting.cell_name}-screening.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; screening comes first")
    record = json.loads(path.read_text())
    if record.get("devices") != setting.devices:
        raise FlowError(f"{path} was screened on other devices")
    screened = {tuple(int(part) for part in key.split(",")): found for key, found in record["change_ps"].items()}
    if set(screened) != set(surrogate.SCREENING_ENTRIES):
        raise FlowError(f"{path}: changes must be given at exactly the screening entries")
    return record, screened


def train(config, corner, cell_name):
    """Training runs and the fit; writes build/surrogate/CORNER/CELL.json and CELL-runs.json."""
    setting = Setting(config, corner, cell_name)
    settings = config["surrogate"]
    devices, fresh_ps = setting.devices, setting.fresh_ps
    screening, screened = read_screening(setting)
    active = screening["active"]
    unit_shifts = {device: value * 1e-3 for device, value in screening["screening_shift_mv"].items()}

    # one draw at one entry a run
    varied = np.array([any(device in chosen for chosen in active.values()) for device in devices])
    count = surrogate.training_count(active)
    draws = surrogate.training_draws(setting.pooled, varied, count, settings["tail_share"], settings["seed"])
    where = surrogate.entry_spread(count, surrogate.TRAINING_ENTRIES)
    jobs = []
    for row, index in zip(draws, where):
        guess = predicted_starts(fresh_ps, screened, unit_shifts, setting.vector(row), [index],
                                 setting.grids["constraint"])
        jobs.append((aged.measure, (setting.bench_with(setting.vector(row)), setting.description,
                                    aged.entries(setting.header, [index]), guess)))
    found, cost = run_set(f"{cell_name} at {corner}: training", jobs, setting.runs / "training", setting.workers)
    records = list(screening["records"])
    for row, index, value in zip(draws, where, found):
        records.append(record_of("training", index, setting.vector(row), value["values"][index], fresh_ps))
    runs_record = {"training_runs": count, "tail_share": settings["tail_share"], "seed": settings["seed"],
                   "held_at_mean_mv": {device: float(setting.pooled[:, number].mean()) * 1e3
                                       for number, device in enumerate(devices) if not varied[number]},
                   "ngspice": {"screening": screening["ngspice"], "training": cost}, "records": records}
    outputs.publish({setting.out / f"{cell_name}-runs.json": json.dumps(runs_record, indent=0) + "\n"})
    return fit(config, corner, cell_name)


RUNS_KEYS = ("training_runs", "tail_share", "seed", "held_at_mean_mv", "ngspice", "records")


def read_runs(path, devices):
    """The stored screening and training runs, every record checked."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} not found; training comes first")
    try:
        runs_record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(runs_record, dict) or any(key not in runs_record for key in RUNS_KEYS):
        raise FlowError(f"{path}: a record of training runs needs {', '.join(RUNS_KEYS)}")
    records = runs_record["records"]
    if not isinstance(records, list) or not records:
        raise FlowError(f"{path} holds no run records")
    for number, record in enumerate(records):
        try:
            surrogate.check_record(record, devices)
        except FlowError as error:
            raise FlowError(f"{path} record {number}: {error}") from None
    return runs_record


def fit(config, corner, cell_name):
    """The surrogate of every table from the screening and training records; writes build/surrogate/CORNER/CELL.json."""
    setting = Setting(config, corner, cell_name)
    screening, _ = read_screening(setting)
    runs_record = read_runs(setting.out / f"{cell_name}-runs.json", setting.devices)
    records = runs_record["records"]

    active = screening["active"]
    models = surrogate.fit_tables(records, active, setting.grids)
    residuals = {}
    for table, model in models.items():
        shifts, x, y, target = surrogate.design(records, table, model.devices, setting.grids)
        residuals[table] = float(np.max(np.abs(model.predict(shifts, x, y) - target)))
    record = {
        "generated_by": f"python -m ilex fit --config {config['path']}",
        "cell": cell_name, "corner": corner, "devices": setting.devices, "axes": setting.grids,
        "active": active, "held_at_mean_mv": runs_record["held_at_mean_mv"],
        "training_runs": runs_record["training_runs"], "tail_share": runs_record["tail_share"],
        "seed": runs_record["seed"],
        "models": {table: model.record() for table, model in models.items()},
        "largest_residual_ps": residuals,
        "ngspice": runs_record["ngspice"],
    }
    path = setting.out / f"{cell_name}.json"
    outputs.publish({path: json.dumps(record, indent=1) + "\n"})
    return path


def characterise(config, corner, cell_name):
    screen(config, corner, cell_name)
    return train(config, corner, cell_name)
