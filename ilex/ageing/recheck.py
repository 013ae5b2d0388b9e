"""A fixed handful of the training record's runs simulated again, each of which must give the record's values
within the noise floor of its class of table."""

import dataclasses

import numpy as np

from .. import FlowError, spice, surrogate
from . import aged, record as records, training

PS = 1e-12


@dataclasses.dataclass(frozen=True)
class Recheck:
    run: int
    kind: str
    entry: tuple
    table: str
    recorded: float
    simulated: float
    floor: float

    @property
    def passed(self):
        return abs(self.simulated - self.recorded) <= self.floor

    def line(self):
        state = "holds" if self.passed else "MISSED"
        return (f"record run {self.run} ({self.kind}) {self.table} at ({self.entry[0]}, {self.entry[1]}): recorded "
                f"{self.recorded:.3f} ps, simulated {self.simulated:.3f} ps, {self.simulated - self.recorded:+.4f} "
                f"ps against {self.floor} ps: {state}")


def chosen(arrays, count):
    """Record rows to simulate again: per class, the first and last sampled runs, then the ones between them
    at even spacing, count in all per class."""
    sampled = records.KINDS.index("sampled")
    found = []
    for number in (0, 1):
        rows = np.flatnonzero((arrays["run_kind"] == sampled) & (arrays["run_class"] == number))
        if len(rows) < count:
            raise FlowError(f"the record has {len(rows)} sampled runs of class {number}, fewer than {count}")
        picks = np.unique(np.round(np.linspace(0, len(rows) - 1, count)).astype(int))
        found += [int(rows[pick]) for pick in picks]
    return found


def compare(arrays, rows, results, floors):
    """Recheck of every table of every chosen run; results holds the runs' values in s by row."""
    found = []
    for row, values in zip(rows, results):
        kind = "delay" if arrays["run_class"][row] == 0 else "constraint"
        entry = tuple(int(index) for index in arrays["run_entry"][row])
        for number, table in enumerate(surrogate.CLASS_TABLES[kind]):
            value = values[entry][table] / PS
            if not np.isfinite(value):
                raise FlowError(f"record run {row}: {table} simulated as {value!r}")
            found.append(Recheck(row, records.KINDS[arrays["run_kind"][row]], entry, table,
                                 float(arrays["aged_ps"][row][number]), float(value), floors[kind]))
    return found


def run(config, corner, cell_name):
    """[Recheck] of the chosen runs, each started as the record's run was."""
    setting = training.Setting(config, corner, cell_name)
    _, vectors_mv, arrays = records.read(setting.record_path)
    floors = config["montecarlo"]["noise_floor_ps"]
    rows = chosen(arrays, config["surrogate"]["rechecks"])
    jobs = []
    for row in rows:
        kind = "delay" if arrays["run_class"][row] == 0 else "constraint"
        entry = tuple(int(index) for index in arrays["run_entry"][row])
        predicted = {}
        if kind == "constraint":
            predicted = {entry: {table: float(value) * PS for table, value in
                                 zip(aged.CONSTRAINT_TABLES, arrays["start_ps"][row])}}
        jobs.append((aged.measure, (setting.bench_with(vectors_mv[arrays["run_vector"][row]] * 1e-3),
                                    setting.description, aged.entries(setting.header, [entry]), predicted,
                                    surrogate.CLASS_TABLES[kind])))
    results = spice.run_all(jobs, setting.runs / "recheck", setting.workers, f"{cell_name} {corner}: record check")
    errors = [f"record run {row}: {error}" for row, (_, error, _) in zip(rows, results) if error]
    if errors:
        raise FlowError("; ".join(errors))
    return compare(arrays, rows, [value["values"] for value, _, _ in results], floors)
