"""The surrogate fitted from the committed training record, after checking that the record fits the current
draws and kit."""

import json
from pathlib import Path

import numpy as np

from .. import FlowError, outputs, surrogate
from . import record as records, rules, training

FITTED = ("zero", "one", "level", "pair", "sampled")


def fit_models(meta, vectors_mv, arrays, settings, grids):
    """{table: TableModel} from the record's designed and sampled runs, and {table: in-sample RMS in ps}."""
    devices = meta["devices"]
    scale = np.array([max(abs(value) for value in meta["levels_mv"][device]) for device in devices])
    runs = records.Runs(vectors_mv, arrays)
    models, residuals = {}, {}
    for kind in ("delay", "constraint"):
        modelled, weights = surrogate.rule_matrix(meta["rules"][kind], grids[kind])
        pairs = training.screened_pairs(runs, kind, settings, devices)
        chosen = {pair for found in pairs.values() for pair in found}
        by_table = {table: [] for table in surrogate.CLASS_TABLES[kind]}
        squares = {table: [] for table in surrogate.CLASS_TABLES[kind]}
        for index in modelled:
            changes = runs.one_device_changes(kind, index, devices)
            curved = training.choose(changes, settings, kind)
            names = list(changes[surrogate.CLASS_TABLES[kind][0]])
            columns = [devices.index(name) for name in names]
            shifts, targets, _ = runs.select(kind, index, FITTED)
            # the screen runs of the chosen pairs, which stand for their pair runs at the screening entries
            screen_shifts, screen_targets, _ = runs.select(kind, index, ["screen"])
            kept = [number for number, vector in enumerate(screen_shifts)
                    if tuple(devices[int(device)] for device in np.flatnonzero(vector)) in chosen]
            shifts = np.vstack([shifts, screen_shifts[kept]]) if kept else shifts
            targets = np.vstack([targets, screen_targets[kept]]) if kept else targets
            # A device whose designed run at a level failed has fewer points there: a square needs two levels
            # besides zero and a cube three.
            counts = runs.levels(kind, index, devices)
            for number, table in enumerate(surrogate.CLASS_TABLES[kind]):
                squared = [device for device in curved[table] if counts.get(device, 0) >= 2]
                cubed = [device for device in squared if counts[device] >= 3]
                products = [pair for pair in pairs[table] if pair[0] in names and pair[1] in names]
                model = surrogate.EntryModel(table, index, names, scale[columns], squared, products, cubed)
                model.fit(shifts[:, columns], targets[:, number])
                by_table[table].append(model)
                squares[table] += list((model.predict(shifts[:, columns]) - targets[:, number]) ** 2)
        for table in surrogate.CLASS_TABLES[kind]:
            models[table] = surrogate.TableModel(table, by_table[table], weights, modelled)
            residuals[table] = float(np.sqrt(np.mean(squares[table])))
    return models, residuals


def fit(config, corner, cell_name, ageing_paths):
    """Check the record against the current inputs and draws, fit, and write build/surrogate/CORNER/CELL.json."""
    setting = training.Setting(config, corner, cell_name)
    settings = config["surrogate"]
    meta, vectors_mv, arrays = records.read(setting.record_path)
    digest, _ = records.digest_inputs(config, corner, ageing_paths)
    sets = training.draw_sets(config, corner, cell_name, setting.devices)
    records.check_current(meta, digest, np.vstack(list(sets.values())) * 1e3, setting.devices)
    for kind in ("delay", "constraint"):
        if meta["rules"][kind] != settings[f"{kind}_rule"]:
            raise FlowError(f"the training record was made for the {kind} rule {meta['rules'][kind]}, but the "
                            f"configuration states {settings[f'{kind}_rule']}")

    models, residuals = fit_models(meta, vectors_mv, arrays, meta["settings"], setting.grids)
    options = {kind: dict(settings[f"{kind}_options"]) for kind in ("delay", "constraint")}
    checked = rules.rule_check(vectors_mv, arrays, setting.grids, options)
    bound = settings["delay_rule_bound_ps"]
    chosen = next(name for name, rule in options["delay"].items() if rule == settings["delay_rule"])
    worst = max(figures["worst_ps"] for figures in checked["delay"][chosen]["tables"].values())
    if worst > bound:
        raise FlowError(f"the delay tables' {chosen} rule misses its bound on the check draws: {worst:.3f} ps "
                        f"against {bound} ps")
    fitted = {
        "generated_by": f"python -m ilex fit --config {config['path']}",
        "cell": cell_name, "corner": corner, "devices": setting.devices, "axes": setting.grids,
        "record": str(setting.record_path), "record_commit": meta["commit"], "digest": meta["digest"],
        "rules": meta["rules"], "in_sample_rms_ps": residuals, "rule_check": checked,
        "delay_rule_worst_ps": worst, "delay_rule_bound_ps": bound,
        "models": {table: [model.record() for model in table_model.models] for table, table_model in models.items()},
    }
    path = setting.out / f"{cell_name}.json"
    outputs.publish({path: json.dumps(fitted, indent=1) + "\n"})
    return path


def load(path):
    """({table: TableModel}, fitted record) of a fitted surrogate."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} not found; the fit step comes first")
    try:
        fitted = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(fitted, dict) or set(fitted.get("models", {})) != set(surrogate.TABLES):
        raise FlowError(f"{path}: models must cover exactly {', '.join(surrogate.TABLES)}")
    models = {}
    for table, found in fitted["models"].items():
        kind = surrogate.table_class(table)
        modelled, weights = surrogate.rule_matrix(fitted["rules"][kind], fitted["axes"][kind])
        models[table] = surrogate.TableModel(table, [surrogate.EntryModel.from_record(item) for item in found],
                                             weights, modelled)
    return models, fitted
