import numpy as np
import pytest

from ilex import cells, kit, wrap
from ilex.ageing import aged, fitting, noisefloor, record as records, training
from ilex.characterise import bench as benches, delay
from conftest import ROOT

CELL = "DFFHQNx1_ASAP7_75t_R"
PS = 1e-12
HEADER = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
# centre entry of the committed fresh library (results/fresh/tt), where the aged search starts
FRESH_CENTRE = {"setup_rise": 9.303, "setup_fall": -1.626, "hold_rise": -4.681, "hold_fall": 16.934}


def uniform(netlist, p_volts, n_volts):
    return {device.name: p_volts if device.polarity == "p" else n_volts for device in netlist.devices}


def test_aged_search_against_a_finer_search(ci_config, kit_available, tmp_path):
    # 40 mV on every pFET and 20 mV on every nFET, near the mean shifts after ten years
    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand(HEADER))
    bench = benches.make_bench(ci_config, "tt", description, netlist, paths["wrapped"], header,
                               wrap.instance_parameters(netlist, uniform(netlist, 0.04, 0.02)))
    entry, = aged.entries(header, [(3, 3)])
    starts = {(3, 3): {table: value * PS for table, value in FRESH_CENTRE.items()}}

    found = aged.measure(tmp_path / "aged", bench, description, [entry], starts)
    crossings = {table: found["values"][(3, 3)][table] for table in aged.CONSTRAINT_TABLES}
    fine = noisefloor.fine_job(tmp_path / "fine", bench, description, entry, crossings)
    for table in aged.CONSTRAINT_TABLES:
        print(f"{table}: aged search {crossings[table] / PS:.4f} ps, 0.01 ps search {fine[table] / PS:.4f} ps, "
              f"fresh {FRESH_CENTRE[table]:.3f} ps")
    print(f"{found['constraint_transients']} transients, {found['captures']} captures")
    for table in aged.CONSTRAINT_TABLES:
        assert abs(crossings[table] - fine[table]) <= 0.02 * PS, table


# second simulation of the surrogate: one prediction against one direct run, at a point written here
RECORD = "tests/cases/training-DFFHQNx1_ASAP7_75t_R-tt.npz"
POINT_ENTRY = (1, 5)


def test_surrogate_against_a_direct_run(ci_config, kit_available, tmp_path):
    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand(HEADER))
    meta, vectors, arrays = records.read(ROOT / RECORD)
    models, _ = fitting.fit_models(meta, vectors, arrays, meta["settings"], training.axes(header))
    vector = uniform(netlist, 0.04, 0.02)
    devices = [device.name for device in netlist.devices]
    shifts_mv = np.array([[vector[name] * 1e3 for name in devices]])
    predicted = {table: float(models[table].predict(shifts_mv, devices)[0][POINT_ENTRY])
                 for table in ("cell_rise", "cell_fall")}

    entry, = aged.entries(header, [POINT_ENTRY])
    found = {}
    for name, shifts in (("fresh", uniform(netlist, 0.0, 0.0)), ("aged", vector)):
        bench = benches.make_bench(ci_config, "tt", description, netlist, paths["wrapped"], header,
                                   wrap.instance_parameters(netlist, shifts))
        found[name] = delay.measure(tmp_path / name, bench.at(entry.slew), description.arcs[0], entry.slew, entry.load)
    simulated = {"cell_rise": found["aged"]["rise"].delay - found["fresh"]["rise"].delay,
                 "cell_fall": found["aged"]["fall"].delay - found["fresh"]["fall"].delay}
    for table, shift in simulated.items():
        print(f"{table} at {POINT_ENTRY}: simulated shift {shift / PS:.3f} ps, surrogate {predicted[table]:.3f} ps")
    # a quarter of the simulated shift: a prediction of the wrong sign, of the other edge's shift or of twice the
    # size fails
    for table, shift in simulated.items():
        assert shift > 1 * PS
        assert abs(predicted[table] * PS - shift) <= 0.25 * shift, table


def test_an_unsettled_delay_run_is_made_again_with_a_longer_window(monkeypatch, kit_available):
    description = cells.find(CELL)
    header = kit.read_header(kit.expand(HEADER))
    entry, = aged.entries(header, [(3, 6)])
    calls = []

    def measure(folder, bench, arc, slew, load, stretch=1):
        calls.append(stretch)
        if stretch == 1:
            raise delay.NotSettled("QN did not rise and settle")
        return {edge: delay.Edge(50e-12, 20e-12) for edge in ("rise", "fall")}

    class Bench:
        def at(self, slew):
            return self

    monkeypatch.setattr(delay, "measure", measure)
    found = aged.measure("folder", Bench(), description, [entry], {}, aged.DELAY_TABLES)
    assert calls == [1, aged.STRETCH] and found["values"][(3, 6)]["cell_rise"] == 50e-12

    # a run that does not settle in the longer window either fails
    monkeypatch.setattr(delay, "measure", lambda *arguments: (_ for _ in ()).throw(delay.NotSettled("still not")))
    with pytest.raises(delay.NotSettled, match="still not"):
        aged.measure("folder", Bench(), description, [entry], {}, aged.DELAY_TABLES)


def test_stretch_lengthens_only_the_settling_allowance(ci_config, kit_available):
    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand(HEADER))
    bench = benches.make_bench(ci_config, "tt", description, netlist, paths["wrapped"], header, "")
    slew, load = 40e-12, 46.08e-15
    settle = delay.SETTLE + delay.SETTLE_PER_LOAD * load
    assert delay.window(bench, slew, load, 4) - delay.window(bench, slew, load) == pytest.approx(3 * settle)


def test_corner_settle_multiplies_both_allowances(ci_config, kit_available):
    from ilex.characterise import capture

    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand(HEADER))
    slew, load = 40e-12, 46.08e-15
    found = {}
    for corner in ("tt", "ss"):
        bench = benches.make_bench(ci_config, corner, description, netlist, paths["wrapped"], header, "")
        transient = capture.Transient(bench, description.constraints[0], slew, slew, load)
        found[corner] = (bench.settle, delay.window(bench, slew, load) - bench.duration(slew),
                         transient.window() - bench.duration(slew))
    assert found["tt"] == (1, delay.SETTLE + delay.SETTLE_PER_LOAD * load,
                           capture.SETTLE + delay.SETTLE_PER_LOAD * load)
    assert found["ss"][0] == ci_config["corner"]["ss"]["settle"] > 1
    assert found["ss"][1] == pytest.approx(found["ss"][0] * found["tt"][1], rel=1e-12)
    assert found["ss"][2] == pytest.approx(found["ss"][0] * found["tt"][2], rel=1e-12)


def test_corner_settle_stretches_the_initialising_pulses(ci_config, kit_available):
    from ilex.characterise import capture

    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand(HEADER))
    found = {}
    for corner in ("tt", "ss"):
        bench = benches.make_bench(ci_config, corner, description, netlist, paths["wrapped"], header, "")
        transient = capture.Transient(bench, description.constraints[0], 20e-12, 20e-12, 0.72e-15)
        transient.add(capture.Capture("setup", "rise", 10e-12))
        points = transient.clock.points
        # edges of the side ramps: a rise starts where the clock leaves 0, a fall where it leaves VDD
        rises = [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 == 0 and v1 > 0]
        falls = [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 == bench.vdd and v1 < bench.vdd]
        data = transient.data.points
        first_data = next(t0 for (t0, v0), (_, v1) in zip(data, data[1:]) if v1 != v0)
        found[corner] = (falls[0] - rises[0], rises[0] - first_data)
    assert found["tt"] == pytest.approx((capture.PULSE, capture.INIT_SETUP), abs=1e-18)
    settle = ci_config["corner"]["ss"]["settle"]
    assert found["ss"] == pytest.approx((settle * capture.PULSE, settle * capture.INIT_SETUP), abs=1e-18)
