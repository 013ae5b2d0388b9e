import json

import numpy as np
import pytest

from ilex import FlowError, kit, montecarlo, surrogate
from ilex.ageing import aged, noisefloor, training

PS = 1e-12
DEVICES = ["M0", "M1"]
ENTRY = (1, 5)


# Noise floor

def step_values(changes):
    """Values in s of the four runs at ENTRY, where changes maps (step, table) to the aged run's offset in ps."""
    values = {}
    for step in ("configured", "halved"):
        values[(step, "zero", ENTRY)] = {table: 10 * PS for table in aged.TABLES}
        values[(step, "aged", ENTRY)] = {table: (12 + changes.get((step, table), 0.0)) * PS for table in aged.TABLES}
    fine = {("zero", ENTRY): {table: 10 * PS for table in aged.CONSTRAINT_TABLES},
            ("aged", ENTRY): {table: 12 * PS for table in aged.CONSTRAINT_TABLES}}
    return values, fine


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_floor_takes_the_largest_change_in_both_orders(first, second):
    values, fine = step_values({("halved", "cell_rise"): first, ("halved", "fall_transition"): second,
                                ("halved", "setup_rise"): -first, ("halved", "hold_fall"): second})
    floors, rows = noisefloor.figures(values, fine, [ENTRY])
    assert floors["delay"] == pytest.approx(0.03)
    assert floors["constraint"] == pytest.approx(0.03)
    assert len(rows) == len(aged.TABLES)


@pytest.mark.parametrize("by_step, by_search", [(0.02, 0.05), (0.05, 0.02)])
def test_constraint_floor_takes_the_larger_of_step_and_search(by_step, by_search):
    values, fine = step_values({("halved", "setup_fall"): by_step})
    fine[("aged", ENTRY)]["setup_fall"] += by_search * PS
    floors, _ = noisefloor.figures(values, fine, [ENTRY])
    assert floors["constraint"] == pytest.approx(0.05)
    assert floors["delay"] == 0.0


def test_floor_refuses_a_missing_or_garbled_value():
    values, fine = step_values({})
    del fine[("aged", ENTRY)]["hold_rise"]
    with pytest.raises(FlowError, match="no hold_rise"):
        noisefloor.figures(values, fine, [ENTRY])
    values, fine = step_values({})
    values[("halved", "aged", ENTRY)]["cell_fall"] = float("nan")
    with pytest.raises(FlowError, match="cell_fall .* not a number"):
        noisefloor.figures(values, fine, [ENTRY])


# Entries and starting guesses

def test_entries_of_the_header(kit_available):
    header = kit.read_header(kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
    entry, = aged.entries(header, [(6, 0)])
    assert entry.index == (6, 0)
    assert entry.slew > entry.related and entry.load < entry.constraint_load * 1.0001
    assert entry.slew == pytest.approx(entry.constrained)
    with pytest.raises(FlowError, match="off the table grid"):
        aged.entries(header, [(7, 0)])
    with pytest.raises(FlowError, match="off the table grid"):
        aged.entries(header, [(0, -1)])


def fresh_table(base):
    # every entry differs
    return np.array([[base + 10 * i + j for j in range(7)] for i in range(7)], dtype=float)


def test_predicted_starts_between_the_screening_entries():
    axes = [[5, 10, 20, 40, 80, 160, 320], [5, 10, 20, 40, 80, 160, 320]]
    fresh_ps = {table: fresh_table(number) for number, table in enumerate(aged.CONSTRAINT_TABLES)}
    screened = {(3, 3): {table: {"M0": 2.0, "M1": -1.0} for table in aged.CONSTRAINT_TABLES},
                (6, 6): {table: {"M0": 8.0, "M1": -3.0} for table in aged.CONSTRAINT_TABLES}}
    unit = {"M0": 0.1, "M1": 0.05}
    vector = {"M0": 0.05, "M1": 0.05}
    found = training.predicted_starts(fresh_ps, screened, unit, vector, [(3, 3), (6, 6), (6, 0), (0, 6)],
                                      axes)
    table = "setup_rise"
    assert found[(3, 3)][table] / PS == pytest.approx(fresh_ps[table][3, 3] + 0.5 * 2.0 - 1.0)
    assert found[(6, 6)][table] / PS == pytest.approx(fresh_ps[table][6, 6] + 0.5 * 8.0 - 3.0)
    # (6, 0) and (0, 6) lie at the same mean scaled slew, between the two screening entries
    centre = 0.5 * 2 * surrogate.on_axis(3, axes[0])
    share = (0.0 - centre) / (1.0 - centre)
    guess = 0.5 * (2.0 + share * 6.0) - (1.0 + share * 2.0)
    assert found[(6, 0)][table] / PS == pytest.approx(fresh_ps[table][6, 0] + guess)
    assert found[(0, 6)][table] / PS == pytest.approx(fresh_ps[table][0, 6] + guess)


# Stored records

def good_record():
    return {"kind": "training", "entry": [3, 3], "shifts_mv": {"M0": 10.0, "M1": 20.0},
            "aged_ps": {table: 1.0 for table in surrogate.TABLES},
            "fresh_ps": {table: 0.5 for table in surrogate.TABLES}}


def write_runs(path, records, drop=None):
    found = {"training_runs": 9, "tail_share": 0.2, "seed": 12, "held_at_mean_mv": {}, "ngspice": {},
             "records": records}
    if drop:
        del found[drop]
    path.write_text(json.dumps(found))
    return path


def test_runs_read_back(tmp_path):
    found = training.read_runs(write_runs(tmp_path / "runs.json", [good_record()]), DEVICES)
    assert found["records"][0]["entry"] == [3, 3]


def test_runs_missing_or_garbled(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        training.read_runs(tmp_path / "none.json", DEVICES)
    (tmp_path / "bad.json").write_text("{\"records\": [")
    with pytest.raises(FlowError, match="not valid JSON"):
        training.read_runs(tmp_path / "bad.json", DEVICES)
    with pytest.raises(FlowError, match="needs training_runs"):
        training.read_runs(write_runs(tmp_path / "key.json", [good_record()], drop="seed"), DEVICES)
    with pytest.raises(FlowError, match="holds no run records"):
        training.read_runs(write_runs(tmp_path / "empty.json", []), DEVICES)
    record = good_record()
    record["aged_ps"]["hold_fall"] = "1.0"
    with pytest.raises(FlowError, match="record 1: .*hold_fall"):
        training.read_runs(write_runs(tmp_path / "garbled.json", [good_record(), record]), DEVICES)
    record = good_record()
    del record["shifts_mv"]["M1"]
    with pytest.raises(FlowError, match="record 0: .*M1"):
        training.read_runs(write_runs(tmp_path / "device.json", [record]), DEVICES)


def test_fresh_tables_missing_or_garbled(tmp_path):
    config = {"build": str(tmp_path)}
    with pytest.raises(FlowError, match="the fresh step comes first"):
        training.fresh_tables(config, "tt", "CELL")
    folder = tmp_path / "fresh" / "tt"
    folder.mkdir(parents=True)
    tables = {table: fresh_table(0).tolist() for table in aged.TABLES}
    (folder / "CELL.json").write_text(json.dumps({"tables_ps": tables}))
    assert training.fresh_tables(config, "tt", "CELL")["hold_fall"][6, 6] == 66.0
    tables["hold_fall"] = tables["hold_fall"][:6]
    (folder / "CELL.json").write_text(json.dumps({"tables_ps": tables}))
    with pytest.raises(FlowError, match="hold_fall is not a finite 7 by 7"):
        training.fresh_tables(config, "tt", "CELL")
    del tables["hold_fall"]
    (folder / "CELL.json").write_text(json.dumps({"tables_ps": tables}))
    with pytest.raises(FlowError, match="must hold exactly"):
        training.fresh_tables(config, "tt", "CELL")


# Fitted models

def fitted_record():
    models = {}
    for number, table in enumerate(surrogate.TABLES):
        models[table] = {"table": table, "devices": ["M1"],
                         "coefficients": [0.1 * (number + 1)] + [0.0] * 7, "intercept": 0.0}
    axes = [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]] * 2
    return {"models": models, "axes": {"delay": axes, "constraint": axes}}


def test_models_predict_their_own_coefficients(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fitted_record()))
    models, record = montecarlo.load_models(path)
    found = montecarlo.predict(models, record["axes"], DEVICES, [50.0, 20.0], (1, 5))
    assert found["cell_rise"] == pytest.approx(0.1 * 20.0)
    assert found["hold_fall"] == pytest.approx(0.8 * 20.0)


def test_models_missing_or_garbled(tmp_path):
    with pytest.raises(FlowError, match="the surrogate step comes first"):
        montecarlo.load_models(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(FlowError, match="bad.json"):
        montecarlo.load_models(tmp_path / "bad.json")
    record = fitted_record()
    del record["models"]["setup_fall"]
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(FlowError, match="must cover exactly"):
        montecarlo.load_models(tmp_path / "short.json")
    record = fitted_record()
    record["models"]["cell_fall"]["coefficients"] = [1.0, 2.0]
    (tmp_path / "count.json").write_text(json.dumps(record))
    with pytest.raises(FlowError):
        montecarlo.load_models(tmp_path / "count.json")
