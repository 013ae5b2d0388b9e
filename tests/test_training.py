import json

import numpy as np
import pytest

from ilex import FlowError, spice, surrogate
from ilex.ageing import aged, fitting, record as records, recheck, training

CELL = "DFFHQNx1_ASAP7_75t_R"
PS = 1e-12


# A stand-in simulator with a known shift: separable in the delay tables' two indices and a quadratic in the
# constraint tables' positions, so that both joining rules rebuild it exactly. Three devices are curved and
# one pair interacts; the model form holds it exactly.

def truth(table, index, shifts_mv):
    row, column = index
    weights = np.linspace(2.0, 0.2, len(shifts_mv))
    first, second, third = shifts_mv[:3]
    base = weights @ shifts_mv + 0.002 * first ** 2 + 2e-5 * second ** 3 + 0.004 * first * second
    if surrogate.table_class(table) == "delay":
        return base * (1 + 0.1 * row) + 0.03 * third * column
    return base * (1 + 0.05 * row + 0.01 * row * column + 0.02 * column ** 2) - 0.01 * third * row


class StandIn:
    def __init__(self, fresh):
        self.fresh = fresh
        self.calls = 0

    def measure(self, folder, vector, description, points, predicted, tables=aged.TABLES):
        values = {}
        for entry in points:
            values[entry.index] = {table: (self.fresh[table][entry.index] + truth(table, entry.index, vector * 1e3))
                                   * PS for table in tables}
            if any(table in aged.CONSTRAINT_TABLES for table in tables):
                for table in aged.CONSTRAINT_TABLES:
                    if not np.isfinite(predicted[entry.index][table]):
                        raise FlowError("a constraint run came without a start")
        self.calls += 1
        return {"values": values, "delay_runs": 1, "constraint_transients": 2, "captures": 4}


def in_process(jobs, root, count, label=None):
    found = []
    for function, arguments in jobs:
        try:
            found.append((function(root, *arguments), None, 0.5))
        except FlowError as error:
            found.append((None, str(error), 0.5))
    return found


@pytest.fixture
def study(ci_config, tmp_path, monkeypatch, kit_available):
    """A build folder with fresh tables, an ageing record and draw sets, and the stand-in simulator."""
    config = ci_config
    config["surrogate"]["record"] = str(tmp_path / "record-{cell}-{corner}.npz")
    # the stand-in's setup and hold are a polynomial in the index positions
    config["surrogate"]["constraint_rule"] = config["surrogate"]["constraint_options"]["subset-5"]
    build = tmp_path / "build"
    generator = np.random.default_rng(3)
    rows, columns = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    fresh = {table: 20.0 + number + 3.0 * rows + 2.0 * columns + 0.1 * rows * columns
             for number, table in enumerate(surrogate.TABLES)}
    (build / "fresh" / "tt").mkdir(parents=True)
    (build / "fresh" / "tt" / f"{CELL}.json").write_text(json.dumps(
        {"tables_ps": {table: values.tolist() for table, values in fresh.items()}}))

    from ilex.characterise import bench as benches
    netlist, _ = benches.netlists(config, CELL)
    devices = [device.name for device in netlist.devices]
    sets = {f"gated-idle|held {held}|{method}": np.abs(generator.normal(0.01, 0.006, (400, len(devices))))
            for held in (0, 1) for method in ("cpe", "normal")}
    pooled = np.vstack(list(sets.values()))
    low, high = pooled.min(axis=0), pooled.max(axis=0)
    spread = high - low
    ageing = {"configurations": {"gated-idle": {"cases": {f"held {held}": {"devices": {
        device: {"shift_mv": 10.0, "eta_mv": 1.0, "n_t": 10.0} for device in devices}} for held in (0, 1)}}},
        "training_box": {device: {"low_mv": (low[number] - 0.1 * spread[number]) * 1e3,
                                  "high_mv": (high[number] + 0.1 * spread[number]) * 1e3}
                         for number, device in enumerate(devices)}}
    (build / "ageing" / "tt").mkdir(parents=True)
    (build / "ageing" / "tt" / f"{CELL}.json").write_text(json.dumps(ageing))
    np.savez(build / "ageing" / "tt" / f"{CELL}-draws.npz", **sets)

    stand_in = StandIn({table: values for table, values in fresh.items()})
    monkeypatch.setattr(aged, "measure", stand_in.measure)
    monkeypatch.setattr(spice, "run_all", in_process)
    monkeypatch.setattr(training.Setting, "bench_with", lambda self, vector: np.asarray(vector, dtype=float))
    ageing_paths = [str(path) for path in config["ageing"]]
    return config, stand_in, devices, sets, ageing_paths


def test_training_and_fit_recover_a_known_shift(study):
    config, stand_in, devices, sets, ageing_paths = study
    path = training.train(config, "tt", CELL, ageing_paths)
    assert path.stat().st_size < records.LIMIT_BYTES
    meta, vectors, arrays = records.read(path)
    assert meta["commit"] and meta["devices"] == devices
    for device in devices:
        low, high = meta["designed_range_mv"][device]
        assert low < high

    fitted_path = fitting.fit(config, "tt", CELL, ageing_paths)
    models, fitted = fitting.load(fitted_path)
    assert fitted["delay_rule_worst_ps"] < 1e-6

    # every entry, the unseen ones too, for draws the fit never saw
    draws = np.vstack([values[:5] for values in sets.values()]) * 1e3
    for table, model in models.items():
        predicted = model.predict(draws, devices)
        for index in surrogate.UNSEEN_ENTRIES + ((0, 0), (6, 6), (3, 3)):
            expected = [truth(table, index, row) for row in draws]
            assert np.allclose(predicted[:, index[0], index[1]], expected, atol=1e-6), (table, index)


def test_training_goes_on_where_it_stopped(study):
    config, stand_in, devices, sets, ageing_paths = study
    training.train(config, "tt", CELL, ageing_paths)
    first = stand_in.calls
    training.train(config, "tt", CELL, ageing_paths)
    assert first > 0 and stand_in.calls == first


def test_fit_refuses_another_digest_or_a_draw_past_the_designed_range(study, tmp_path):
    config, _, devices, sets, ageing_paths = study
    path = training.train(config, "tt", CELL, ageing_paths)

    # eta_area doubled in a copy of the ageing configuration
    edited = tmp_path / "gated-idle.toml"
    text = open(ageing_paths[-1]).read()
    edited.write_text(text.replace("eta_area = 6440.0", "eta_area = 12880.0"))
    with pytest.raises(FlowError, match="other ageing configurations or kit files"):
        fitting.fit(config, "tt", CELL, ageing_paths[:-1] + [str(edited)])

    # one draw moved just past its device's designed range
    meta, _, _ = records.read(path)
    draws_path = tmp_path / "build" / "ageing" / "tt" / f"{CELL}-draws.npz"
    moved = dict(sets)
    key = next(iter(moved))
    moved[key] = moved[key].copy()
    moved[key][7, 2] = meta["designed_range_mv"][devices[2]][1] * 1e-3 + 1e-6
    np.savez(draws_path, **moved)
    with pytest.raises(FlowError, match=f"1 current draws of {devices[2]} lie outside"):
        fitting.fit(config, "tt", CELL, ageing_paths)

    # and one just inside passes
    moved[key][7, 2] = meta["designed_range_mv"][devices[2]][1] * 1e-3 - 1e-6
    np.savez(draws_path, **moved)
    fitting.fit(config, "tt", CELL, ageing_paths)


def test_garbled_or_missing_record_fails(study, tmp_path):
    config, _, _, _, ageing_paths = study
    with pytest.raises(FlowError, match="not found"):
        records.read(tmp_path / "none.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a record")
    with pytest.raises(FlowError, match="not a training record"):
        records.read(garbled)
    path = training.train(config, "tt", CELL, ageing_paths)
    with np.load(path) as stored:
        found = {key: stored[key] for key in stored.files}
    found["aged_ps"] = found["aged_ps"].copy()
    found["aged_ps"][3, 1] = np.nan
    np.savez(garbled, **found)
    with pytest.raises(FlowError, match="aged_ps holds a value that is not a number"):
        records.read(garbled)
    del found["transients"]
    np.savez(garbled, **found)
    with pytest.raises(FlowError, match="has no transients"):
        records.read(garbled)


def test_record_past_its_size_limit_is_refused(monkeypatch, study):
    config, _, _, _, ageing_paths = study
    monkeypatch.setattr(records, "LIMIT_BYTES", 1000)
    with pytest.raises(FlowError, match="past its limit of 1000"):
        training.train(config, "tt", CELL, ageing_paths)


def test_recheck_against_the_record(study):
    config, stand_in, devices, _, ageing_paths = study
    training.train(config, "tt", CELL, ageing_paths)
    found = recheck.run(config, "tt", CELL)
    assert len(found) == 2 * config["surrogate"]["rechecks"] * 4
    assert all(item.passed for item in found)
    assert {surrogate.table_class(item.table) for item in found} == {"delay", "constraint"}


@pytest.mark.parametrize("change, passed", [(0.0177, True), (-0.0177, True), (0.0179, False), (-0.0179, False)])
def test_recheck_bound_is_the_noise_floor(change, passed):
    item = recheck.Recheck(0, "sampled", (3, 3), "cell_rise", 50.0, 50.0 + change, 0.0178)
    assert item.passed == passed


def test_check_draws_come_from_each_set_in_turn():
    sets = {"a|x|cpe": np.arange(300.0).reshape(100, 3), "b|x|normal": -np.arange(300.0).reshape(100, 3),
            "mean": np.zeros((2, 3))}
    found = training.check_draws(sets, 3)
    assert found[0].sum() > 0 and found[1].sum() < 0 and found[2].sum() > 0
    # the draw nearest the 99th percentile of the summed shift
    assert found[0][0] == 294.0


def test_levels_rise_from_the_box_edges():
    pooled = np.array([[0.0, 1.0], [1.0, 3.0], [2.0, 5.0], [3.0, 7.0]])
    found = training.levels(pooled, (np.array([-0.3, 0.4]), np.array([3.3, 7.6])), [0.5])
    assert np.allclose(found, [[-0.3, 1.5, 3.3], [0.4, 4.0, 7.6]])
    with pytest.raises(FlowError, match="do not rise"):
        training.levels(pooled, (np.array([2.0, 0.4]), np.array([3.3, 7.6])), [0.5])


def test_movers_take_either_screening_entry():
    changes = [{"setup_rise": {"M0": 10.0, "M1": 0.4, "M2": 0.6}},
               {"setup_rise": {"M0": -1.0, "M1": 0.2, "M2": 0.01}}]
    # M1 is 20 % of the largest at the second entry, M2 6 % at the first
    assert training.movers(changes, 0.05) == {"M0", "M1", "M2"}
    assert training.movers(changes, 0.07) == {"M0", "M1"}


def test_montecarlo_and_direct_runs_against_the_stand_in(study, monkeypatch):
    from ilex import montecarlo
    from ilex.ageing import direct

    config, stand_in, devices, _, ageing_paths = study
    config["direct"]["tables"] = list(surrogate.TABLES)
    training.train(config, "tt", CELL, ageing_paths)
    fitting.fit(config, "tt", CELL, ageing_paths)

    path, missed = montecarlo.run(config, "tt", CELL)
    record = json.loads(path.read_text())
    assert not missed and len(record["runs"]) == 50 * 8
    assert path.with_suffix(".png").read_bytes().startswith(b"\x89PNG")
    assert all(item["worst_ps"] < 1e-6 for item in record["shift"].values())
    path, missed = direct.run(config, "tt", CELL)
    assert not missed and json.loads(path.read_text())["ngspice"]["runs"] == 2 * 49 * 2

    # the simulator moves cell_rise by 40 ps at (5, 1) only, past 5 % of every aged value there
    measure = stand_in.measure

    def moved(folder, vector, description, points, predicted, tables=aged.TABLES):
        found = measure(folder, vector, description, points, predicted, tables)
        if (5, 1) in found["values"] and "cell_rise" in found["values"][(5, 1)]:
            found["values"][(5, 1)]["cell_rise"] += 40 * PS
        return found

    monkeypatch.setattr(aged, "measure", moved)
    _, missed = montecarlo.run(config, "tt", CELL)
    assert len(missed) == 50 and {(item.table, item.entry) for item in missed} == {("cell_rise", (5, 1))}
    _, missed = direct.run(config, "tt", CELL)
    assert len(missed) == 2 and {(item.table, item.entry) for item in missed} == {("cell_rise", (5, 1))}


def test_a_failed_level_run_is_kept_out_of_the_fit(study, monkeypatch):
    config, stand_in, devices, _, ageing_paths = study
    measure = stand_in.measure

    # the first device at its highest level does not capture at one constraint entry
    def failing(folder, vector, description, points, predicted, tables=aged.TABLES):
        if (points[0].index == (2, 4) and "setup_rise" in tables and vector[0] > 0
                and np.count_nonzero(vector) == 1 and vector[0] * 1e3 > levels_mv[1]):
            raise FlowError("QN was at 0.7 V before capture 0")
        return measure(folder, vector, description, points, predicted, tables)

    levels_mv = []
    original = training.levels

    def levels(pooled, box, quantiles):
        found = original(pooled, box, quantiles)
        levels_mv[:] = list(found[0] * 1e3)
        return found

    monkeypatch.setattr(training, "levels", levels)
    monkeypatch.setattr(aged, "measure", failing)
    path = training.train(config, "tt", CELL, ageing_paths)
    meta, _, _ = records.read(path)
    assert len(meta["failed_runs"]) == 1
    assert meta["failed_runs"][0]["entry"] == [2, 4] and "capture 0" in meta["failed_runs"][0]["error"]

    models, _ = fitting.load(fitting.fit(config, "tt", CELL, ageing_paths))
    at_entry = {model.entry: model for model in models["setup_rise"].models}
    assert devices[0] in at_entry[(2, 4)].curved and devices[0] not in at_entry[(2, 4)].cubed
    assert devices[0] in at_entry[(2, 2)].cubed


def test_a_failed_run_of_another_kind_fails_the_step(study, monkeypatch):
    config, stand_in, devices, _, ageing_paths = study
    measure = stand_in.measure

    def failing(folder, vector, description, points, predicted, tables=aged.TABLES):
        if points[0].index == (2, 4) and "setup_rise" in tables and not np.any(vector):
            raise FlowError("QN was at 0.7 V before capture 0")
        return measure(folder, vector, description, points, predicted, tables)

    monkeypatch.setattr(aged, "measure", failing)
    with pytest.raises(FlowError, match="1 of .* runs failed; zero run at \\(2, 4\\)"):
        training.train(config, "tt", CELL, ageing_paths)


# Pairs by measured interaction

def screen_runs(interaction_ps):
    """A record of three devices at one entry: M0 strong alone, M1 and M2 weak alone, and the given interaction
    of each pair on the first table."""
    devices = ["M0", "M1", "M2"]
    alone = {"M0": 5.0, "M1": 0.05, "M2": 0.04}
    vectors, rows = [np.zeros(3)], [("zero", 0, np.zeros(4))]
    for number, device in enumerate(devices):
        vector = np.zeros(3)
        vector[number] = 10.0
        vectors.append(vector)
        rows.append(("one", len(vectors) - 1, np.array([alone[device], 0.0, 0.0, 0.0])))
    for (first, second), extra in interaction_ps.items():
        vector = np.zeros(3)
        vector[devices.index(first)] = vector[devices.index(second)] = 10.0
        vectors.append(vector)
        rows.append(("screen", len(vectors) - 1, np.array([alone[first] + alone[second] + extra, 0.0, 0.0, 0.0])))
    count = len(rows)
    arrays = {"run_vector": np.array([row[1] for row in rows]), "run_entry": np.zeros((count, 2), dtype=np.int8),
              "run_class": np.zeros(count, dtype=np.int8),
              "run_kind": np.array([records.KINDS.index(row[0]) for row in rows], dtype=np.int8),
              "aged_ps": np.array([20.0 + row[2] for row in rows]), "fresh_ps": np.full((count, 4), 20.0)}
    return records.Runs(np.array(vectors), arrays), devices


def test_a_strongly_interacting_pair_of_weak_devices_gets_a_product():
    runs, devices = screen_runs({("M0", "M1"): 0.01, ("M0", "M2"): -0.02, ("M1", "M2"): 0.30})
    found = {(0, 0): training.interactions(runs, "delay", (0, 0), devices)}
    assert found[(0, 0)][("M1", "M2")]["cell_rise"] == pytest.approx(0.30)
    pairs = training.pick_pairs(found, 0.036, 4)
    assert pairs["cell_rise"] == [("M1", "M2")]
    assert pairs["cell_fall"] == []


@pytest.mark.parametrize("first, second", [(0.30, -0.50), (-0.50, 0.30)])
def test_pairs_take_the_strongest_first_up_to_the_count(first, second):
    runs, devices = screen_runs({("M0", "M1"): first, ("M1", "M2"): second, ("M0", "M2"): 0.0})
    found = {(0, 0): training.interactions(runs, "delay", (0, 0), devices)}
    stronger = ("M0", "M1") if abs(first) > abs(second) else ("M1", "M2")
    assert training.pick_pairs(found, 0.036, 1)["cell_rise"] == [stronger]
    assert sorted(training.pick_pairs(found, 0.036, 2)["cell_rise"]) == [("M0", "M1"), ("M1", "M2")]


def test_a_pair_just_under_the_floor_gets_no_product():
    found = {(0, 0): {("M1", "M2"): {"cell_rise": 0.0359, "cell_fall": 0.0}},
             (6, 6): {("M1", "M2"): {"cell_rise": -0.035, "cell_fall": 0.0}}}
    assert training.pick_pairs(found, 0.036, 4)["cell_rise"] == []
    found[(6, 6)][("M1", "M2")]["cell_rise"] = -0.0361
    assert training.pick_pairs(found, 0.036, 4)["cell_rise"] == [("M1", "M2")]


def test_a_screen_run_of_three_devices_fails():
    runs, devices = screen_runs({("M0", "M1"): 0.1})
    runs.vectors[-1][2] = 10.0
    with pytest.raises(FlowError, match="moves 3 devices, not 2"):
        training.interactions(runs, "delay", (0, 0), devices)


@pytest.mark.parametrize("order", [("M0", "M1"), ("M1", "M0")])
def test_the_screen_pairs_the_devices_strongest_alone_at_either_entry(order):
    at_first = {"cell_rise": {order[0]: 3.0, order[1]: 0.1, "M2": 0.2}}
    at_second = {"cell_rise": {order[0]: 0.0, order[1]: -4.0, "M2": 0.3}}
    assert training.screened([at_first, at_second], 2) == [order[1], order[0]]


def test_training_runs_again_when_the_measurement_code_changes(study, monkeypatch):
    config, stand_in, devices, sets, ageing_paths = study
    training.train(config, "tt", CELL, ageing_paths)
    first = stand_in.calls
    monkeypatch.setattr(training, "measurement_digest", lambda: "another search")
    training.train(config, "tt", CELL, ageing_paths)
    assert stand_in.calls == 2 * first


def test_the_measurement_digest_covers_the_search_and_the_decks():
    from pathlib import Path

    root = Path(training.__file__).resolve().parent.parent
    covered = {path.relative_to(root).as_posix() for pattern in training.MEASUREMENT for path in root.glob(pattern)}
    assert {"characterise/search.py", "decks/constraint.sp", "ageing/aged.py"} <= covered


@pytest.mark.parametrize("kind, entries", [("constraint", [[0, 0], [2, 2]]), ("delay", [[0, 0], [5, 1]])])
def test_a_pair_screen_off_the_entries_where_devices_run_alone_fails(study, kind, entries):
    config, _, _, _, ageing_paths = study
    config["surrogate"]["pair_screen"]["entries"][kind] = entries
    with pytest.raises(FlowError, match="pair screen's setup and hold entries must be screening entries"):
        training.train(config, "tt", CELL, ageing_paths)
