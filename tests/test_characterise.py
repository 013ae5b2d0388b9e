import dataclasses
import re

import numpy as np
import pytest

from ilex import FlowError, cells, kit, spice
from ilex.characterise import bench as benches, capacitance, delay
from conftest import CASES, pwl

CELL = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture
def case_bench():
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(CELL, ["VSS", "VDD", "CLK", "D", "QN"], [], [], [])
    return benches.bench(cells.DFFHQNx1, netlist, "cell.sp", header, "models.pm", "bsimcmg.osdi", max_step=0.4e-12)


@pytest.fixture
def kit_bench(ci_config, kit_available):
    description = cells.find(CELL)
    netlist, paths = benches.netlists(ci_config, CELL)
    header = kit.read_header(kit.expand("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
    return benches.make_bench(ci_config, "tt", description, netlist, paths["wrapped"], header)


def test_edge_interpolation(case_bench):
    # off the grid in the first interval and in the last, on a driver whose rows are not proportional
    times, volts = case_bench.edge("rise", 12e-12)
    assert np.allclose(times / 1e-12, [0, 1.4, 7.4, 13.4, 16.6])
    assert np.allclose(volts, [0, 0.07, 0.35, 0.63, 0.7])
    times, volts = case_bench.edge("fall", 35e-12)
    assert np.allclose(times / 1e-12, [0, 4.5, 21.25, 39.5, 51.75])
    assert np.allclose(volts, [0.7, 0.63, 0.35, 0.07, 0])
    times, _ = case_bench.edge("rise", 40e-12)
    assert np.allclose(times / 1e-12, [0, 5, 24, 45, 60])
    with pytest.raises(FlowError, match="outside"):
        case_bench.edge("rise", 41e-12)


def test_waveform_order(case_bench):
    # a side edge is a straight ramp whose 10 to 90 % time is the side slew
    wave = benches.Waveform(case_bench, 0).to(1, 10e-12)
    assert wave.points[-2:] == [(10e-12, 0.0), (pytest.approx(35e-12), pytest.approx(0.7))]
    with pytest.raises(FlowError, match="starts before"):
        wave.to(0, 20e-12)
    assert wave.to(1, 5e-12) is wave


def test_ports_follow_the_kit(case_bench):
    assert case_bench.ports == ("vss", "vdd", "clk", "d", "qn")
    header = kit.read_header(CASES / "header.lib")
    netlist = kit.CellNetlist(CELL, ["VSS", "VDD", "CLK", "D", "QN", "SE"], [], [], [])
    with pytest.raises(FlowError, match="kit port SE"):
        benches.bench(cells.DFFHQNx1, netlist, "cell.sp", header, "m", "o")
    netlist = kit.CellNetlist(CELL, ["VSS", "VDD", "CLK", "QN"], [], [], [])
    with pytest.raises(FlowError, match=r"pins \['d'\]"):
        benches.bench(cells.DFFHQNx1, netlist, "cell.sp", header, "m", "o")


@pytest.mark.parametrize("before, after, edge, passed", [
    (0.069, 0.631, "rise", True),
    (0.0701, 0.631, "rise", False),
    (0.069, 0.6299, "rise", False),
    (0.631, 0.069, "fall", True),
    (0.6299, 0.069, "fall", False),
    (0.631, 0.0701, "fall", False),
])
def test_settled(case_bench, before, after, edge, passed):
    assert delay.settled(case_bench, before, after, edge) is passed


def test_greatest_in_both_orders():
    assert capacitance.greatest([0.47e-15, 0.55e-15]) == 0.55e-15
    assert capacitance.greatest([0.55e-15, 0.47e-15]) == 0.55e-15
    with pytest.raises(FlowError, match="no capacitance"):
        capacitance.greatest([])


def test_capacitance_sign():
    # the source delivers charge (negative current) on a rise
    assert capacitance.capacitance(-0.35e-15, 0.0, 0.7, "rise") == pytest.approx(0.5e-15)
    assert capacitance.capacitance(0.35e-15, 0.7, 0.0, "fall") == pytest.approx(0.5e-15)
    with pytest.raises(FlowError, match="not positive"):
        capacitance.capacitance(0.35e-15, 0.0, 0.7, "rise")
    with pytest.raises(FlowError, match="did not swing"):
        capacitance.capacitance(-0.35e-15, 0.0, 0.0009, "rise")


def test_output_that_never_switches(kit_bench, tmp_path, monkeypatch):
    deck = delay.clocked_deck

    def held_data(*arguments, **keywords):
        text = deck(*arguments, **keywords)
        lines = [("vd d 0 0.7" if line.startswith("vd ") else line) for line in text.split("\n")]
        return "\n".join(lines)

    # D held high: every capture stores the same value, so QN never rises
    monkeypatch.setattr(delay, "clocked_deck", held_data)
    with pytest.raises(FlowError, match="QN did not rise|measure delay_rise failed"):
        delay.measure(tmp_path, kit_bench.at(10e-12), kit_bench.cell.arcs[0], 10e-12, 2.88e-15)


def test_capacitance_against_the_driver_charge(kit_bench, tmp_path):
    """The charge the driver delivers, integrated here from its current waveform, over the swing."""
    state = kit_bench.cell.capacitance_states["CLK"][0]
    rise, _ = capacitance.measure(tmp_path / "measure", kit_bench.at(20e-12), "CLK", state, 20e-12)

    text = capacitance.deck(kit_bench.at(20e-12), "CLK", state, 20e-12)
    start = float(text.split("from=")[1].split()[0])
    stop = float(text.split(" to=")[1].split()[0])
    text = text.replace("\n.end", "\n.control\nrun\nwrdata current.txt i(vclk) v(clk)\n.endc\n.end")
    spice.run(text, tmp_path / "hand", kit_bench.osdi)
    data = np.loadtxt(tmp_path / "hand" / "current.txt")
    time, current, volts = data[:, 0], data[:, 1], data[:, 3]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[inside], time[inside])
    swing = np.interp(stop, time, volts) - np.interp(start, time, volts)
    hand = -charge / swing
    assert 0.2e-15 < hand < 2e-15
    assert rise == pytest.approx(hand, rel=0.05)


def test_delay_table_entry_shape(kit_bench, tmp_path):
    edges = delay.measure(tmp_path, kit_bench.at(10e-12), kit_bench.cell.arcs[0], 10e-12, 2.88e-15)
    assert 40e-12 < edges["rise"].delay < 100e-12 and 40e-12 < edges["fall"].delay < 100e-12
    assert 20e-12 < edges["rise"].slew < 60e-12


def test_zero_shift_netlist_is_plain_plus_sources(ci_config, kit_available):
    netlist, paths = benches.netlists(ci_config, CELL)
    wrapped, plain = paths["wrapped"].read_text(), paths["plain"].read_text()
    assert wrapped.count("Vbti_") == len(netlist.devices) and "Vbti_" not in plain


@pytest.mark.parametrize("stored", [0, 1])
def test_capacitance_pin_moves_after_the_state(case_bench, stored):
    # D is taken low only once CLK is high, so the stored value is not a race
    text = capacitance.deck(case_bench, "D", {"CLK": 1, "stored": stored}, 20e-12)
    clock, data = pwl(text, "clk"), pwl(text, "d")
    clock_high = [t1 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v1 > v0][-1]
    measured_rise = float(text.split("from=")[1].split()[0]) + capacitance.LEAD
    early_falls = [t0 for (t0, v0), (t1, v1) in zip(data, data[1:]) if v1 < v0 and t0 < measured_rise]
    if stored:
        assert early_falls and min(early_falls) > clock_high
    else:
        assert not early_falls


def test_cpu_time_against_ngspice_own_figure(kit_bench, tmp_path, monkeypatch):
    """Our CPU seconds of a run (the kernel's, from getrusage) against the analysis time ngspice prints.

    The run is made long by its count of timepoints (a fifth of the configured step), so that loading the deck
    is a small part of it on any machine. The ngspice 45 here times its analysis on the clock, not as CPU time,
    so the two agree while the run has a core to itself, as it has in CI, where the tests run one at a time."""
    ledger = tmp_path / "ledger.txt"
    monkeypatch.setenv("ILEX_CPU_LEDGER", str(ledger))
    bench = kit_bench.at(10e-12)
    bench = dataclasses.replace(bench, max_step=bench.max_step / 5)
    result = spice.run(delay.clocked_deck(bench, bench.cell.arcs[0], 10e-12, 2.88e-15), tmp_path / "run", bench.osdi)
    analysis = float(re.search(r"Total analysis time \(seconds\) = (\S+)", result.log).group(1))
    assert 0.9 <= result.cpu / analysis <= 1.25
    seconds, path = ledger.read_text().split()
    assert float(seconds) == pytest.approx(result.cpu, abs=1e-3) and path.endswith("deck.sp")


@pytest.mark.parametrize("steps", [((5e-12, 1e-12), (40e-12, 2e-12), (320e-12, 4e-12)),
                                   ((320e-12, 4e-12), (5e-12, 1e-12), (40e-12, 2e-12))])
def test_max_step_by_slew(steps):
    # an edge between studied slews takes the lesser of their steps, and a run the least over its edges
    assert benches.max_step(steps, 5e-12) == 1e-12
    assert benches.max_step(steps, 39.9e-12) == 1e-12
    assert benches.max_step(steps, 40e-12) == 2e-12
    assert benches.max_step(steps, 40.1e-12) == 2e-12
    assert benches.max_step(steps, 319e-12) == 2e-12
    assert benches.max_step(steps, 320e-12) == 4e-12
    assert benches.max_step(steps, 1000e-12) == 4e-12
    assert benches.max_step(steps, 2e-12) == 1e-12
    assert benches.max_step(steps, 320e-12, 40e-12) == 2e-12
    assert benches.max_step(steps, 40e-12, 320e-12) == 2e-12
    with pytest.raises(FlowError, match="no maximum step"):
        benches.max_step((), 40e-12)
    with pytest.raises(FlowError, match="no maximum step"):
        benches.max_step(steps)


@pytest.mark.parametrize("steps", [((5e-12, 1.5e-12), (40e-12, 3e-12), (320e-12, 1.5e-12)),
                                   ((40e-12, 3e-12), (320e-12, 1.5e-12), (5e-12, 1.5e-12))])
def test_max_step_between_unequal_neighbours(steps):
    # the coarse step of the middle slew holds only at that slew: on either side the finer neighbour's holds
    assert benches.max_step(steps, 40e-12) == 3e-12
    assert benches.max_step(steps, 39.9e-12) == benches.max_step(steps, 40.1e-12) == 1.5e-12
    assert benches.max_step(steps, 80e-12) == benches.max_step(steps, 20e-12) == 1.5e-12
    assert benches.max_step(steps, 2e-12) == benches.max_step(steps, 1000e-12) == 1.5e-12


def test_deck_without_a_maximum_step(case_bench):
    with pytest.raises(FlowError, match="no maximum step"):
        delay.clocked_deck(dataclasses.replace(case_bench, max_step=None), cells.DFFHQNx1.arcs[0], 10e-12, 1e-15)
