import copy
import json
import math

import numpy as np
import pytest
from scipy import stats

from ilex import FlowError
from ilex.surrogate import (PER_COEFFICIENT, SCREENING_ENTRIES, TABLES, TAIL_BAND, TRAINING_ENTRIES, UNSEEN_ENTRIES,
                            TableModel, active_devices, check_record, design, entry_spread, features, fit_tables,
                            read_records, scaled, table_class, training_count, training_draws)

DEVICES = ["MN0", "MN1", "MP0", "MP1"]


# Tables and entries

def test_table_classes():
    assert [table_class(table) for table in TABLES] == ["delay"] * 4 + ["constraint"] * 4
    with pytest.raises(FlowError, match="table 'cell_delay'"):
        table_class("cell_delay")


@pytest.mark.parametrize("index, value", [(0, -1.0), (3, 0.0), (6, 1.0), (1, -2 / 3), (np.int64(5), 2 / 3)])
def test_scaled(index, value):
    assert scaled(index) == pytest.approx(value, abs=1e-15)


@pytest.mark.parametrize("index, message", [(7, "outside 0 to 6"), (-1, "outside 0 to 6"), (3.0, "not an integer"),
                                            (True, "not an integer"), (None, "not an integer")])
def test_scaled_refuses(index, message):
    with pytest.raises(FlowError, match=message):
        scaled(index)


def test_entries_lie_on_the_grid():
    assert len(set(TRAINING_ENTRIES)) == 9
    assert {scaled(i) for i, _ in TRAINING_ENTRIES} == {-1.0, 0.0, 1.0}
    assert set(SCREENING_ENTRIES) <= set(TRAINING_ENTRIES)
    assert not set(UNSEEN_ENTRIES) & set(TRAINING_ENTRIES)


# Screening

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_active_devices_against_the_largest_of_either_sign(order):
    # the largest change is negative and sits first or last
    devices = [("MN0", -10.0), ("MN1", 2.0 * (1 + 1e-12)), ("MP0", 2.0 * (1 - 1e-12))]
    changes = dict(devices[index] for index in order)
    assert active_devices({"cell_rise": changes}, 0.2) == {"cell_rise": [name for name in changes if name != "MP0"]}


def test_active_devices_at_exactly_the_share():
    assert active_devices({"hold_fall": {"MN0": 4.0, "MP0": -1.0}}, 0.25) == {"hold_fall": ["MN0", "MP0"]}


def test_active_devices_per_table():
    active = active_devices({"cell_rise": {"MN0": 1.0, "MP0": 5.0}, "setup_fall": {"MN0": 5.0, "MP0": 1.0}}, 0.5)
    assert active == {"cell_rise": ["MP0"], "setup_fall": ["MN0"]}


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, math.nan, None, True])
def test_active_devices_share_limits(share):
    with pytest.raises(FlowError, match="share"):
        active_devices({"cell_rise": {"MN0": 1.0}}, share)


@pytest.mark.parametrize("share", [1e-300, np.nextafter(1.0, 0.0)])
def test_active_devices_share_just_inside(share):
    assert active_devices({"cell_rise": {"MN0": 1.0, "MP0": 0.0}}, share)["cell_rise"] == ["MN0"]


@pytest.mark.parametrize("sensitivities, message", [
    ({"cell_rise": {"MN0": 0.0, "MP0": -0.0}}, "by 0 ps"),
    ({"cell_rise": {"MN0": 1.0, "MP0": math.nan}}, "cell_rise MP0 change is nan"),
    ({"cell_rise": {"MN0": 1.0, "MP0": "1"}}, "cell_rise MP0 change '1'"),
    ({"cell_rise": {}}, "cell_rise: sensitivities"),
    ({"cell_delay": {"MN0": 1.0}}, "table 'cell_delay'"),
    ({}, "sensitivities"),
])
def test_active_devices_refuses(sensitivities, message):
    with pytest.raises(FlowError, match=message):
        active_devices(sensitivities, 0.1)


# Model

def synthetic(count, devices, seed):
    generator = np.random.default_rng(seed)
    shifts = generator.uniform(10.0, 60.0, (count, devices))
    entries = [TRAINING_ENTRIES[run % len(TRAINING_ENTRIES)] for run in range(count)]
    x = np.array([scaled(i) for i, _ in entries])
    y = np.array([scaled(j) for _, j in entries])
    coefficients = generator.uniform(-0.1, 0.1, 3 * devices + 5)
    return shifts, x, y, features(shifts, x, y) @ coefficients + 0.7, coefficients


def test_feature_columns():
    shifts = np.array([[2.0, 5.0]])
    assert np.array_equal(features(shifts, [0.5], [-1.0]),
                          [[2.0, 1.0, -2.0, 5.0, 2.5, -5.0, 0.5, -1.0, 0.25, 1.0, -0.5]])


def test_model_recovers_known_coefficients():
    shifts, x, y, target, coefficients = synthetic(90, 3, 4)
    model = TableModel("setup_rise", ["MN0", "MN1", "MP0"]).fit(shifts, x, y, target)
    assert model.coefficient_count == 15
    assert model.coefficients == pytest.approx(coefficients, rel=1e-9, abs=1e-12)
    assert model.intercept == pytest.approx(0.7, rel=1e-9)
    assert model.predict(shifts, x, y) == pytest.approx(target, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("extra, passes", [(-1, False), (0, True)])
def test_fit_needs_three_rows_per_coefficient(extra, passes):
    rows = PER_COEFFICIENT * 12 + extra
    shifts, x, y, target, _ = synthetic(rows, 2, 5)
    model = TableModel("cell_fall", ["MN0", "MP0"])
    if passes:
        model.fit(shifts, x, y, target)
    else:
        with pytest.raises(FlowError, match="35 rows for 12 coefficients"):
            model.fit(shifts, x, y, target)


@pytest.mark.parametrize("name", ["shifts", "x", "target"])
def test_fit_refuses_non_finite(name):
    shifts, x, y, target, _ = synthetic(45, 2, 5)
    arguments = dict(shifts=shifts, x=x, y=y, target=target)
    arguments[name] = arguments[name].copy()
    arguments[name].flat[7] = math.inf
    with pytest.raises(FlowError, match=f"{name}.* is inf"):
        TableModel("cell_fall", ["MN0", "MP0"]).fit(**arguments)


def test_fit_refuses_a_device_that_never_varies():
    shifts, x, y, target, _ = synthetic(45, 2, 5)
    shifts[:, 1] = 30.0
    with pytest.raises(FlowError, match="rank"):
        TableModel("cell_fall", ["MN0", "MP0"]).fit(shifts, x, y, target)


def test_predict_refuses_other_devices_and_an_unfitted_model():
    shifts, x, y, target, _ = synthetic(45, 2, 5)
    model = TableModel("cell_fall", ["MN0", "MP0"])
    with pytest.raises(FlowError, match="not been fitted"):
        model.predict(shifts, x, y)
    model.fit(shifts, x, y, target)
    with pytest.raises(FlowError, match="shifts have 3 devices"):
        model.predict(np.hstack([shifts, shifts[:, :1]]), x, y)


def test_record_round_trip():
    shifts, x, y, target, _ = synthetic(45, 2, 6)
    model = TableModel("hold_rise", ["MN1", "MP1"]).fit(shifts, x, y, target)
    again = TableModel.from_record(json.loads(json.dumps(model.record())))
    assert (again.table, again.devices, again.coefficient_count) == ("hold_rise", ["MN1", "MP1"], 12)
    assert np.array_equal(again.coefficients, model.coefficients)
    assert again.intercept == model.intercept
    assert np.array_equal(again.predict(shifts, x, y), model.predict(shifts, x, y))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("intercept"), "misses 'intercept'"),
    (lambda record: record.pop("devices"), "misses 'devices'"),
    (lambda record: record["coefficients"].pop(), "10 coefficients"),
    (lambda record: record["coefficients"].append(0.0), "12 coefficients"),
    (lambda record: record["coefficients"].__setitem__(3, math.nan), "coefficient 3 is nan"),
    (lambda record: record["coefficients"].__setitem__(3, "0.1"), "coefficient 3 '0.1'"),
    (lambda record: record.__setitem__("intercept", math.inf), "intercept is inf"),
    (lambda record: record.__setitem__("table", "cell_delay"), "table 'cell_delay'"),
    (lambda record: record.__setitem__("devices", []), "devices"),
    (lambda record: record.__setitem__("scale", 1.0), "unknown key 'scale'"),
])
def test_from_record_refuses(change, message):
    shifts, x, y, target, _ = synthetic(45, 2, 6)
    record = TableModel("hold_rise", ["MN1", "MP1"]).fit(shifts, x, y, target).record()
    change(record)
    with pytest.raises(FlowError, match=message):
        TableModel.from_record(record)


# Training plan

@pytest.mark.parametrize("devices, entries, count", [
    (6, 9, 72),   # 24 coefficients, 72 runs
    (7, 9, 81),   # 27 coefficients, 81 runs
    (6, 5, 75),   # 72 runs, rounded up
    (6, 7, 77),
    (6, 1, 72),
])
def test_training_count_rounds_up_to_the_entries(devices, entries, count):
    active = {"cell_rise": DEVICES[:1], "hold_fall": [f"M{index}" for index in range(devices)]}
    assert training_count(active, entries) == count


def test_training_count_takes_the_largest_table_in_either_order():
    small, large = ("cell_rise", ["MN0"]), ("setup_rise", DEVICES)
    assert training_count(dict([small, large])) == training_count(dict([large, small])) == 54


@pytest.mark.parametrize("active, entries, message", [
    ({}, 9, "active devices"),
    ({"cell_rise": []}, 9, "devices"),
    ({"cell_delay": ["MN0"]}, 9, "table 'cell_delay'"),
    ({"cell_rise": ["MN0"]}, 0, "entries 0 is below 1"),
    ({"cell_rise": ["MN0"]}, 9.0, "entries 9.0"),
])
def test_training_count_refuses(active, entries, message):
    with pytest.raises(FlowError, match=message):
        training_count(active, entries)


def test_entry_spread():
    runs = entry_spread(18, TRAINING_ENTRIES)
    assert runs[:9] == runs[9:] == list(TRAINING_ENTRIES)
    with pytest.raises(FlowError, match="19 runs do not spread evenly over 9 entries"):
        entry_spread(19, TRAINING_ENTRIES)
    with pytest.raises(FlowError, match="off the 7 by 7 grid"):
        entry_spread(2, [(0, 0), (0, 7)])


# Training draws

def pooled_draws():
    generator = np.random.default_rng(21)
    return np.column_stack([generator.gamma(8.0, 4.6e-3, 4000), generator.normal(0.02, 0.01, 4000),
                            generator.gamma(1.5, 4.6e-3, 4000)])


VARIED = np.array([True, False, True])


def test_training_draws_follow_the_seed():
    pooled = pooled_draws()
    first = training_draws(pooled, VARIED, 90, 0.2, 8)
    assert np.array_equal(first, training_draws(pooled, VARIED, 90, 0.2, 8))
    assert not np.array_equal(first, training_draws(pooled, VARIED, 90, 0.2, 9))


def test_training_draws_stay_within_the_pooled_range_and_hold_unvaried_at_the_mean():
    pooled = pooled_draws()
    draws = training_draws(pooled, VARIED, 900, 0.3, 2)
    assert draws.shape == (900, 3)
    assert np.all((draws >= pooled.min(axis=0)) & (draws <= pooled.max(axis=0)))
    assert np.all(draws[:, 1] == pooled[:, 1].mean())


def test_tail_rows_lie_beyond_the_band():
    pooled = pooled_draws()
    draws = training_draws(pooled, VARIED, 1000, 0.3, 2)
    tails = draws[:300, VARIED]
    lower = np.quantile(pooled[:, VARIED], TAIL_BAND, axis=0)
    upper = np.quantile(pooled[:, VARIED], 1 - TAIL_BAND, axis=0)
    below, above = tails <= lower, tails >= upper
    assert np.all(below | above)
    # a fair coin per device and row, 300 throws at z = 3.29
    assert np.all(np.abs(below.mean(axis=0) - 0.5) <= 3.29 * math.sqrt(0.25 / 300))


def test_spread_rows_follow_the_pooled_marginals():
    pooled = pooled_draws()
    draws = training_draws(pooled, VARIED, 5000, 0.1, 3)
    for device in np.flatnonzero(VARIED):
        assert stats.ks_2samp(draws[500:, device], pooled[:, device]).statistic < 0.01
        # the tail rows alone are far from the marginal
        assert stats.ks_2samp(draws[:500, device], pooled[:, device]).statistic > 0.4


def test_spread_rows_take_one_stratum_each():
    # on an evenly spaced column the quantile is the level itself
    pooled = np.column_stack([np.linspace(0.0, 1.0, 1001), np.linspace(0.0, 1.0, 1001)])
    draws = training_draws(pooled, np.array([True, True]), 40, 0.25, 6)
    for device in range(2):
        strata = np.floor(draws[10:, device] * 30).astype(int)
        assert sorted(strata) == list(range(30))
    assert not np.array_equal(draws[10:, 0], draws[10:, 1])
    tails = draws[:10]
    assert np.all((tails <= TAIL_BAND + 1e-12) | (tails >= 1 - TAIL_BAND - 1e-12))


@pytest.mark.parametrize("change, passes", [
    (dict(tail_share=0.0), True), (dict(tail_share=-1e-12), False),
    (dict(tail_share=np.nextafter(1.0, 0.0)), True), (dict(tail_share=1.0), False),
    (dict(count=1), True), (dict(count=0), False),
    (dict(pooled=np.zeros((2, 3)) + [[0.0], [1.0]]), True), (dict(pooled=np.zeros((1, 3))), False),
    (dict(band=1e-300), True), (dict(band=0.0), False),
    (dict(band=np.nextafter(0.5, 0.0)), True), (dict(band=0.5), False),
])
def test_training_draws_limits(change, passes):
    arguments = dict(pooled=pooled_draws(), varied=VARIED, count=10, tail_share=0.2, seed=1)
    arguments.update(change)
    if passes:
        assert training_draws(**arguments).shape == (arguments["count"], 3)
    else:
        with pytest.raises(FlowError):
            training_draws(**arguments)


@pytest.mark.parametrize("change, message", [
    (dict(pooled=[[0.0, math.nan, 0.0], [1.0, 1.0, 1.0]]), r"pooled\[0, 1\] is nan"),
    (dict(pooled=np.zeros(4)), "pooled draws have shape"),
    (dict(pooled="draws"), "pooled 'draws' is not numeric"),
    (dict(varied=np.array([1, 0, 1])), "not a mask of 3 booleans"),
    (dict(varied=np.array([True, False])), "not a mask of 3 booleans"),
    (dict(varied=np.zeros(3, dtype=bool)), "marks no device"),
    (dict(count=2.0), "count 2.0"),
    (dict(tail_share=None), "tail share None"),
    (dict(seed=-1), "seed -1"),
    (dict(seed=None), "seed None"),
])
def test_training_draws_refuse(change, message):
    arguments = dict(pooled=pooled_draws(), varied=VARIED, count=10, tail_share=0.2, seed=1)
    arguments.update(change)
    with pytest.raises(FlowError, match=message):
        training_draws(**arguments)


# Run records

def run_record(kind="training", entry=(0, 6), shifts=None, change=None):
    shifts = shifts if shifts is not None else {device: 30.0 + index for index, device in enumerate(DEVICES)}
    fresh = {table: 20.0 + index for index, table in enumerate(TABLES)}
    aged = {table: value + (change or 1.5) for table, value in fresh.items()}
    return {"kind": kind, "entry": list(entry), "shifts_mv": dict(shifts), "aged_ps": aged, "fresh_ps": fresh}


def test_good_record_passes():
    check_record(run_record(), DEVICES)
    check_record(run_record("screening", (3, 3)), DEVICES)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("aged_ps"), "misses 'aged_ps'"),
    (lambda record: record.pop("entry"), "misses 'entry'"),
    (lambda record: record.__setitem__("seed", 3), "unknown key 'seed'"),
    (lambda record: record.__setitem__("kind", "confirmation"), "kind 'confirmation'"),
    (lambda record: record.__setitem__("entry", [7, 0]), r"entry \[7, 0\] is off the 7 by 7 grid"),
    (lambda record: record.__setitem__("entry", [0, -1]), "off the 7 by 7 grid"),
    (lambda record: record.__setitem__("entry", [0]), "not a pair"),
    (lambda record: record.__setitem__("entry", [0.0, 1]), "off the 7 by 7 grid"),
    (lambda record: record["shifts_mv"].pop("MP1"), "shifts_mv misses device 'MP1'"),
    (lambda record: record["shifts_mv"].__setitem__("MP9", 1.0), "shifts_mv has an unknown device 'MP9'"),
    (lambda record: record["shifts_mv"].__setitem__("MN0", "30"), "shifts_mv MN0 '30' is not a number"),
    (lambda record: record["shifts_mv"].__setitem__("MN0", None), "shifts_mv MN0 None"),
    (lambda record: record["shifts_mv"].__setitem__("MN0", True), "shifts_mv MN0 True"),
    (lambda record: record["aged_ps"].pop("hold_fall"), "aged_ps misses table 'hold_fall'"),
    (lambda record: record["fresh_ps"].pop("cell_rise"), "fresh_ps misses table 'cell_rise'"),
    (lambda record: record["fresh_ps"].__setitem__("cell_delay", 1.0), "unknown table 'cell_delay'"),
    (lambda record: record["aged_ps"].__setitem__("setup_rise", math.nan), "aged_ps setup_rise is nan"),
    (lambda record: record["fresh_ps"].__setitem__("cell_fall", -math.inf), "fresh_ps cell_fall is -inf"),
    (lambda record: record.__setitem__("fresh_ps", [1.0]), "fresh_ps"),
])
def test_garbled_record_fails(change, message):
    record = run_record()
    change(record)
    with pytest.raises(FlowError, match=message):
        check_record(record, DEVICES)


def test_read_records(tmp_path):
    path = tmp_path / "runs.json"
    records = [run_record("screening", (3, 3)), run_record()]
    path.write_text(json.dumps(records))
    assert read_records(path, DEVICES) == records

    broken = copy.deepcopy(records)
    del broken[1]["fresh_ps"]["hold_rise"]
    path.write_text(json.dumps(broken))
    with pytest.raises(FlowError, match="record 1: fresh_ps misses table 'hold_rise'"):
        read_records(path, DEVICES)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"), ("[{", "not valid JSON"), ("[]", "at least one run record"),
    ("{}", "at least one run record"),
])
def test_read_records_refuses(tmp_path, text, message):
    path = tmp_path / "runs.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FlowError, match=message):
        read_records(path, DEVICES)


def test_design_of_one_table():
    records = [run_record("screening", (3, 3), change=2.0), run_record("training", (6, 0), change=-0.5)]
    records[1]["aged_ps"]["hold_rise"] += 1.0
    shifts, x, y, target = design(records, "hold_rise", ["MP1", "MN0"])
    assert np.array_equal(shifts, [[33.0, 30.0], [33.0, 30.0]])
    assert np.array_equal(x, [0.0, 1.0]) and np.array_equal(y, [0.0, -1.0])
    assert target == pytest.approx([2.0, 0.5], abs=1e-12)
    with pytest.raises(FlowError, match="shifts_mv misses 'MP7'"):
        design(records, "hold_rise", ["MP7"])


def test_fit_tables_on_screening_and_training_records():
    generator = np.random.default_rng(12)
    truth = {table: generator.uniform(-0.05, 0.05, 9) for table in TABLES[:2]}
    active = {"cell_rise": ["MN0"], "cell_fall": ["MP0"]}
    entries = list(SCREENING_ENTRIES) + entry_spread(training_count(active), TRAINING_ENTRIES)

    records = []
    for run, entry in enumerate(entries):
        shifts = dict(zip(DEVICES, generator.uniform(10.0, 60.0, len(DEVICES))))
        record = run_record("screening" if run < 2 else "training", entry, shifts)
        for table, devices in active.items():
            row = features([[shifts[devices[0]]]], [scaled(entry[0])], [scaled(entry[1])])[0]
            record["aged_ps"][table] = record["fresh_ps"][table] + row @ truth[table][:8] + truth[table][8]
        records.append(record)

    models = fit_tables(records, active)
    assert list(models) == ["cell_rise", "cell_fall"]
    for table, model in models.items():
        assert model.devices == active[table]
        assert np.append(model.coefficients, model.intercept) == pytest.approx(truth[table], rel=1e-8, abs=1e-12)
