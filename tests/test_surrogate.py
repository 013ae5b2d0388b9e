import json

import numpy as np
import pytest

from ilex import FlowError, surrogate
from ilex.surrogate import EntryModel, TableModel

ROWS, COLUMNS = np.meshgrid(np.arange(7.0), np.arange(7.0), indexing="ij")
ROW_PART = np.array([0.0, 1.5, 2.1, 4.0, 3.3, 7.2, 5.9])
COLUMN_PART = np.array([0.4, -1.1, 2.6, 0.9, 5.5, -2.0, 3.1])
SEPARABLE = ROW_PART[:, None] + COLUMN_PART[None, :]


def cubic(first, second):
    """A polynomial of degree three in each argument."""
    return (1 + 0.5 * first - 0.3 * second + 0.07 * first ** 3 - 0.05 * second ** 3 + 0.02 * first ** 2 * second
            + 0.01 * first ** 3 * second ** 3)


def rebuilt(modelled, weights, table):
    return surrogate.join(weights, [[table[row, column] for row, column in modelled]])[0]


def corners(table):
    return {table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}


# Checks of single values

def test_table_classes():
    assert [surrogate.table_class(table) for table in surrogate.TABLES] == ["delay"] * 4 + ["constraint"] * 4


@pytest.mark.parametrize("table", ["cell_delay", "", None, 3, ["cell_rise"]])
def test_table_class_refuses(table):
    with pytest.raises(FlowError, match="is not one of cell_rise"):
        surrogate.table_class(table)


def test_check_entry():
    assert surrogate.check_entry("entry", [np.int64(6), 0]) == (6, 0)
    assert surrogate.check_entry("entry", (0, 6)) == (0, 6)


@pytest.mark.parametrize("entry, message", [
    ((7, 0), "off the 7 by 7 grid"), ((0, -1), "off the 7 by 7 grid"), ((1.0, 2), "off the 7 by 7 grid"),
    ((True, 1), "off the 7 by 7 grid"), (("1", 2), "off the 7 by 7 grid"),
    ((3,), "not a pair"), ((3, 3, 3), "not a pair"), ("33", "not a pair"), (None, "not a pair"),
])
def test_check_entry_refuses(entry, message):
    with pytest.raises(FlowError, match=message):
        surrogate.check_entry("entry", entry)


def test_check_devices():
    assert surrogate.check_devices(("MN0", "MP0")) == ["MN0", "MP0"]


@pytest.mark.parametrize("devices, message", [
    ([], "not a list"), ("MN0", "not a list"), (None, "not a list"),
    (["MN0", ""], "device '' is not a name"), (["MN0", 3], "device 3 is not a name"),
    (["MN0", "MP0", "MN0"], "name a device twice"),
])
def test_check_devices_refuses(devices, message):
    with pytest.raises(FlowError, match=message):
        surrogate.check_devices(devices)


def test_check_indices():
    assert surrogate.check_indices((0, np.int64(6))) == [0, 6]


@pytest.mark.parametrize("indices", [[3], [], [2, 1], [1, 1, 2], [0, 7], [-1, 2], [0.0, 2], [True, 2], "06", None])
def test_check_indices_refuses(indices):
    with pytest.raises(FlowError, match="not a rising list of at least two indices"):
        surrogate.check_indices(indices)


# Cross rule

def test_cross_entries():
    entries = surrogate.cross_entries()
    assert len(entries) == len(set(entries)) == 13
    assert entries[0] == (3, 3)
    assert all(3 in entry for entry in entries)
    assert not set(entries) & set(surrogate.UNSEEN_ENTRIES)


def test_cross_rebuilds_a_separable_table():
    assert len(corners(SEPARABLE)) == 4
    modelled, weights = surrogate.cross_matrix()
    assert modelled == surrogate.cross_entries()
    assert weights.shape == (49, 13)
    np.testing.assert_allclose(rebuilt(modelled, weights, SEPARABLE), SEPARABLE, atol=1e-12)


def test_cross_misses_a_table_with_a_product():
    table = SEPARABLE + 0.1 * ROWS * COLUMNS
    found = rebuilt(*surrogate.cross_matrix(), table)
    assert found[5, 5] == pytest.approx(table[5, 5] - 0.1 * 2 * 2)
    assert found[1, 5] == pytest.approx(table[1, 5] + 0.1 * 2 * 2)
    assert found[3, 6] == pytest.approx(table[3, 6])


# Spline rule

@pytest.mark.parametrize("indices", [[0, 2, 4, 6], [0, 2, 4, 5, 6]])
def test_spline_rebuilds_a_cubic(indices):
    table = cubic(ROWS, COLUMNS)
    assert len(corners(table)) == 4
    modelled, weights = surrogate.spline_matrix(indices)
    assert modelled == [(row, column) for row in indices for column in indices]
    found = rebuilt(modelled, weights, table)
    for row, column in [(5, 5), (1, 5), (5, 1), (3, 6), (6, 3), (1, 1), (3, 3)]:
        assert found[row, column] == pytest.approx(table[row, column], abs=1e-9)
    np.testing.assert_allclose(found, table, atol=1e-9)


def test_spline_misses_a_table_that_is_not_cubic():
    table = np.exp(0.6 * ROWS) + COLUMNS
    found = rebuilt(*surrogate.spline_matrix([0, 2, 4, 6]), table)
    assert abs(found[5, 5] - table[5, 5]) > 0.1
    assert found[6, 6] == pytest.approx(table[6, 6])


def test_spline_on_values():
    rows = np.array([5.0, 10, 20, 40, 80, 160, 320])
    columns = np.array([1.0, 2, 4, 8, 16, 32, 64])
    table = cubic(rows[:, None] / 320, columns[None, :] / 64) * 10
    assert len(corners(table)) == 4
    rule = {"rule": "spline", "indices": [0, 2, 4, 6], "on": "value"}
    found = rebuilt(*surrogate.rule_matrix(rule, (rows, columns)), table)
    for row, column in [(5, 5), (1, 5), (5, 1), (3, 6)]:
        assert found[row, column] == pytest.approx(table[row, column], abs=1e-9)
    np.testing.assert_allclose(found, table, atol=1e-9)

    # the same subset over positions does not follow a geometric axis
    by_position = rebuilt(*surrogate.rule_matrix(rule | {"on": "position"}, (rows, columns)), table)
    assert abs(by_position[5, 5] - table[5, 5]) > 1e-3


def test_spline_of_three_indices_is_quadratic():
    quadratic = 1 + 0.4 * ROWS - 0.3 * ROWS ** 2 + 0.2 * COLUMNS ** 2 + 0.05 * ROWS ** 2 * COLUMNS ** 2
    assert len(corners(quadratic)) == 4
    modelled, weights = surrogate.spline_matrix([0, 3, 6])
    assert len(modelled) == 9
    np.testing.assert_allclose(rebuilt(modelled, weights, quadratic), quadratic, atol=1e-9)
    table = cubic(ROWS, COLUMNS)
    assert abs(rebuilt(modelled, weights, table)[5, 5] - table[5, 5]) > 1e-3


@pytest.mark.parametrize("axes, message", [
    ((np.arange(7.0), np.arange(6.0)), "not a rising list of 7"),
    ((np.arange(7.0), np.array([1.0, 2, 3, 3, 4, 5, 6])), "not a rising list of 7"),
    ((np.arange(7.0)[::-1], np.arange(7.0)), "not a rising list of 7"),
    ((np.arange(7.0), np.array([1.0, 2, 3, np.nan, 5, 6, 7])), "not a finite number"),
    ((np.arange(7.0), ["fast"] * 7), "not numeric"),
    ((np.arange(7.0), "1234567"), "not a rising list of 7"),
])
def test_spline_refuses_axes(axes, message):
    with pytest.raises(FlowError, match=message):
        surrogate.spline_matrix([0, 2, 4, 6], axes)


@pytest.mark.parametrize("rule, message", [
    ({"rule": "linear"}, "not one of cross, neighbours, spline"),
    ("cross", "not one of cross, neighbours, spline"),
    ({}, "not one of cross, neighbours, spline"),
    ({"rule": "cross", "indices": [0, 6]}, "cross rule has an unknown key 'indices'"),
    ({"rule": "spline", "indices": [0, 2, 4, 6]}, "spline rule misses 'on'"),
    ({"rule": "spline", "on": "position"}, "spline rule misses 'indices'"),
    ({"rule": "spline", "indices": [0, 2, 4, 6], "on": "position", "degree": 3}, "unknown key 'degree'"),
    ({"rule": "spline", "indices": [0, 2, 4, 6], "on": "log"}, "spline rule on 'log' is not one of"),
    ({"rule": "spline", "indices": [0, 4, 2], "on": "position"}, "not a rising list"),
])
def test_rule_matrix_refuses(rule, message):
    with pytest.raises(FlowError, match=message):
        surrogate.rule_matrix(rule, (np.arange(7.0), np.arange(7.0)))


@pytest.mark.parametrize("values, message", [
    (np.zeros(13), "shape \\(13,\\), not \\(rows, 13\\)"),
    (np.zeros((2, 12)), "shape \\(2, 12\\), not \\(rows, 13\\)"),
    (np.zeros((2, 13, 1)), "not \\(rows, 13\\)"),
    ([[np.nan] * 13], "not a finite number"),
])
def test_join_refuses(values, message):
    _, weights = surrogate.cross_matrix()
    with pytest.raises(FlowError, match=message):
        surrogate.join(weights, values)


def test_join_shape():
    assert surrogate.join(surrogate.cross_matrix()[1], np.ones((3, 13))).shape == (3, 7, 7)


# Strong devices and pairs

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_strong_devices_at_the_share(order):
    # 2.0 is exactly a quarter of the largest change, whose sign is negative
    devices = [("MN0", -8.0), ("MN1", 2.0), ("MP0", float(np.nextafter(2.0, 0.0)))]
    changes = dict(devices[index] for index in order)
    assert surrogate.strong_devices(changes, 0.25, 5) == ["MN0", "MN1"]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_strong_devices_largest_first_and_capped(order):
    devices = [("MN0", 3.0), ("MN1", -5.0), ("MP0", 4.0), ("MP1", -1.0)]
    changes = dict(devices[index] for index in order)
    assert surrogate.strong_devices(changes, 0.1, 4) == ["MN1", "MP0", "MN0", "MP1"]
    assert surrogate.strong_devices(changes, 0.1, 2) == ["MN1", "MP0"]
    assert surrogate.strong_devices(changes, 0.1, 1) == ["MN1"]


def test_strong_devices_tie_keeps_the_given_order():
    assert surrogate.strong_devices({"MN0": 2.0, "MP0": -2.0, "MN1": 2.0}, 0.5, 2) == ["MN0", "MP0"]
    assert surrogate.strong_devices({"MN1": 2.0, "MP0": -2.0, "MN0": 2.0}, 0.5, 2) == ["MN1", "MP0"]


def test_strong_devices_of_no_change():
    assert surrogate.strong_devices({"MN0": 0.0, "MP0": -0.0}, 0.5, 2) == []


@pytest.mark.parametrize("share", [1e-300, float(np.nextafter(1.0, 0.0))])
def test_strong_devices_share_just_inside(share):
    assert surrogate.strong_devices({"MN0": 1.0, "MP0": 0.0}, share, 2) == ["MN0"]


@pytest.mark.parametrize("changes, share, most, message", [
    ({"MN0": 1.0}, 0.0, 2, "share 0.0 is outside"),
    ({"MN0": 1.0}, 1.0, 2, "share 1.0 is outside"),
    ({"MN0": 1.0}, -0.1, 2, "share -0.1 is outside"),
    ({"MN0": 1.0}, float("nan"), 2, "share is nan"),
    ({"MN0": 1.0}, "0.5", 2, "share '0.5' is not a number"),
    ({"MN0": 1.0}, True, 2, "share True is not a number"),
    ({"MN0": 1.0}, 0.5, 0, "most 0 is below 1"),
    ({"MN0": 1.0}, 0.5, 1.5, "most 1.5 is not an integer"),
    ({"MN0": 1.0}, 0.5, True, "most True is not an integer"),
    ({}, 0.5, 2, "not a table of at least one device"),
    ([("MN0", 1.0)], 0.5, 2, "not a table of at least one device"),
    ({"MN0": 1.0, "MP0": "2"}, 0.5, 2, "MP0 change '2' is not a number"),
    ({"MN0": 1.0, "MP0": float("inf")}, 0.5, 2, "MP0 change is inf"),
    ({"MN0": 1.0, "": 2.0}, 0.5, 2, "device '' is not a name"),
])
def test_strong_devices_refuses(changes, share, most, message):
    with pytest.raises(FlowError, match=message):
        surrogate.strong_devices(changes, share, most)


def test_pairs_of():
    assert surrogate.pairs_of(["MN0", "MN1", "MP0"]) == [("MN0", "MN1"), ("MN0", "MP0"), ("MN1", "MP0")]
    assert surrogate.pairs_of(["MN0"]) == []
    assert surrogate.pairs_of([]) == []


# Model of one entry

DEVICES = ["MN0", "MN1", "MP0"]
SCALE = [10.0, 20.0, 40.0]
# linear MN0, MN1, MP0; squares MN0, MP0; cubes MN0, MP0; products MN0*MN1, MN1*MP0
COEFFICIENTS = np.array([1.5, -0.7, 2.2, 0.3, -0.4, 0.15, 0.25, -0.6, 0.35])
INTERCEPT = 0.05


def entry_model(table="cell_rise", entry=(1, 4)):
    return EntryModel(table, entry, DEVICES, SCALE, ["MP0", "MN0"], [("MN0", "MN1"), ["MN1", "MP0"]])


def known(shifts):
    return entry_model().features(shifts) @ COEFFICIENTS + INTERCEPT


def drawn(count, seed=1):
    return np.random.default_rng(seed).uniform(-1, 1, (count, 3)) * SCALE


def test_feature_columns():
    model = entry_model()
    assert model.curved == ["MN0", "MP0"]
    assert model.pairs == [("MN0", "MN1"), ("MN1", "MP0")]
    assert model.coefficient_count == 10
    found = model.features([[5.0, -4.0, 30.0]])
    np.testing.assert_allclose(found, [[0.5, -0.2, 0.75, 0.25, 0.5625, 0.125, 0.421875, -0.1, -0.15]])


def test_fit_recovers_the_coefficients():
    shifts = drawn(40)
    model = entry_model().fit(shifts, known(shifts))
    np.testing.assert_allclose(model.coefficients, COEFFICIENTS, atol=1e-9)
    assert model.intercept == pytest.approx(INTERCEPT, abs=1e-9)
    other = drawn(5, seed=2)
    np.testing.assert_allclose(model.predict(other), known(other), atol=1e-9)


def test_fit_needs_a_row_per_coefficient():
    shifts = drawn(10)
    entry_model().fit(shifts, known(shifts))
    with pytest.raises(FlowError, match="cell_rise \\(1, 4\\): 9 runs for 10 coefficients"):
        entry_model().fit(shifts[:9], known(shifts[:9]))


def test_fit_refuses_a_device_that_never_moves():
    shifts = drawn(40)
    shifts[:, 1] = 3.0
    with pytest.raises(FlowError, match="rank"):
        entry_model().fit(shifts, known(shifts))


@pytest.mark.parametrize("where", ["shifts", "target"])
def test_fit_refuses_a_value_that_is_not_a_number(where):
    shifts = drawn(40)
    target = known(shifts)
    (shifts if where == "shifts" else target)[3] = np.nan
    with pytest.raises(FlowError, match=f"{where}\\[3.*not a finite number"):
        entry_model().fit(shifts, target)


@pytest.mark.parametrize("shifts, target, message", [
    (np.zeros((40, 2)), np.zeros(40), "shifts have shape \\(40, 2\\)"),
    (np.zeros(3), np.zeros(1), "shifts have shape \\(3,\\)"),
    (drawn(40), np.zeros(39), "target has shape \\(39,\\)"),
    (drawn(40), np.zeros((40, 1)), "target has shape \\(40, 1\\)"),
])
def test_fit_refuses_shapes(shifts, target, message):
    with pytest.raises(FlowError, match=message):
        entry_model().fit(shifts, target)


def test_unfitted_model_refuses():
    with pytest.raises(FlowError, match="has not been fitted"):
        entry_model().predict(drawn(1))
    with pytest.raises(FlowError, match="has not been fitted"):
        entry_model().record()


@pytest.mark.parametrize("change, message", [
    ({"table": "cell_delay"}, "table 'cell_delay'"),
    ({"entry": (7, 0)}, "off the 7 by 7 grid"),
    ({"devices": ["MN0", "MN0", "MP0"]}, "twice"),
    ({"scale_mv": [10.0, 20.0]}, "scale_mv must be 3 positive figures"),
    ({"scale_mv": [10.0, 0.0, 40.0]}, "scale_mv must be 3 positive figures"),
    ({"curved": ["MP1"]}, "curved device 'MP1'"),
    ({"pairs": [("MN0", "MN0")]}, "pair \\('MN0', 'MN0'\\)"),
    ({"pairs": [("MN0", "MN1", "MP0")]}, "is not two devices"),
    ({"pairs": [("MN0", "MP1")]}, "is not two devices"),
])
def test_entry_model_refuses(change, message):
    settings = {"table": "cell_rise", "entry": (1, 4), "devices": DEVICES, "scale_mv": SCALE, "curved": [], "cubed": [],
                "pairs": []} | change
    with pytest.raises(FlowError, match=message):
        EntryModel(**settings)


def fitted_record():
    shifts = drawn(40)
    return json.loads(json.dumps(entry_model().fit(shifts, known(shifts)).record()))


def test_record_round_trip():
    stored = fitted_record()
    model = EntryModel.from_record(stored)
    assert model.record() == stored
    assert (model.table, model.entry, model.devices) == ("cell_rise", (1, 4), DEVICES)
    shifts = drawn(5, seed=3)
    np.testing.assert_allclose(model.predict(shifts), known(shifts), atol=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"coefficients": [1.0] * 8}, "are not 9 coefficients"),
    ({"coefficients": [1.0] * 10}, "are not 9 coefficients"),
    ({"coefficients": "1.0"}, "are not 9 coefficients"),
    ({"coefficients": [1.0] * 8 + ["1"]}, "coefficient 8 '1' is not a number"),
    ({"intercept": None}, "intercept None is not a number"),
    ({"intercept": float("nan")}, "intercept is nan"),
    ({"pairs": [["MN0", "MP1"]]}, "pair \\['MN0', 'MP1'\\] is not two devices"),
    ({"weights": [1.0]}, "unknown key 'weights'"),
])
def test_from_record_refuses(change, message):
    with pytest.raises(FlowError, match=message):
        EntryModel.from_record(fitted_record() | change)


def test_from_record_refuses_a_missing_key():
    stored = fitted_record()
    del stored["scale_mv"]
    with pytest.raises(FlowError, match="misses 'scale_mv'"):
        EntryModel.from_record(stored)


# Model of a whole table

def linear(table, entry, devices=("MN0", "MP0")):
    """A fitted model whose shift is (row + 1) times the first device's shift in mV plus (column + 1) times
    the last's."""
    coefficients = [10.0 * (entry[0] + 1)] + [0.0] * (len(devices) - 2) + [10.0 * (entry[1] + 1)]
    return EntryModel.from_record({"table": table, "entry": list(entry), "devices": list(devices),
                                   "scale_mv": [10.0] * len(devices), "curved": [], "cubed": [], "pairs": [],
                                   "coefficients": coefficients[:len(devices)], "intercept": 0.0})


def cross_models(table="hold_fall"):
    return [linear(table, entry) for entry in surrogate.cross_entries()]


def test_table_model_predicts_through_the_rule():
    modelled, weights = surrogate.cross_matrix()
    models = cross_models()
    models[4] = linear("hold_fall", models[4].entry, ("MN0", "MN1", "MP0"))
    whole = TableModel("hold_fall", models[::-1], weights, modelled)
    devices = ["MP0", "MN1", "MN0"]
    found = whole.predict([[2.0, 5.0, 1.0], [0.0, 0.0, -1.0]], devices)
    assert found.shape == (2, 7, 7)

    # a row of the first device and a column of the second are linear in the entry, so the cross is exact
    expected = np.stack([1.0 * (ROWS + 1) + 2.0 * (COLUMNS + 1), -1.0 * (ROWS + 1)])
    np.testing.assert_allclose(found, expected, atol=1e-12)


def test_table_model_of_a_spline():
    indices = [0, 2, 4, 6]
    modelled, weights = surrogate.spline_matrix(indices)
    whole = TableModel("cell_fall", [linear("cell_fall", entry) for entry in modelled], weights, modelled)
    np.testing.assert_allclose(whole.predict([[1.0, 3.0]], ["MN0", "MP0"])[0], (ROWS + 1) + 3.0 * (COLUMNS + 1),
                               atol=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda models: models[1:], "models are at"),
    (lambda models: models + [linear("hold_fall", (0, 0))], "models are at"),
    (lambda models: models + [models[0]], "models are at"),
    (lambda models: models[:-1] + [linear("hold_fall", (0, 0))], "models are at"),
    (lambda models: models[:-1] + [linear("hold_rise", models[-1].entry)], "a model of hold_rise"),
])
def test_table_model_refuses_models(change, message):
    modelled, weights = surrogate.cross_matrix()
    with pytest.raises(FlowError, match=message):
        TableModel("hold_fall", change(cross_models()), weights, modelled)


def test_table_model_refuses_weights_of_another_rule():
    modelled, _ = surrogate.cross_matrix()
    _, weights = surrogate.spline_matrix([0, 2, 4, 6])
    with pytest.raises(FlowError, match="the rule has 16 modelled entries, not 13"):
        TableModel("hold_fall", cross_models(), weights, modelled)


def test_table_model_refuses_shifts_lacking_a_device():
    modelled, weights = surrogate.cross_matrix()
    whole = TableModel("hold_fall", cross_models(), weights, modelled)
    with pytest.raises(FlowError, match="hold_fall: shifts lack device MP0"):
        whole.predict([[1.0, 2.0]], ["MN0", "MN1"])
    with pytest.raises(FlowError, match="not a finite number"):
        whole.predict([[1.0, np.nan]], ["MN0", "MP0"])


def test_a_spline_on_values_needs_the_axes():
    with pytest.raises(FlowError, match="needs the table's axes"):
        surrogate.rule_matrix({"rule": "spline", "indices": [0, 2, 4, 6], "on": "value"})


def test_curved_devices_must_be_a_list():
    with pytest.raises(FlowError, match="must be lists"):
        surrogate.EntryModel("cell_rise", (3, 3), ["M", "N"], [1.0, 1.0], "MN", [])


def test_neighbour_rule_keeps_every_seen_entry_and_crosses_the_unseen_ones():
    modelled, weights = surrogate.rule_matrix({"rule": "neighbours"})
    assert len(modelled) == 47 and not set(modelled) & set(surrogate.UNSEEN_ENTRIES)
    rows, columns = np.meshgrid(np.arange(7.0), np.arange(7.0), indexing="ij")

    # separable in the two indices, corners all differ: exact at both unseen entries, off the grid of the
    # modelled entries in both axes, and (5, 1) and (1, 5) each lie in the last interval of one axis
    table = 3.0 + rows ** 2 - 0.4 * rows ** 3 + 2.0 * np.exp(0.3 * columns)
    values = np.array([[table[entry] for entry in modelled]])
    joined = surrogate.join(weights, values)[0]
    assert np.allclose(joined, table, atol=1e-12)

    # the four crosses cancel a product of the indices, but not one of their squares
    bumped = table + 0.1 * rows * columns
    joined = surrogate.join(weights, np.array([[bumped[entry] for entry in modelled]]))[0]
    assert np.allclose(joined, bumped, atol=1e-12)
    bumped = table + 0.1 * rows ** 2 * columns ** 2
    joined = surrogate.join(weights, np.array([[bumped[entry] for entry in modelled]]))[0]
    assert joined[1, 5] == pytest.approx(bumped[1, 5] - 0.1)
    assert joined[5, 1] == pytest.approx(bumped[5, 1] - 0.1)


def test_neighbour_rule_needs_modelled_neighbours():
    with pytest.raises(FlowError, match="lacks the modelled neighbour"):
        surrogate.neighbour_matrix(unseen=((1, 5), (2, 5)))
    with pytest.raises(FlowError, match="lacks the modelled neighbour"):
        surrogate.neighbour_matrix(unseen=((0, 3),))
    with pytest.raises(FlowError, match="unknown key"):
        surrogate.rule_matrix({"rule": "neighbours", "indices": [0, 6]})


def test_prediction_term_by_term_equals_the_feature_matrix():
    rng = np.random.default_rng(9)
    model = EntryModel("cell_rise", (2, 3), ["M0", "M1", "M2", "M3"], [40.0, 30.0, 20.0, 10.0], ["M2", "M0"],
                       [("M0", "M2"), ("M1", "M3")], ["M2"])
    shifts = rng.uniform(-5, 40, (60, 4))
    model.fit(shifts, rng.normal(0, 1, 60))
    assert model.cubed == ["M2"] and model.curved == ["M0", "M2"]
    direct = model.features(shifts) @ model.coefficients + model.intercept
    assert np.allclose(model.predict(shifts), direct, rtol=0, atol=1e-12)
    with pytest.raises(FlowError, match="shape"):
        model.predict(shifts[:, :3])
