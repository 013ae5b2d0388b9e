"""Per-entry models of the timing tables in the devices' threshold shifts, and the rules that join the modelled
entries into whole tables."""

import itertools

import numpy as np
from scipy.interpolate import RectBivariateSpline
from sklearn.linear_model import LinearRegression

from . import FlowError
from .inputs import exact_keys, finite_array, is_whole, number, whole

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "setup_rise", "setup_fall", "hold_rise", "hold_fall")
CLASSES = {table: "delay" if index < 4 else "constraint" for index, table in enumerate(TABLES)}
CLASS_TABLES = {kind: tuple(table for table in TABLES if CLASSES[table] == kind) for kind in ("delay", "constraint")}

# table entries on the 7 by 7 grid; the unseen entries are never modelled and never fitted on
GRID = 7
CENTRE = GRID // 2
UNSEEN_ENTRIES = ((1, 5), (5, 1))
RULES = ("cross", "neighbours", "spline")
SPLINE_AXES = ("position", "value")

MODEL_KEYS = ("table", "entry", "devices", "scale_mv", "curved", "cubed", "pairs", "coefficients", "intercept")


# Checks of single values

def table_class(table):
    """"delay" for the delay and slew tables, "constraint" for setup and hold."""
    if not isinstance(table, str) or table not in CLASSES:
        raise FlowError(f"table {table!r} is not one of {', '.join(TABLES)}")
    return CLASSES[table]


def check_entry(name, entry, size=GRID):
    if not isinstance(entry, (list, tuple)) or len(entry) != 2:
        raise FlowError(f"{name} {entry!r} is not a pair of table indices")
    for index in entry:
        if not is_whole(index) or not 0 <= index < size:
            raise FlowError(f"{name} {list(entry)!r} is off the {size} by {size} grid")
    return int(entry[0]), int(entry[1])


def check_devices(devices):
    if not isinstance(devices, (list, tuple)) or not devices:
        raise FlowError(f"devices {devices!r} are not a list of at least one device name")
    for device in devices:
        if not isinstance(device, str) or not device:
            raise FlowError(f"device {device!r} is not a name")
    if len(set(devices)) != len(devices):
        raise FlowError(f"devices {list(devices)} name a device twice")
    return list(devices)


def every_entry(size=GRID):
    return [(row, column) for row in range(size) for column in range(size)]


# Joining rules

def cross_entries(size=GRID):
    """The centre row and column, the centre first."""
    centre = size // 2
    return [(centre, centre)] + [(centre, column) for column in range(size) if column != centre] + \
        [(row, centre) for row in range(size) if row != centre]


def subset_entries(indices, size=GRID):
    indices = check_indices(indices, size)
    return [(row, column) for row in indices for column in indices]


def check_indices(indices, size=GRID):
    if (not isinstance(indices, (list, tuple)) or len(indices) < 2
            or not all(is_whole(index) and 0 <= index < size for index in indices)
            or list(indices) != sorted(set(indices))):
        raise FlowError(f"subset {indices!r} is not a rising list of at least two indices of the {size} by {size} "
                        "grid")
    return [int(index) for index in indices]


def cross_matrix(size=GRID):
    """(size^2, 13) weights that give every entry as its row's shift plus its column's less the centre's."""
    modelled = cross_entries(size)
    position = {entry: number for number, entry in enumerate(modelled)}
    centre = size // 2
    weights = np.zeros((size * size, len(modelled)))
    for row, column in every_entry(size):
        target = row * size + column
        weights[target, position[(centre, column)]] += 1.0
        weights[target, position[(row, centre)]] += 1.0
        weights[target, position[(centre, centre)]] -= 1.0
    return modelled, weights


def neighbour_matrix(size=GRID, unseen=UNSEEN_ENTRIES):
    """(size^2, size^2 - len(unseen)) weights that keep every entry but the unseen ones as modelled and give
    each unseen entry as the mean of the four crosses through its nearest neighbours, f(i + a, j) + f(i, j + b)
    - f(i + a, j + b) for a and b of -1 and 1."""
    unseen = [check_entry("unseen entry", entry, size) for entry in unseen]
    modelled = [entry for entry in every_entry(size) if entry not in unseen]
    position = {entry: number for number, entry in enumerate(modelled)}
    weights = np.zeros((size * size, len(modelled)))
    for row, column in every_entry(size):
        target = row * size + column
        if (row, column) in position:
            weights[target, position[(row, column)]] = 1.0
            continue
        for step_row in (-1, 1):
            for step_column in (-1, 1):
                for entry, weight in (((row + step_row, column), 0.25), ((row, column + step_column), 0.25),
                                      ((row + step_row, column + step_column), -0.25)):
                    if entry not in position:
                        raise FlowError(f"unseen entry ({row}, {column}) lacks the modelled neighbour {entry}")
                    weights[target, position[entry]] += weight
    return modelled, weights


def local_cross(values, row, column):
    """The mean of the four crosses through the neighbours of (row, column) of a (..., size, size) array."""
    found = 0.0
    for step_row in (-1, 1):
        for step_column in (-1, 1):
            found = found + (values[..., row + step_row, column] + values[..., row, column + step_column]
                             - values[..., row + step_row, column + step_column]) / 4
    return found


def spline_matrix(indices, axes=None, size=GRID):
    """(size^2, len(indices)^2) weights of an interpolating bicubic spline through the subset's entries.

    The spline runs over the index positions, or over the two axes' index values when axes are given. With
    fewer than four indices the spline's degree drops to fit. A spline is linear in the values it passes
    through, so the weights come from one spline per modelled entry through a unit value there."""
    indices = check_indices(indices, size)
    if axes is None:
        first = second = np.arange(size, dtype=float)
    else:
        first, second = (finite_array("axis", axis) for axis in axes)
        for axis in (first, second):
            if axis.shape != (size,) or not np.all(np.diff(axis) > 0):
                raise FlowError(f"axis {axis.tolist()!r} is not a rising list of {size} index values")
    degree = min(3, len(indices) - 1)
    modelled = subset_entries(indices, size)
    weights = np.zeros((size * size, len(modelled)))
    for number in range(len(modelled)):
        unit = np.zeros(len(modelled))
        unit[number] = 1.0
        spline = RectBivariateSpline(first[indices], second[indices], unit.reshape(len(indices), len(indices)),
                                     kx=degree, ky=degree, s=0)
        weights[:, number] = spline(first, second).reshape(-1)
    return modelled, weights


def rule_matrix(rule, axes=None, size=GRID):
    """(modelled entries, weights) of a rule as the configuration states it: {"rule": "cross"},
    {"rule": "neighbours"} or {"rule": "spline", "indices": [...], "on": "position" or "value"}."""
    if not isinstance(rule, dict) or rule.get("rule") not in RULES:
        raise FlowError(f"rule {rule!r} is not one of {', '.join(RULES)}")
    if rule["rule"] in ("cross", "neighbours"):
        exact_keys(f"{rule['rule']} rule", rule, ("rule",))
        return cross_matrix(size) if rule["rule"] == "cross" else neighbour_matrix(size)
    exact_keys("spline rule", rule, ("rule", "indices", "on"))
    if rule["on"] not in SPLINE_AXES:
        raise FlowError(f"spline rule on {rule['on']!r} is not one of {', '.join(SPLINE_AXES)}")
    if rule["on"] == "value" and axes is None:
        raise FlowError("a spline rule on the index values needs the table's axes")
    return spline_matrix(rule["indices"], axes if rule["on"] == "value" else None, size)


def join(weights, modelled_values):
    """(n, size, size) whole tables from (n, modelled entries) values."""
    values = finite_array("modelled values", modelled_values)
    if values.ndim != 2 or values.shape[1] != weights.shape[1]:
        raise FlowError(f"modelled values have shape {values.shape}, not (rows, {weights.shape[1]})")
    size = int(round(weights.shape[0] ** 0.5))
    return (values @ weights.T).reshape(len(values), size, size)


# Which devices get curvature and which pairs get a product

def strong_devices(changes, share, most):
    """Devices whose one-device change is at least `share` of the largest, both as |change|, largest first, at
    most `most` of them. changes is {device: change in ps}. A tie keeps the given order."""
    share = number("share", share)
    if not 0 < share < 1:
        raise FlowError(f"share {share!r} is outside (0, 1)")
    most = whole("most", most, 1)
    if not isinstance(changes, dict) or not changes:
        raise FlowError(f"changes {changes!r} are not a table of at least one device")
    check_devices(list(changes))
    sizes = {device: abs(number(f"{device} change", change)) for device, change in changes.items()}
    largest = max(sizes.values())
    if largest == 0:
        return []
    ranked = sorted(sizes, key=lambda device: -sizes[device])
    return [device for device in ranked if sizes[device] >= share * largest][:int(most)]


def pairs_of(devices):
    return [tuple(pair) for pair in itertools.combinations(devices, 2)]


# Model of one table at one entry

class EntryModel:
    """Shift of one table at one entry in ps, linear in each device's shift, the square of the curved devices'
    shifts and the cube of those of them that are cubed (every curved device unless told otherwise), and the
    product of each pair's.

    Shifts enter scaled by each device's scale (its largest designed level), so every feature is of order one."""

    def __init__(self, table, entry, devices, scale_mv, curved, pairs, cubed=None):
        table_class(table)
        self.table, self.entry = table, check_entry("entry", entry)
        self.devices = check_devices(devices)
        scale = finite_array("scale_mv", scale_mv)
        if scale.shape != (len(self.devices),) or not (scale > 0).all():
            raise FlowError(f"{table} {self.entry}: scale_mv must be {len(self.devices)} positive figures")
        self.scale = scale
        if not isinstance(curved, (list, tuple)) or not isinstance(pairs, (list, tuple)):
            raise FlowError(f"{table} {self.entry}: curved devices and pairs must be lists")
        for device in curved:
            if device not in self.devices:
                raise FlowError(f"{table} {self.entry}: curved device {device!r} is not a device of the model")
        self.curved = [device for device in self.devices if device in curved]
        cubed = self.curved if cubed is None else cubed
        if not isinstance(cubed, (list, tuple)) or any(device not in self.curved for device in cubed):
            raise FlowError(f"{table} {self.entry}: cubed devices {cubed!r} are not a list of curved devices")
        self.cubed = [device for device in self.curved if device in cubed]
        self.pairs = []
        for pair in pairs:
            if (not isinstance(pair, (list, tuple)) or len(pair) != 2 or pair[0] == pair[1]
                    or any(device not in self.devices for device in pair)):
                raise FlowError(f"{table} {self.entry}: pair {pair!r} is not two devices of the model")
            self.pairs.append((pair[0], pair[1]))
        self.coefficients = None
        self.intercept = None

    @property
    def coefficient_count(self):
        """Coefficients with the intercept."""
        return len(self.devices) + len(self.curved) + len(self.cubed) + len(self.pairs) + 1

    def unit(self, shifts_mv):
        """(rows, devices) shifts divided by each device's scale."""
        shifts = finite_array("shifts", shifts_mv)
        if shifts.ndim != 2 or shifts.shape[1] != len(self.devices):
            raise FlowError(f"{self.table} {self.entry}: shifts have shape {shifts.shape}, not (rows, "
                            f"{len(self.devices)})")
        return shifts / self.scale

    def features(self, shifts_mv):
        unit = self.unit(shifts_mv)
        position = {device: number for number, device in enumerate(self.devices)}
        curved = unit[:, [position[device] for device in self.curved]]
        cubed = unit[:, [position[device] for device in self.cubed]]
        products = [unit[:, position[first]] * unit[:, position[second]] for first, second in self.pairs]
        products = np.stack(products, axis=1) if products else np.empty((len(unit), 0))
        return np.hstack([unit, curved ** 2, cubed ** 3, products])

    def fit(self, shifts_mv, target):
        """Least squares on shifts (n, devices) in mV and shifts of the table (n,) in ps."""
        columns = self.features(shifts_mv)
        target = finite_array("target", target)
        if target.shape != (len(columns),):
            raise FlowError(f"{self.table} {self.entry}: target has shape {target.shape}, but there are "
                            f"{len(columns)} rows")
        if len(columns) < self.coefficient_count:
            raise FlowError(f"{self.table} {self.entry}: {len(columns)} runs for {self.coefficient_count} "
                            "coefficients")
        regression = LinearRegression().fit(columns, target)

        # A singular design would still give the least-norm solution, so refuse it. It comes from a device or pair
        # that no run moves.
        if regression.rank_ < columns.shape[1]:
            raise FlowError(f"{self.table} {self.entry}: the features have rank {regression.rank_} of "
                            f"{columns.shape[1]}, so the coefficients are not determined")
        self.coefficients = np.array(regression.coef_, dtype=float)
        self.intercept = float(regression.intercept_)
        return self

    def predict(self, shifts_mv):
        """The features' sum term by term, which is what features() @ coefficients gives, without building the
        feature matrix: propagation calls this on 10^5 draws at every modelled entry."""
        if self.coefficients is None:
            raise FlowError(f"{self.table} {self.entry}: the model has not been fitted")
        unit = self.unit(shifts_mv)
        position = {device: number for number, device in enumerate(self.devices)}
        terms = iter(np.split(self.coefficients, np.cumsum([len(self.devices), len(self.curved), len(self.cubed)])))
        found = unit @ next(terms) + self.intercept
        squares, cubes, products = next(terms), next(terms), next(terms)
        if len(squares):
            found += unit[:, [position[device] for device in self.curved]] ** 2 @ squares
        if len(cubes):
            found += unit[:, [position[device] for device in self.cubed]] ** 3 @ cubes
        for (first, second), coefficient in zip(self.pairs, products):
            found += unit[:, position[first]] * unit[:, position[second]] * coefficient
        return found

    def record(self):
        if self.coefficients is None:
            raise FlowError(f"{self.table} {self.entry}: the model has not been fitted")
        return {"table": self.table, "entry": list(self.entry), "devices": list(self.devices),
                "scale_mv": [float(value) for value in self.scale], "curved": list(self.curved), "cubed": list(self.cubed),
                "pairs": [list(pair) for pair in self.pairs],
                "coefficients": [float(value) for value in self.coefficients], "intercept": self.intercept}

    @classmethod
    def from_record(cls, record):
        exact_keys("model record", record, MODEL_KEYS)
        model = cls(record["table"], record["entry"], record["devices"], record["scale_mv"], record["curved"],
                    record["pairs"], record["cubed"])
        coefficients = record["coefficients"]
        if not isinstance(coefficients, list) or len(coefficients) != model.coefficient_count - 1:
            raise FlowError(f"{model.table} {model.entry}: {coefficients!r} are not "
                            f"{model.coefficient_count - 1} coefficients")
        model.coefficients = np.array([number(f"{model.table} coefficient {index}", value)
                                       for index, value in enumerate(coefficients)])
        model.intercept = number(f"{model.table} intercept", record["intercept"])
        return model


class TableModel:
    """Shift of one whole table: a model at each modelled entry and the rule's weights that join them."""

    def __init__(self, table, models, weights, modelled):
        table_class(table)
        self.table = table
        self.modelled = [check_entry("modelled entry", entry) for entry in modelled]
        found = {model.entry: model for model in models}
        if set(found) != set(self.modelled) or len(models) != len(self.modelled):
            raise FlowError(f"{table}: models are at {sorted(found)}, but the rule models {sorted(self.modelled)}")
        if weights.shape[1] != len(self.modelled):
            raise FlowError(f"{table}: the rule has {weights.shape[1]} modelled entries, not {len(self.modelled)}")
        for model in models:
            if model.table != table:
                raise FlowError(f"{table}: a model of {model.table} is among its entries")
        self.models = [found[entry] for entry in self.modelled]
        self.weights = weights

    def at_modelled(self, shifts_mv, devices):
        """(n, modelled entries) shifts in ps; shifts_mv (n, devices) in the given device order."""
        shifts = finite_array("shifts", shifts_mv)
        devices = list(devices)
        columns, chosen = {}, {}
        found = np.empty((len(shifts), len(self.models)))
        for number, model in enumerate(self.models):
            key = tuple(model.devices)
            if key not in columns:
                missing = [device for device in model.devices if device not in devices]
                if missing:
                    raise FlowError(f"{self.table}: shifts lack device {missing[0]}")
                columns[key] = [devices.index(device) for device in model.devices]
            if key not in chosen:
                chosen[key] = shifts[:, columns[key]]
            found[:, number] = model.predict(chosen[key])
        return found

    def predict(self, shifts_mv, devices):
        """(n, size, size) shifts in ps of the whole table."""
        return join(self.weights, self.at_modelled(shifts_mv, devices))
