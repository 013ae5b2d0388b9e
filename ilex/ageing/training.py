"""Step 6 for one cell and corner: screening, training runs and the fitted surrogate of every table.

Screening runs the cell at zero shift and with each device alone at its largest draw, at the two screening
entries. Devices whose change of a table is below the stated share of that table's largest change are held at
their mean. Training draws the active devices through the pooled draws' marginals and runs each draw at one
training entry. Every table gets a linear model in the active shifts and the entry's indices (surrogate.py).
"""

import json
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, spice, surrogate, wrap
from ..characterise import fresh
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


def at_entry(tables, index, which=aged.TABLES):
    return {table: float(tables[table][index]) for table in which}


def predicted_starts(fresh_ps, changes, unit_shifts, shift_vector, indices):
    """{index: {constraint table: value in s}}: the fresh value plus the screening's linear guess of the shift
    (each device's change at the centre, scaled by its shift over its screening shift). It only places the
    first captures of a search."""
    guess = {}
    for table in aged.CONSTRAINT_TABLES:
        guess[table] = sum(changes[table][device] * shift / unit_shifts[device]
                           for device, shift in shift_vector.items())
    return {index: {table: (float(fresh_ps[table][index]) + guess[table]) * PS for table in aged.CONSTRAINT_TABLES}
            for index in indices}


def record_of(kind, index, shift_vector, values, fresh_ps):
    return {"kind": kind, "entry": list(index),
            "shifts_mv": {device: shift * 1e3 for device, shift in shift_vector.items()},
            "aged_ps": {table: value / PS for table, value in values.items()},
            "fresh_ps": at_entry(fresh_ps, index)}


def run_set(name, jobs, folder, workers):
    """Results of a set of aged runs; any failed run fails the step, naming it."""
    results = spice.run_all(jobs, folder, workers)
    errors = [error for _, error, _ in results if error]
    if errors:
        raise FlowError(f"{name}: {len(errors)} of {len(jobs)} runs failed: {errors[0]}")
    spent = [seconds for _, _, seconds in results]
    counts = {"runs": len(jobs), "cpu_seconds": round(sum(spent), 1),
              "seconds_each": round(sum(spent) / len(spent), 2),
              "constraint_transients": sum(value["constraint_transients"] for value, _, _ in results),
              "captures": sum(value["captures"] for value, _, _ in results)}
    return [value for value, _, _ in results], counts


def characterise(config, corner, cell_name):
    """Screening, training and fit; writes build/surrogate/CORNER/CELL.json and CELL-runs.json."""
    description = cells.find(cell_name)
    netlist, paths = fresh.netlists(config, cell_name)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
    settings = config["surrogate"]
    devices = [device.name for device in netlist.devices]
    fresh_ps = fresh_tables(config, corner, cell_name)
    pooled = pooled_draws(config, corner, cell_name, devices)
    workers = config["simulation"]["workers"]
    runs = Path(config["build"]) / "runs" / f"surrogate-{corner}-{cell_name}"

    def bench_with(shift_vector):
        words = wrap.instance_parameters(netlist, shift_vector)
        return fresh.make_bench(config, corner, description, netlist, paths["wrapped"], header, words)

    # screening: zero shift, then each device alone at its largest draw
    largest = pooled.max(axis=0)
    if not (largest > 0).all():
        raise FlowError(f"{cell_name}: device {devices[int(np.argmin(largest))]} has no positive draw to screen with")
    unit_shifts = dict(zip(devices, largest))
    vectors = [dict.fromkeys(devices, 0.0)]
    for device in devices:
        vectors.append({**dict.fromkeys(devices, 0.0), device: unit_shifts[device]})
    points = aged.entries(header, surrogate.SCREENING_ENTRIES)
    starts = {index: {table: float(fresh_ps[table][index]) * PS for table in aged.CONSTRAINT_TABLES}
              for index in surrogate.SCREENING_ENTRIES}
    found, screening_cost = run_set(f"{cell_name} at {corner}: screening",
                                    [(aged.measure, (bench_with(vector), description, points, starts))
                                     for vector in vectors], runs / "screening", workers)
    records = []
    for vector, value in zip(vectors, found):
        for index in surrogate.SCREENING_ENTRIES:
            records.append(record_of("screening", index, vector, value["values"][index], fresh_ps))
    zero = found[0]["values"]
    changes, centre_changes = {}, {}
    for table in aged.TABLES:
        changes[table], centre_changes[table] = {}, {}
        for device, value in zip(devices, found[1:]):
            moved = [(value["values"][index][table] - zero[index][table]) / PS for index in surrogate.SCREENING_ENTRIES]
            changes[table][device] = max(moved, key=abs)
            centre_changes[table][device] = moved[0]
    active = surrogate.active_devices(changes, settings["share"])

    # training: one draw at one entry a run
    varied = np.array([any(device in chosen for chosen in active.values()) for device in devices])
    count = surrogate.training_count(active)
    draws = surrogate.training_draws(pooled, varied, count, settings["tail_share"], settings["seed"])
    where = surrogate.entry_spread(count, surrogate.TRAINING_ENTRIES)
    jobs = []
    for row, index in zip(draws, where):
        vector = dict(zip(devices, (float(value) for value in row)))
        guess = predicted_starts(fresh_ps, centre_changes, unit_shifts, vector, [index])
        jobs.append((aged.measure, (bench_with(vector), description, aged.entries(header, [index]), guess)))
    found, training_cost = run_set(f"{cell_name} at {corner}: training", jobs, runs / "training", workers)
    for row, index, value in zip(draws, where, found):
        vector = dict(zip(devices, (float(item) for item in row)))
        records.append(record_of("training", index, vector, value["values"][index], fresh_ps))

    # fit, and each table's largest residual on its own runs
    models = surrogate.fit_tables(records, active)
    residuals = {}
    for table, model in models.items():
        shifts, x, y, target = surrogate.design(records, table, model.devices)
        residuals[table] = float(np.max(np.abs(model.predict(shifts, x, y) - target)))

    out = Path(config["build"]) / "surrogate" / corner
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell_name}-runs.json").write_text(json.dumps(records, indent=0) + "\n")
    record = {
        "cell": cell_name, "corner": corner, "devices": devices,
        "screening_shift_mv": {device: shift * 1e3 for device, shift in unit_shifts.items()},
        "screening_change_ps": changes, "share": settings["share"],
        "active": active, "held_at_mean_mv": {device: float(pooled[:, number].mean()) * 1e3
                                              for number, device in enumerate(devices) if not varied[number]},
        "training_runs": count, "tail_share": settings["tail_share"], "seed": settings["seed"],
        "models": {table: model.record() for table, model in models.items()},
        "largest_training_residual_ps": residuals,
        "ngspice": {"screening": screening_cost, "training": training_cost},
    }
    path = out / f"{cell_name}.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
