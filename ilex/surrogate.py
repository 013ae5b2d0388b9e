"""Screening, training draws and the per-table regression from device threshold shifts to the change of a timing
table."""

import json
import math
from pathlib import Path

import numpy as np
from sklearn.linear_model import LinearRegression

from . import FlowError
from .inputs import exact_keys, finite_array, is_whole, number, whole

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "setup_rise", "setup_fall", "hold_rise", "hold_fall")
CLASSES = {table: "delay" if index < 4 else "constraint" for index, table in enumerate(TABLES)}

# table entries on the 7 by 7 grid
GRID = 7
SCREENING_ENTRIES = ((3, 3), (6, 6))
TRAINING_ENTRIES = ((0, 0), (0, 3), (0, 6), (3, 0), (3, 3), (3, 6), (6, 0), (6, 3), (6, 6))
UNSEEN_ENTRIES = ((1, 5), (5, 1))

# training runs per coefficient of the largest table model, intercept included
PER_COEFFICIENT = 3
# quantile band of each tail that the tail points of training are drawn from
TAIL_BAND = 0.01

KINDS = ("screening", "training")
RECORD_KEYS = ("kind", "entry", "shifts_mv", "aged_ps", "fresh_ps")
MODEL_KEYS = ("table", "devices", "coefficients", "intercept")


# Checks of single values

def _between(name, value, low, high):
    value = number(name, value)
    if not low < value < high:
        raise FlowError(f"{name} {value!r} is outside ({low}, {high})")
    return value


def table_class(table):
    """"delay" for the delay and slew tables, "constraint" for setup and hold."""
    if not isinstance(table, str) or table not in CLASSES:
        raise FlowError(f"table {table!r} is not one of {', '.join(TABLES)}")
    return CLASSES[table]


def scaled(index, size=GRID):
    """Table index 0 to size - 1 mapped linearly onto -1 to 1."""
    size = whole("table size", size, 2)
    index = whole("table index", index)
    if not 0 <= index < size:
        raise FlowError(f"table index {index} is outside 0 to {size - 1}")
    half = (size - 1) / 2
    return (index - half) / half


def on_axis(index, axis):
    """The table's index value at this position, scaled linearly so that the axis's ends are -1 and 1.

    Our grids are geometric (5 to 320 ps, 0.72 to 46 fF), and a shift of a device's switching point moves a
    constraint roughly in proportion to the slew, so the model sees the value rather than the position."""
    if axis is None:
        return scaled(index)
    values = finite_array("axis", axis)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
        raise FlowError(f"axis {axis!r} is not a rising list of at least two index values")
    scaled(index, len(values))
    half = 0.5 * (values[-1] - values[0])
    return float((values[int(index)] - values[0]) / half - 1.0)


def _entry(name, entry):
    if not isinstance(entry, (list, tuple)) or len(entry) != 2:
        raise FlowError(f"{name} {entry!r} is not a pair of table indices")
    for index in entry:
        if not is_whole(index) or not 0 <= index < GRID:
            raise FlowError(f"{name} {list(entry)!r} is off the {GRID} by {GRID} grid")
    return int(entry[0]), int(entry[1])


def _devices(devices):
    if not isinstance(devices, (list, tuple)) or not devices:
        raise FlowError(f"devices {devices!r} are not a list of at least one device name")
    for device in devices:
        if not isinstance(device, str) or not device:
            raise FlowError(f"device {device!r} is not a name")
    if len(set(devices)) != len(devices):
        raise FlowError(f"devices {list(devices)} name a device twice")
    return list(devices)


# Screening

def active_devices(sensitivities, share):
    """{table: devices} whose screening change is at least `share` of the table's largest, both taken as |change|.

    sensitivities is {table: {device: change in ps}}, and the devices keep their given order.
    """
    share = _between("share", share, 0, 1)
    if not isinstance(sensitivities, dict) or not sensitivities:
        raise FlowError(f"sensitivities {sensitivities!r} are not a table of at least one timing table")

    active = {}
    for table, changes in sensitivities.items():
        table_class(table)
        if not isinstance(changes, dict) or not changes:
            raise FlowError(f"{table}: sensitivities {changes!r} are not a table of at least one device")
        _devices(list(changes))
        sizes = {device: abs(number(f"{table} {device} change", change)) for device, change in changes.items()}
        largest = max(sizes.values())
        if largest == 0:
            raise FlowError(f"{table}: every device changes the table by 0 ps, so none can be screened in")
        active[table] = [device for device, size in sizes.items() if size >= share * largest]
    return active


# Model of one table

def coefficient_count(device_count):
    """Coefficients of a table model with device_count active devices, the intercept included."""
    return 3 * device_count + 6


def features(shifts, x, y):
    """Per device dv, dv x and dv y, then x, y, x^2, y^2 and x y, from shifts (n, devices) in mV and scaled
    entries x, y. The terms in x and y alone carry the part of the devices held at their mean."""
    shifts = finite_array("shifts", shifts)
    x = finite_array("x", x)
    y = finite_array("y", y)
    if shifts.ndim != 2 or not shifts.shape[0] or not shifts.shape[1]:
        raise FlowError(f"shifts have shape {shifts.shape}, not (rows, devices) with at least one of each")
    for name, values in (("x", x), ("y", y)):
        if values.shape != (shifts.shape[0],):
            raise FlowError(f"{name} has shape {values.shape}, but the shifts have {shifts.shape[0]} rows")

    x, y = x[:, np.newaxis], y[:, np.newaxis]
    terms = np.stack([shifts, shifts * x, shifts * y], axis=2)
    return np.hstack([terms.reshape(len(shifts), -1), x, y, x * x, y * y, x * y])


class TableModel:
    """Change of one timing table in ps, linear in the features of its active devices' shifts."""

    def __init__(self, table, devices):
        table_class(table)
        self.table = table
        self.devices = _devices(devices)
        self.coefficient_count = coefficient_count(len(self.devices))
        self.coefficients = None
        self.intercept = None

    def _features(self, shifts, x, y):
        columns = features(shifts, x, y)
        if columns.shape[1] != self.coefficient_count - 1:
            raise FlowError(f"{self.table}: shifts have {(columns.shape[1] - 2) // 4} devices, "
                            f"but the model has {len(self.devices)}")
        return columns

    def fit(self, shifts, x, y, target):
        """Fit on shifts (n, devices) in mV, scaled entries x, y and table changes target (n,) in ps."""
        columns = self._features(shifts, x, y)
        target = finite_array("target", target)
        if target.shape != (len(columns),):
            raise FlowError(f"{self.table}: target has shape {target.shape}, but there are {len(columns)} rows")
        least = PER_COEFFICIENT * self.coefficient_count
        if len(columns) < least:
            raise FlowError(f"{self.table}: {len(columns)} rows for {self.coefficient_count} coefficients, "
                            f"but at least {least} are needed")

        regression = LinearRegression().fit(columns, target)

        # A singular design would still give the least-norm solution, so refuse it. It comes from a device whose
        # shift never varies or from runs that all sit at one table entry.
        if regression.rank_ < columns.shape[1]:
            raise FlowError(f"{self.table}: the features have rank {regression.rank_} of {columns.shape[1]}, "
                            "so the coefficients are not determined")
        self.coefficients = np.array(regression.coef_, dtype=float)
        self.intercept = float(regression.intercept_)
        return self

    def predict(self, shifts, x, y):
        """Table change in ps of every row."""
        if self.coefficients is None:
            raise FlowError(f"{self.table}: the model has not been fitted")
        return self._features(shifts, x, y) @ self.coefficients + self.intercept

    def record(self):
        if self.coefficients is None:
            raise FlowError(f"{self.table}: the model has not been fitted")
        return {"table": self.table, "devices": list(self.devices),
                "coefficients": [float(value) for value in self.coefficients], "intercept": self.intercept}

    @classmethod
    def from_record(cls, record):
        exact_keys("model record", record, MODEL_KEYS)

        model = cls(record["table"], record["devices"])
        coefficients = record["coefficients"]
        if not isinstance(coefficients, list):
            raise FlowError(f"{model.table}: coefficients {coefficients!r} are not a list")
        if len(coefficients) != model.coefficient_count - 1:
            raise FlowError(f"{model.table}: {len(coefficients)} coefficients and an intercept, but "
                            f"{len(model.devices)} devices need {model.coefficient_count - 1} and an intercept")
        model.coefficients = np.array([number(f"{model.table} coefficient {index}", value)
                                       for index, value in enumerate(coefficients)])
        model.intercept = number(f"{model.table} intercept", record["intercept"])
        return model


# Training plan

def training_count(active, entries=len(TRAINING_ENTRIES)):
    """PER_COEFFICIENT runs per coefficient of the largest table model, rounded up to a multiple of entries."""
    entries = whole("entries", entries, 1)
    if not isinstance(active, dict) or not active:
        raise FlowError(f"active devices {active!r} are not a table of at least one timing table")
    largest = 0
    for table, devices in active.items():
        table_class(table)
        largest = max(largest, coefficient_count(len(_devices(devices))))
    return math.ceil(PER_COEFFICIENT * largest / entries) * entries


def _pooled(pooled):
    pooled = finite_array("pooled", pooled)
    if pooled.ndim != 2 or pooled.shape[0] < 2 or not pooled.shape[1]:
        raise FlowError(f"pooled draws have shape {pooled.shape}, not (draws, devices) with at least 2 draws")
    return pooled


def _mask(varied, devices):
    mask = np.asarray(varied)
    if mask.dtype != bool or mask.shape != (devices,):
        raise FlowError(f"varied {varied!r} is not a mask of {devices} booleans")
    if not mask.any():
        raise FlowError("varied marks no device")
    return mask


def training_draws(pooled, varied, count, tail_share, seed, band=TAIL_BAND):
    """(count, devices) shifts in V through the inverse of the pooled draws' empirical marginals.

    The first round(tail_share count) rows are tail points, where every varied device takes its lower or upper
    band of quantiles by a fair coin. The other rows follow a Latin hypercube over each varied device's
    quantiles. Devices that are not varied stay at their pooled mean.
    """
    pooled = _pooled(pooled)
    mask = _mask(varied, pooled.shape[1])
    count = whole("count", count, 1)
    tail_share = number("tail share", tail_share)
    if not 0 <= tail_share < 1:
        raise FlowError(f"tail share {tail_share!r} is outside [0, 1)")
    seed = whole("seed", seed, 0)
    band = _between("band", band, 0, 0.5)

    generator = np.random.default_rng(seed)
    columns = np.flatnonzero(mask)
    tails = round(tail_share * count)
    spread = count - tails

    # tail points
    upper = generator.integers(0, 2, (tails, len(columns))).astype(bool)
    depth = generator.uniform(0, band, (tails, len(columns)))
    tail_levels = np.where(upper, 1 - depth, depth)

    # Latin hypercube, one stratum per row
    spread_levels = np.empty((spread, len(columns)))
    for column in range(len(columns)):
        spread_levels[:, column] = (generator.permutation(spread) + generator.random(spread)) / spread

    levels = np.vstack([tail_levels, spread_levels])
    # Column by column, because the mean over axis 0 of the whole array sums in another order and can differ
    # from the column's own mean in the last bit.
    result = np.empty((count, pooled.shape[1]))
    for device in np.flatnonzero(~mask):
        result[:, device] = pooled[:, device].mean()
    for column, device in enumerate(columns):
        result[:, device] = np.quantile(pooled[:, device], levels[:, column])
    return result


def entry_spread(count, entries):
    """Table entry of each training run, run k at entries[k mod len(entries)]."""
    if not isinstance(entries, (list, tuple)) or not entries:
        raise FlowError(f"entries {entries!r} are not a list of at least one table entry")
    entries = [_entry(f"entry {index}", entry) for index, entry in enumerate(entries)]
    count = whole("count", count, 1)
    if count % len(entries):
        raise FlowError(f"{count} runs do not spread evenly over {len(entries)} entries")
    return [entries[run % len(entries)] for run in range(count)]


# Run records

def _values(name, values, names, what):
    exact_keys(name, values, names, what)
    for key in names:
        number(f"{name} {key}", values[key])


def check_record(record, devices):
    """FlowError naming the first fault of one screening or training run's record."""
    devices = _devices(devices)
    exact_keys("record", record, RECORD_KEYS)

    if record["kind"] not in KINDS:
        raise FlowError(f"kind {record['kind']!r} is not one of {', '.join(KINDS)}")
    _entry("entry", record["entry"])
    _values("shifts_mv", record["shifts_mv"], devices, "device")
    _values("aged_ps", record["aged_ps"], TABLES, "table")
    _values("fresh_ps", record["fresh_ps"], TABLES, "table")


def read_records(path, devices):
    """Checked run records from a JSON file holding a list of them."""
    path = Path(path)
    try:
        records = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"{path}: cannot read the run records ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: the run records are not valid JSON ({error})") from None
    if not isinstance(records, list) or not records:
        raise FlowError(f"{path} does not hold a list of at least one run record")
    for index, record in enumerate(records):
        try:
            check_record(record, devices)
        except FlowError as error:
            raise FlowError(f"{path} record {index}: {error}") from None
    return records


def _field(record, index, group, key):
    values = record.get(group) if isinstance(record, dict) else None
    if not isinstance(values, dict) or key not in values:
        raise FlowError(f"record {index}: {group} misses {key!r}")
    return number(f"record {index} {group} {key}", values[key])


def design(records, table, devices, axes=None):
    """(shifts (n, devices) in mV, x, y, aged - fresh in ps) of one table over every record.

    axes maps each class of table to its two lists of index values; without it x and y are the scaled
    positions."""
    kind = table_class(table)
    first, second = (None, None) if axes is None else axes[kind]
    devices = _devices(devices)
    if not isinstance(records, list) or not records:
        raise FlowError(f"records {records!r} are not a list of at least one run record")

    shifts = np.empty((len(records), len(devices)))
    x, y, target = np.empty(len(records)), np.empty(len(records)), np.empty(len(records))
    for index, record in enumerate(records):
        if not isinstance(record, dict) or "entry" not in record:
            raise FlowError(f"record {index} has no entry")
        row, column = _entry(f"record {index} entry", record["entry"])
        x[index], y[index] = on_axis(row, first), on_axis(column, second)
        shifts[index] = [_field(record, index, "shifts_mv", device) for device in devices]
        target[index] = _field(record, index, "aged_ps", table) - _field(record, index, "fresh_ps", table)
    return shifts, x, y, target


def fit_tables(records, active, axes=None):
    """{table: TableModel} fitted on every record, screening and training alike."""
    if not isinstance(active, dict) or not active:
        raise FlowError(f"active devices {active!r} are not a table of at least one timing table")
    return {table: TableModel(table, devices).fit(*design(records, table, devices, axes))
            for table, devices in active.items()}
