import dataclasses
import types

import numpy as np
import pytest

from ilex import FlowError, cells, config as flowconfig, kit
from ilex.ageing import configuration, mean, stress
from ilex.ageing.occupancy import Constant, Switching
from ilex.characterise import bench as benches
from conftest import ROOT

CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
SECONDS = 3600.0
KELVIN = 378.15
# sixteen 1 GHz periods, starting in a low part of the square waves below
WINDOW = stress.Window(0.9e-9, 16.9e-9)
HELD_ONE = {}


def ageing(name):
    return configuration.load(ROOT / "configs" / f"{name}.toml")


@pytest.fixture
def kit_cell(ci_config, kit_available):
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(flowconfig.kit_path(ci_config, "liberty", "tt"))
    bench = benches.make_bench(ci_config, "tt", cells.find(CELL), netlist, paths["wrapped"], header)
    return bench.at(bench.side_slew), netlist


# Data pattern

@pytest.mark.parametrize("cycles, activity", [(16, 0.5), (16, 0.3), (7, 0.5), (16, 0.0), (16, 1.0), (1, 1.0)])
def test_toggles(cycles, activity):
    chosen = stress.toggles(cycles, activity, 5)
    assert len(chosen) == round(activity * cycles)
    assert len(set(chosen)) == len(chosen) and chosen == sorted(chosen)
    assert all(isinstance(cycle, int) and 0 <= cycle < cycles for cycle in chosen)
    assert stress.toggles(cycles, activity, 5) == chosen


def test_toggles_follow_the_seed():
    assert stress.toggles(16, 1.0, 5) == list(range(16))
    assert stress.toggles(16, 0.5, 5) != stress.toggles(16, 0.5, 6)


@pytest.mark.parametrize("activity", [-0.5, 1.5])
def test_toggles_outside_a_share(activity):
    with pytest.raises(FlowError):
        stress.toggles(16, activity, 5)


# Summary of one bias waveform

def square(duty, high=VDD, low=0.0, periods=18, period=1e-9):
    """High for the share duty at the start of every period, with edges 1 fs long."""
    times, values = [], []
    for number in range(periods):
        # the edges sit between the 0.1 ps samples, so that no sample falls on one
        start, fall = (number + 3e-5) * period, (number + duty + 3e-5) * period
        times += [start, start + 1e-15, fall, fall + 1e-15]
        values += [low, high, high, low]
    return np.array(times), np.array(values)


def summarise(times, values, window=WINDOW):
    return stress.summarise(times, values, VDD, window, SECONDS, KELVIN)


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_square_wave(duty):
    found = summarise(*square(duty))
    assert isinstance(found, Switching)
    assert found.duty == pytest.approx(duty, abs=2e-4)
    assert found.frequency == pytest.approx(1e9, rel=1e-9)
    assert found.high == pytest.approx(VDD, abs=1e-4) and found.low == pytest.approx(0.0, abs=1e-4)
    assert (found.seconds, found.kelvin) == (SECONDS, KELVIN)


def test_steady_levels():
    times = np.array([0.0, 20e-9])
    assert summarise(times, np.array([0.6, 0.6])) == Constant(SECONDS, KELVIN, 0.6)
    ramp = np.array([WINDOW.start, WINDOW.end])
    assert summarise(ramp, np.array([0.1, 0.3])).level == pytest.approx(0.2, abs=1e-4)

    # below VDD/2 throughout, so a constant at the mean
    found = summarise(*square(0.2, high=0.3))
    assert isinstance(found, Constant) and found.level == pytest.approx(0.06, abs=1e-4)


@pytest.mark.parametrize("high, low, switching", [
    (0.3500001, 0.0, True),
    (0.3499999, 0.0, False),
    (VDD, 0.3499999, True),
    (VDD, 0.3500001, False),
])
def test_half_supply(high, low, switching):
    found = summarise(*square(0.5, high=high, low=low))
    assert isinstance(found, Switching) is switching
    if switching:
        assert (found.high, found.low) == (pytest.approx(high, abs=1e-9), pytest.approx(low, abs=1e-9))
    else:
        assert found.level == pytest.approx((high + low) / 2, abs=1e-4)


def test_negative_bias_counts_as_zero():
    found = summarise(*square(0.2, low=-0.2))
    assert isinstance(found, Switching) and found.low == pytest.approx(0.0, abs=1e-9)
    assert summarise(np.array([0.0, 20e-9]), np.array([-0.1, -0.1])).level == 0.0
    assert summarise(*square(0.5, high=0.3, low=-0.3)).level == pytest.approx(0.15, abs=1e-4)


def test_run_that_misses_the_window():
    assert summarise(np.array([0.0, WINDOW.end]), np.array([0.6, 0.6])).level == pytest.approx(0.6)
    with pytest.raises(FlowError, match="window"):
        summarise(np.array([0.0, WINDOW.end - 1.5 * stress.RESAMPLE]), np.array([0.6, 0.6]))
    with pytest.raises(FlowError, match="window"):
        summarise(np.array([WINDOW.start + 1e-15, 20e-9]), np.array([0.6, 0.6]))


@pytest.mark.parametrize("window", [stress.Window(5e-9, 5e-9), stress.Window(WINDOW.end, WINDOW.start)])
def test_empty_window(window):
    with pytest.raises(FlowError):
        summarise(*square(0.5), window=window)


def test_non_finite_bias():
    times, values = square(0.5)
    values[40] = np.nan
    with pytest.raises(FlowError):
        summarise(times, values)


def test_record():
    assert stress.record(Switching(SECONDS, KELVIN, 0.2, 1e9, 0.7, 0.0)) == {
        "kind": "switching", "duty": 0.2, "frequency": 1e9, "high": 0.7, "low": 0.0}
    assert stress.record(Constant(SECONDS, KELVIN, 0.6)) == {"kind": "constant", "level": 0.6}


# Waveform file

HEADER = " time            v(xdut.n_m1_g)  V(VDD)\n"


def write(tmp_path, text):
    path = tmp_path / "waveforms.txt"
    path.write_text(text)
    return path


def test_read_waveforms(tmp_path):
    text = HEADER + (" 0.000000e+00  0.000000e+00  7.000000e-01\n"
                     " 1.000000e-12  3.500000e-01  7.000000e-01\n"
                     " 1.000000e-12  7.000000e-01  6.999999e-01\n")
    times, volts = stress.read_waveforms(write(tmp_path, text))
    assert times.tolist() == [0.0, 1e-12, 1e-12]
    assert sorted(volts) == ["v(vdd)", "v(xdut.n_m1_g)"]
    assert volts["v(xdut.n_m1_g)"].tolist() == [0.0, 0.35, 0.7]
    assert volts["v(vdd)"].tolist() == [0.7, 0.7, 0.6999999]

    # two rows are the least that gives a waveform
    times, _ = stress.read_waveforms(write(tmp_path, HEADER + " 0 0 0.7\n 1e-12 0 0.7\n"))
    assert len(times) == 2


@pytest.mark.parametrize("text", [
    HEADER + " 0 0 0.7\n 1e-12 0.7x 0.7\n",
    HEADER + " 0 0 0.7\n 1e-12 0.7\n 2e-12 0.7 0.7\n",
    HEADER + " 0 0 0.7\n 1e-12 0.7\n",
    HEADER + " 0 0\n 1e-12 0.7\n",
    HEADER + " 0 0 0.7\n 1e-12 nan 0.7\n",
    HEADER + " 0 0 0.7\n 1e-12 0 inf\n",
    HEADER + " 0 0 0.7\n 1e-12 0 0.7\n 9.999999e-13 0 0.7\n",
    HEADER + " 0 0 0.7\n",
    HEADER,
    "",
    " 0 0 0.7\n 1e-12 0 0.7\n 2e-12 0 0.7\n",
], ids=["garbled", "short row", "short last row", "short rows", "nan", "inf", "backwards", "one row", "header only",
        "empty", "no names"])
def test_bad_waveform_file(tmp_path, text):
    with pytest.raises(FlowError):
        stress.read_waveforms(write(tmp_path, text))


def test_missing_waveform_file(tmp_path):
    with pytest.raises(FlowError, match="not written"):
        stress.read_waveforms(tmp_path / "waveforms.txt")


# Gate bias

def device(name, model, drain="", source=""):
    return kit.Device(name, drain or f"N_{name}_d", f"N_{name}_g", source or f"N_{name}_s", "VSS", model, 1, 2e-8)


def test_node_names():
    assert (stress.node("VDD"), stress.node("vss")) == ("vdd", "vss")
    assert stress.node("N_M3_g") == "xdut.n_m3_g"


def test_bias_of_a_stacked_device():
    # the two channel ends swap places between the samples
    ends = {"v(xdut.n_m3_s)": np.array([0.2, 0.5]), "v(xdut.n_m3_d)": np.array([0.5, 0.2])}
    nfet = device("M3", "nmos_rvt")
    assert stress.bias(nfet, {**ends, "v(xdut.n_m3_g)": np.array([0.7, 0.7])}).tolist() == pytest.approx([0.5, 0.5])
    pfet = device("M3", "pmos_rvt")
    assert stress.bias(pfet, {**ends, "v(xdut.n_m3_g)": np.array([0.1, 0.1])}).tolist() == pytest.approx([0.4, 0.4])
    assert stress.bias(pfet, {**ends, "v(xdut.n_m3_g)": np.array([0.7, 0.7])}).tolist() == pytest.approx([-0.2, -0.2])


@pytest.mark.parametrize("model, drain, source, rail, expected", [
    ("nmos_rvt", "VSS", "", "v(vss)", 0.6),
    ("nmos_rvt", "", "VSS", "v(vss)", 0.6),
    ("pmos_rvt", "VDD", "", "v(vdd)", 0.5),
    ("pmos_rvt", "", "VDD", "v(vdd)", 0.5),
])
def test_bias_at_a_rail(model, drain, source, rail, expected):
    inner = "v(xdut.n_m1_s)" if drain else "v(xdut.n_m1_d)"
    volts = {rail: np.array([0.7 if rail == "v(vdd)" else 0.0]), inner: np.array([0.3]),
             "v(xdut.n_m1_g)": np.array([0.2 if rail == "v(vdd)" else 0.6])}
    assert stress.bias(device("M1", model, drain, source), volts)[0] == pytest.approx(expected)


def test_bias_of_an_unknown_model():
    volts = {name: np.array([0.0]) for name in ("v(xdut.n_m1_d)", "v(xdut.n_m1_g)", "v(xdut.n_m1_s)")}
    with pytest.raises(FlowError, match="neither nmos nor pmos"):
        stress.bias(device("M1", "nokit"), volts)


def test_bias_without_its_vector():
    volts = {name: np.array([0.0]) for name in ("v(xdut.n_m1_d)", "v(xdut.n_m1_g)")}
    with pytest.raises(FlowError):
        stress.bias(device("M1", "nmos_rvt"), volts)


# Register stimulus

def pwl(source):
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def rises(times, volts):
    return [times[index] for index in range(len(times) - 1) if volts[index + 1] > volts[index]]


def changes(times, volts):
    return [times[index] for index in range(len(times) - 1) if volts[index + 1] != volts[index]]


def test_enabled_register(kit_cell):
    bench, _ = kit_cell
    phase = ageing("gated-idle").phases[0]
    (clock, data), window = stress.register_sources(bench, bench.cell, phase, None, 16, 5)
    assert clock.startswith("vclk clk 0 pwl(") and data.startswith("vd d 0 pwl(")
    assert window.seconds == pytest.approx(16 / phase.clock, rel=1e-9)

    clock_times, clock_volts = pwl(clock)
    edges = rises(clock_times, clock_volts)
    assert sum(edge < window.start for edge in edges) == stress.SETTLING_CYCLES
    assert sum(window.start <= edge < window.end for edge in edges) == 16

    # data moves only while the clock is low, a whole ramp clear of its edges
    moves = changes(*pwl(data))
    assert len(moves) == len(stress.toggles(16, phase.data_activity, 5))
    for move in moves:
        assert window.start < move and move + bench.side_duration < window.end
        assert np.interp([move, move + bench.side_duration], clock_times, clock_volts).tolist() == [0.0, 0.0]


@pytest.mark.parametrize("held", [0, 1])
def test_gated_register(kit_cell, held):
    bench, _ = kit_cell
    phase = ageing("gated-idle").phases[1]
    (clock, data), window = stress.register_sources(bench, bench.cell, phase, held, 16, 5)
    assert window.seconds == pytest.approx(1 / phase.clock, rel=1e-9)
    clock_times, clock_volts = pwl(clock)
    assert len(rises(clock_times, clock_volts)) == stress.SETTLING_CYCLES
    assert np.interp(window.start, clock_times, clock_volts) == 0.0
    data_times, data_volts = pwl(data)
    assert data_volts[-1] == pytest.approx(held * bench.vdd) and len(changes(data_times, data_volts)) == held
    assert data_times[-1] < window.start


def test_clock_high_time(kit_cell):
    bench, _ = kit_cell
    phase = ageing("gated-idle").phases[0]
    least = 2 * bench.side_duration * phase.clock
    for duty in (0.01, least * 0.998, 1 - least * 0.998):
        with pytest.raises(FlowError, match="no room"):
            stress.register_sources(bench, bench.cell, dataclasses.replace(phase, clock_duty=duty), None, 16, 5)
    for duty in (least * 1.002, 1 - least * 1.002):
        stress.register_sources(bench, bench.cell, dataclasses.replace(phase, clock_duty=duty), None, 16, 5)


@pytest.mark.parametrize("pins", [
    (cells.Pin("CLK", "input", clock=True), cells.Pin("QN", "output")),
    (cells.Pin("CLK", "input", clock=True), cells.Pin("D", "input"), cells.Pin("SE", "input"),
     cells.Pin("QN", "output")),
    (cells.Pin("D", "input"), cells.Pin("QN", "output")),
], ids=["no data", "two data", "no clock"])
def test_register_pins(kit_cell, pins):
    bench, _ = kit_cell
    phase = ageing("gated-idle").phases[0]
    with pytest.raises(FlowError):
        stress.register_sources(bench, dataclasses.replace(bench.cell, pins=pins), phase, None, 16, 5)


def test_deck(kit_cell):
    bench, netlist = kit_cell
    phase = ageing("gated-idle").phases[1]
    text, window = stress.deck(bench, netlist, phase, 1, 16, 5, "waveforms.txt")
    vectors = next(line for line in text.split("\n") if line.startswith("wrdata waveforms.txt ")).split()[2:]
    assert {"v(vdd)", "v(vss)", f"v(xdut.{netlist.devices[0].gate.lower()})"} <= set(vectors)
    other = dataclasses.replace(bench, cell=dataclasses.replace(bench.cell, name="nokit"))
    with pytest.raises(FlowError, match="no stress stimulus"):
        stress.deck(other, netlist, phase, 1, 16, 5, "waveforms.txt")


# Cases and phases of a configuration

def test_cases():
    assert stress.cases(ageing("ten-year-always-on")) == [None]
    assert stress.cases(ageing("gated-idle")) == [0, 1]
    # the clock gate holds no value, so a gated phase is one case
    assert stress.cases(ageing("gated-idle"), "ICGx2_ASAP7_75t_R") == [None]
    gated = ageing("gated-idle").phases[1]
    assert stress.held_values("ICGx2_ASAP7_75t_R", gated) == [None]
    assert stress.held_values(CELL, gated) == [0, 1]


def test_device_phases():
    gated = ageing("gated-idle")
    running = Switching(3600.0, KELVIN, 0.5, 1e9, 0.7, 0.0)
    low, high = Constant(82800.0, KELVIN, 0.0), Constant(82800.0, KELVIN, 0.7)
    summaries = {("active", None): {"M1": running, "M2": low},
                 ("gated", 0): {"M1": low, "M2": running},
                 ("gated", 1): {"M1": high, "M2": running}}
    assert mean.device_phases(gated, summaries, "M1", 0) == [running, low]
    assert mean.device_phases(gated, summaries, "M1", 1) == [running, high]
    assert mean.device_phases(gated, summaries, "M2", 1) == [low, running]

    always = ageing("ten-year-always-on")
    assert mean.device_phases(always, {("run", None): {"M1": running}}, "M1", None) == [running]


@pytest.mark.parametrize("name", ["ten-year-always-on", "gated-idle"])
def test_calibration(name):
    found = ageing(name)
    pfet, nfet = mean.calibration(found, "p"), mean.calibration(found, "n")
    assert 45 <= pfet <= 55
    assert 0 < nfet < pfet


# One stress run: the register gated while holding 1

@pytest.fixture
def held_one(kit_cell, tmp_path):
    if not HELD_ONE:
        bench, netlist = kit_cell
        found = ageing("gated-idle")
        HELD_ONE["netlist"] = netlist
        HELD_ONE["summaries"] = stress.run(tmp_path / "held-1", bench, netlist, found.phases[1], 1, found.cycles,
                                           found.stress_seed)
    return HELD_ONE


def test_held_one_is_steady(held_one):
    summaries = held_one["summaries"]
    assert sorted(summaries) == sorted(device.name for device in held_one["netlist"].devices)
    assert all(isinstance(summary, Constant) for summary in summaries.values())


def test_held_one_at_the_rails(held_one):
    # M8 and M15 are stacked nFETs whose channel ends sit on internal nodes, so their bias is off the rails
    # (0.090 V and 0.044 V in the first run) but below VDD/2
    stacked = ("M8", "M15")
    away = {name: summary.level for name, summary in held_one["summaries"].items()
            if name not in stacked and min(abs(summary.level), abs(summary.level - VDD)) > 0.05}
    assert not away
    assert all(held_one["summaries"][name].level < 0.5 * VDD for name in stacked)


def test_held_one_output_stage(held_one):
    # QN is low, so the output pFET rests and the output nFET is under stress
    summaries = held_one["summaries"]
    assert summaries["M23"].level < 0.05
    assert summaries["M11"].level > VDD - 0.05


def test_output_stage_opposite_for_the_two_held_values(kit_cell, tmp_path):
    # the output nFET M11 and pFET M23 swap stress state between holding 0 and holding 1
    bench, netlist = kit_cell
    gated = ageing("gated-idle")
    held = {value: stress.run(tmp_path / f"held-{value}", bench, netlist, gated.phases[1], value, gated.cycles,
                              gated.stress_seed) for value in (0, 1)}
    stressed = {value: {name: held[value][name].level > 0.5 * VDD for name in ("M11", "M23")} for value in (0, 1)}
    assert stressed[0] == {"M11": False, "M23": True}
    assert stressed[1] == {"M11": True, "M23": False}


def test_clock_gate_under_gated_idle(ci_config, kit_available, tmp_path):
    # While gated the clock gate still sees the running clock: the devices whose gate follows it switch at
    # the clock's 50 % duty, and every other device holds a DC level because ENA is low.
    name = "ICGx2_ASAP7_75t_R"
    netlist, paths = benches.netlists(ci_config, name)
    header = kit.read_header(flowconfig.kit_path(ci_config, "liberty", "tt"))
    bench = benches.make_bench(ci_config, "tt", cells.find(name), netlist, paths["wrapped"], header)
    gated = ageing("gated-idle")
    phase = gated.phases[1]
    times, biases, window = stress.waveforms(tmp_path, bench, netlist, phase, None, gated.cycles, gated.stress_seed)
    clocked = []
    for device in netlist.devices:
        inside = (times >= window.start) & (times <= window.end)
        high = biases[device.name][inside] > 0.5 * VDD
        if np.count_nonzero(high[1:] != high[:-1]) >= 2 * gated.cycles - 1:
            clocked.append(device.name)
    assert len(clocked) >= 4
    for device in netlist.devices:
        summary = stress.summarise(times, biases[device.name], VDD, window, phase.seconds, phase.kelvin)
        if device.name in clocked:
            assert isinstance(summary, Switching) and abs(summary.duty - 0.5) <= 0.02, (device.name, summary)
            assert summary.frequency == pytest.approx(phase.clock, rel=1e-6)
        else:
            assert isinstance(summary, Constant), (device.name, summary)


# the held value that a view takes

@pytest.mark.parametrize("values", [{"held 0": 98.3, "held 1": 89.9}, {"held 1": 89.9, "held 0": 98.3}])
def test_worse_held_value_in_both_orders(values):
    assert mean.worse(values, "cell_rise", "late") == ("held 0", 98.3)
    # hold: both libraries take the larger, whichever order
    assert mean.worse(values, "hold_fall", "early") == ("held 0", 98.3)
    assert mean.worse(values, "hold_fall", "late") == ("held 0", 98.3)
    assert mean.worse(values, "setup_fall", "late") == ("held 0", 98.3)


def test_worse_held_value_tie_and_bad_input():
    assert mean.worse({"held 1": 5.0, "held 0": 5.0}, "cell_fall", "late") == ("held 0", 5.0)
    # the early library keeps the fresh delays and slews, so it picks no held value for them
    with pytest.raises(FlowError, match="the early view takes no cell_rise"):
        mean.worse({"held 0": 1.0}, "cell_rise", "early")
    with pytest.raises(FlowError, match="the middle view takes no setup_rise"):
        mean.worse({"held 0": 1.0}, "setup_rise", "middle")
    with pytest.raises(FlowError, match="no cases"):
        mean.worse({}, "cell_rise", "late")
    with pytest.raises(FlowError, match="not a number"):
        mean.worse({"held 0": float("nan"), "held 1": 1.0}, "cell_rise", "late")
    with pytest.raises(FlowError, match="not a number"):
        mean.worse({"held 0": 1.0, "held 1": float("inf")}, "cell_rise", "late")
    with pytest.raises(FlowError, match="not a number"):
        mean.worse({"held 0": True, "held 1": 1.0}, "cell_rise", "late")


# draws and the training box of the ageing step

def test_draw_seeds_differ_over_configurations_cases_and_methods():
    seeds = {mean.draw_seed(ageing(name), method, number)
             for name in ("ten-year-always-on", "gated-idle") for method in ("normal", "cpe") for number in (0, 1)}
    assert len(seeds) == 8


def test_draw_sets_lie_inside_their_box():
    devices = [kit.Device("M0", "D", "G", "S", "VSS", "nmos_rvt", 1, 20e-9),
               kit.Device("M1", "D", "G", "S", "VDD", "pmos_rvt", 2, 20e-9)]
    netlist = types.SimpleNamespace(devices=devices)
    figures = {"M0": {"eta_mv": 4.6, "n_t": 3.0}, "M1": {"eta_mv": 2.3, "n_t": 12.0}}
    configurations = {"gated-idle": {"cases": {"held 0": figures, "held 1": figures}}}
    found, seeds = mean.draw_sets([dataclasses.replace(ageing("gated-idle"), draws=2000)], configurations, netlist)
    assert sorted(found) == [("gated-idle", case, method) for case in ("held 0", "held 1") for method in ("cpe", "normal")]
    assert all(draws.shape == (2000, 2) for draws in found.values())
    box, outside = mean.training_box(found, netlist)
    assert outside == 0 and box["M0"]["low_mv"] < 0 < box["M0"]["high_mv"]
