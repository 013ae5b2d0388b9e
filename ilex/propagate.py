"""Propagation: the surrogate over every draw of each method and held value, and each entry's shift at the stated
quantile and at its complement."""

import io
import json
import resource
from pathlib import Path

import numpy as np

from . import FlowError, outputs, surrogate
from .ageing import configuration, fitting, training
from .inputs import finite_array, whole

# Draws per batch. A batch's features and joined tables take about 1 kB a draw, and one set's tables at every
# entry 3.1 MB per thousand draws, so 10^5 draws of one set stay near 350 MB.
BATCH = 20000
MEMORY_LIMIT_MB = 2048


def set_key(configuration_name, case, method):
    return f"{configuration_name}|{case}|{method}"


def shifts(models, devices, draws_v, batch=BATCH):
    """{table: (draws, 7, 7) shifts in ps} of the surrogate over draws (draws, devices) in V."""
    values = finite_array("draws", draws_v)
    if values.ndim != 2 or values.shape[1] != len(devices) or not len(values):
        raise FlowError(f"draws have shape {values.shape}, not (draws, {len(devices)})")
    batch = whole("batch", batch, 1)
    found = {table: np.empty((len(values), surrogate.GRID, surrogate.GRID)) for table in models}
    for start in range(0, len(values), batch):
        block = values[start:start + batch] * 1e3
        for table, model in models.items():
            found[table][start:start + len(block)] = model.predict(block, devices)
    return found


def tails(values, quantile):
    """(upper, lower) of each entry: the shift at the quantile and at its complement over the draws' axis 0."""
    values = np.asarray(values, dtype=float)
    if values.ndim < 2 or len(values) < 2:
        raise FlowError(f"shifts of shape {values.shape} hold fewer than two draws")
    if not 0.5 < quantile < 1:
        raise FlowError(f"quantile {quantile!r} is outside (0.5, 1)")
    upper = np.quantile(values, quantile, axis=0)
    lower = np.quantile(values, 1 - quantile, axis=0)
    return upper, lower


def peak_memory_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def configuration_record(models, devices, sets, ageing, found):
    """({case: {method: tails or the mean vector's shift}}, {set key: (draws, tables, unseen entries)}) of one
    ageing configuration; ageing is the ageing step's record and found the loaded configuration."""
    cases = ageing["configurations"].get(found.name)
    if cases is None:
        raise FlowError(f"the ageing record has no configuration {found.name}; the ageing step comes first")
    rows, columns = zip(*surrogate.UNSEEN_ENTRIES)
    record, unseen = {}, {}
    for case, figures in cases["cases"].items():
        methods = {}

        # the mean method's one vector of this held value
        vector = np.array([[figures["devices"][device]["shift_mv"] * 1e-3 for device in devices]])
        tables = shifts(models, devices, vector)
        methods["mean"] = {"shift_ps": {table: values[0].tolist() for table, values in tables.items()}}

        for method in ("normal", "cpe"):
            key = set_key(found.name, case, method)
            if key not in sets:
                raise FlowError(f"no draws of {key}; the ageing step comes first")
            tables = shifts(models, devices, sets[key])
            methods[method] = {"draws": len(sets[key]), "upper_ps": {}, "lower_ps": {}}
            for table, values in tables.items():
                upper, lower = tails(values, found.quantile)
                methods[method]["upper_ps"][table] = upper.tolist()
                methods[method]["lower_ps"][table] = lower.tolist()
            unseen[key] = np.stack([tables[table][:, rows, columns] for table in surrogate.TABLES], axis=1)
            del tables
        record[case] = methods
    return record, unseen


def run(config, corner, cell_name, ageing_paths):
    """Propagate every set of draws; writes build/propagate/CORNER/CELL.json with each entry's tails and the mean
    vectors' shifts, and CELL-unseen.npz with every draw's shift at the unseen entries."""
    setting = training.Setting(config, corner, cell_name)
    models, fitted = fitting.load(setting.out / f"{cell_name}.json")
    sets = training.draw_sets(config, corner, cell_name, setting.devices)
    ageing = training.ageing_record(config, corner, cell_name)
    record = {"generated_by": f"python -m ilex propagate --config {config['path']}", "cell": cell_name,
              "corner": corner, "record_commit": fitted["record_commit"], "batch": BATCH,
              "unseen_entries": [list(entry) for entry in surrogate.UNSEEN_ENTRIES], "tables": list(surrogate.TABLES),
              "configurations": {}}
    unseen = {}
    for path in ageing_paths:
        found = configuration.load(path)
        cases, arrays = configuration_record(models, setting.devices, sets, ageing, found)
        record["configurations"][found.name] = {"quantile": found.quantile, "cases": cases}
        unseen.update(arrays)

    record["peak_memory_mb"] = round(peak_memory_mb(), 1)
    if record["peak_memory_mb"] > MEMORY_LIMIT_MB:
        raise FlowError(f"propagation took {record['peak_memory_mb']:.0f} MB against {MEMORY_LIMIT_MB} MB")
    out = Path(config["build"]) / "propagate" / corner
    outputs.publish({out / f"{cell_name}.json": json.dumps(record, indent=1) + "\n",
                     out / f"{cell_name}-unseen.npz": _npz(unseen)})
    return out / f"{cell_name}.json"


def _npz(arrays):
    buffer = io.BytesIO()
    np.savez_compressed(buffer, **arrays)
    return buffer.getvalue()


def load(config, corner, cell_name):
    """(record, {set key: (draws, tables, unseen entries) shifts in ps}) of the propagation step."""
    out = Path(config["build"]) / "propagate" / corner
    path = out / f"{cell_name}.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; the propagate step comes first")
    record = json.loads(path.read_text())
    with np.load(out / f"{cell_name}-unseen.npz") as stored:
        unseen = {key: stored[key] for key in stored.files}
    return record, unseen
