"""Monte Carlo samples run in ngspice at the unseen entries, against the surrogate's prediction."""

import dataclasses
import json
from pathlib import Path

import numpy as np

from . import FlowError, cells, config as flowconfig, kit, outputs, surrogate, wrap
from .ageing import aged, configuration, shifts, training
from .characterise import bench as benches
from .inputs import is_number

PS = 1e-12

# gate bounds: the aged value within 5 % or 2 ps, whichever is larger, and 3 ps for setup and
# hold; the predicted shift within 10 % of the simulated one, or the noise floor of its class of table
VALUE_SHARE = 0.05
VALUE_FLOOR_PS = 2.0
CONSTRAINT_BOUND_PS = 3.0
SHIFT_SHARE = 0.10
GATES = ("value", "shift")


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One table at one entry of one run: fresh, simulated aged and predicted aged values in ps."""

    run: str
    entry: tuple
    table: str
    fresh: float
    simulated: float
    predicted: float

    def error(self, gate):
        if gate == "value":
            return abs(self.predicted - self.simulated)
        return abs((self.predicted - self.fresh) - (self.simulated - self.fresh))

    def bound(self, gate, floors):
        if gate == "value":
            if surrogate.table_class(self.table) == "constraint":
                return CONSTRAINT_BOUND_PS
            return max(VALUE_SHARE * abs(self.simulated), VALUE_FLOOR_PS)
        return max(SHIFT_SHARE * abs(self.simulated - self.fresh), floors[surrogate.table_class(self.table)])

    def passed(self, gate, floors):
        return self.error(gate) <= self.bound(gate, floors)


def check_floors(floors):
    """The noise floor of each class of table, in ps, as the configuration gives it."""
    if not isinstance(floors, dict) or set(floors) != {"delay", "constraint"}:
        raise FlowError("the noise floor needs exactly a delay and a constraint figure")
    for name, value in floors.items():
        if not is_number(value) or not 0 <= value < 1:
            raise FlowError(f"noise floor {name} {value!r} is not a figure in ps between 0 and 1")
    return floors


def worst(comparisons, gate, floors):
    """{table: the comparison nearest its bound or furthest past it}. A tie takes the first in (run, entry)
    order."""
    if gate not in GATES:
        raise FlowError(f"gate {gate!r} is not one of {', '.join(GATES)}")
    found = {}
    for comparison in sorted(comparisons, key=lambda item: (item.run, item.entry)):
        for value in (comparison.fresh, comparison.simulated, comparison.predicted):
            if not np.isfinite(value):
                raise FlowError(f"{comparison.run} {comparison.table} at {comparison.entry}: {value!r} is not "
                                f"a number")
        ratio = comparison.error(gate) / comparison.bound(gate, floors)
        best = found.get(comparison.table)
        if best is None or ratio > best[0]:
            found[comparison.table] = (ratio, comparison)
    if not found:
        raise FlowError(f"the {gate} gate has no comparisons")
    return {table: comparison for table, (_, comparison) in found.items()}


def load_models(path):
    """{table: TableModel} and the record of a fitted surrogate."""
    if not Path(path).is_file():
        raise FlowError(f"{path} not found; the surrogate step comes first")
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    models = {table: surrogate.TableModel.from_record(found) for table, found in record["models"].items()}
    if set(models) != set(surrogate.TABLES):
        raise FlowError(f"{path}: models must cover exactly {', '.join(surrogate.TABLES)}")
    return models, record


def predict(models, axes, devices, vector_mv, index):
    """{table: predicted shift in ps} of one shift vector (mV, in device order) at one entry."""
    found = {}
    for table, model in models.items():
        first, second = axes[surrogate.table_class(table)]
        x, y = surrogate.on_axis(index[0], first), surrogate.on_axis(index[1], second)
        columns = [devices.index(device) for device in model.devices]
        value = model.predict(np.asarray(vector_mv)[None, columns], np.array([x]), np.array([y]))
        found[table] = float(value[0])
    return found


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


def confirm(config, corner, cell_name):
    """Monte Carlo runs and both gates; writes build/montecarlo/CORNER/CELL.json and returns (path, failures)."""
    settings = config["montecarlo"]
    floors = check_floors(settings["noise_floor_ps"])
    description = cells.find(cell_name)
    netlist, paths = benches.netlists(config, cell_name)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
    devices = [device.name for device in netlist.devices]
    fresh_ps = training.fresh_tables(config, corner, cell_name)
    models, fitted = load_models(Path(config["build"]) / "surrogate" / corner / f"{cell_name}.json")
    ageing = configuration.load(settings["configuration"])
    ageing_path = Path(config["build"]) / "ageing" / corner / f"{cell_name}.json"
    if not ageing_path.is_file():
        raise FlowError(f"{ageing_path} not found; the ageing step comes first")
    ageing_record = json.loads(ageing_path.read_text())
    if ageing.name not in ageing_record["configurations"]:
        raise FlowError(f"{ageing_path} has no configuration {ageing.name}")
    drawn = samples(ageing_record, ageing, settings["method"], settings["samples"], settings["seed"], devices)
    points = aged.entries(header, surrogate.UNSEEN_ENTRIES)

    jobs, predictions = [], []
    for case, vector in drawn:
        predicted = {index: predict(models, fitted["axes"], devices, vector * 1e3, index) for index in surrogate.UNSEEN_ENTRIES}
        starts = {index: {table: (fresh_ps[table][index] + predicted[index][table]) * PS
                          for table in aged.CONSTRAINT_TABLES} for index in surrogate.UNSEEN_ENTRIES}
        words = wrap.instance_parameters(netlist, dict(zip(devices, (float(value) for value in vector))))
        bench = benches.make_bench(config, corner, description, netlist, paths["wrapped"], header, words)
        jobs.append((aged.measure, (bench, description, points, starts)))
        predictions.append(predicted)
    runs = Path(config["build"]) / "runs" / f"montecarlo-{corner}-{cell_name}"
    found, cost = training.run_set(f"{cell_name} at {corner}: Monte Carlo", jobs, runs, config["simulation"]["workers"])

    comparisons = []
    for number, ((case, _), predicted, value) in enumerate(zip(drawn, predictions, found)):
        for index in surrogate.UNSEEN_ENTRIES:
            for table in aged.TABLES:
                base = float(fresh_ps[table][index])
                comparisons.append(Comparison(f"{number:03d} {case}", index, table, base,
                                              value["values"][index][table] / PS, base + predicted[index][table]))
    failures = [item for gate in GATES for item in comparisons if not item.passed(gate, floors)]
    record = {
        "cell": cell_name, "corner": corner, "configuration": ageing.name, "method": settings["method"],
        "samples": settings["samples"], "seed": settings["seed"], "noise_floor_ps": floors,
        "ngspice": cost,
        "worst": {gate: {table: dataclasses.asdict(item) | {"error_ps": item.error(gate),
                                                             "bound_ps": item.bound(gate, floors)}
                         for table, item in worst(comparisons, gate, floors).items()} for gate in GATES},
        "failures": [dataclasses.asdict(item) for item in failures],
        "runs": [{"run": item.run, "entry": list(item.entry), "table": item.table, "fresh_ps": item.fresh,
                  "simulated_ps": item.simulated, "predicted_ps": item.predicted} for item in comparisons],
    }
    path = Path(config["build"]) / "montecarlo" / corner / f"{cell_name}.json"
    outputs.publish({path: json.dumps(record, indent=1) + "\n",
                     path.with_suffix(".txt"): f"# Generated by python -m ilex montecarlo --config {config['path']} "
                                               f"from {path.name}.\n{summary(record)}\n"})
    return path, failures


def summary(record):
    """Lines of a confirmation record: the worst comparison per table for each gate, and the misses."""
    cost = record["ngspice"]
    lines = [f"Monte Carlo {record['cell']} {record['corner']}: {record['samples']} {record['method']} samples of "
             f"{record['configuration']}, {cost['runs']} runs, {cost['cpu_seconds'] / 60:.1f} ngspice CPU-min, "
             f"{cost['constraint_transients'] / (2 * cost['runs']):.2f} setup and hold transients an entry"]
    for gate in GATES:
        for table, item in record["worst"][gate].items():
            state = "holds" if item["error_ps"] <= item["bound_ps"] else "MISSED"
            lines.append(f"  {gate:5s} gate {table:16s} worst {item['error_ps']:7.3f} ps against "
                         f"{item['bound_ps']:.3f} ps at ({item['entry'][0]}, {item['entry'][1]}) in run "
                         f"{item['run']}: {state}")
    lines.append(f"  {len(record['failures'])} comparisons past their bound")
    return "\n".join(lines)
