"""Every device's gate bias under each workload phase, from a transient of the fresh cell.

A cell's stimulus follows from its place in the counter. A register sits behind the clock gate, so in a phase
with the enable on it sees the running clock and data at the phase's activity, and in a gated phase its clock
is held low while it holds one value. A gated phase is run once for each held value. A device is under stress
while its gate bias (gate to source for an nFET, source to gate for a pFET, the source being the lower or the
higher of its two channel ends) is above VDD/2.
"""

import dataclasses
from pathlib import Path

import numpy as np

from .. import FlowError, spice
from ..characterise.bench import Waveform
from .occupancy import Constant, Switching

ROLES = {"DFFHQNx1_ASAP7_75t_R": "register", "ICGx2_ASAP7_75t_R": "clock gate"}

# the register's settling cycles before the summed window, and the resampling step of the summary
SETTLING_CYCLES = 2
RESAMPLE = 0.1e-12


@dataclasses.dataclass(frozen=True)
class Window:
    start: float
    end: float

    @property
    def seconds(self):
        return self.end - self.start


def node(name):
    return name.lower() if name.upper() in ("VDD", "VSS") else f"xdut.{name.lower()}"


def toggles(cycles, activity, seed):
    """The cycles at whose end the data changes: round(activity * cycles) of them, placed by a seeded draw."""
    if not 0 <= activity <= 1:
        raise FlowError(f"data activity {activity!r} is outside [0, 1]")
    count = int(round(activity * cycles))
    chosen = np.random.default_rng(seed).permutation(cycles)[:count]
    return sorted(int(cycle) for cycle in chosen)


def clock_timing(bench, phase):
    """(period, high time, side edge) of a phase's clock, with room for both edges in each part."""
    period = 1.0 / phase.clock
    high = phase.clock_duty * period
    ramp = bench.side_duration
    if not 2 * ramp < high < period - 2 * ramp:
        raise FlowError(f"phase {phase.name}: a clock high time of {high * 1e12:g} ps in a {period * 1e12:g} ps "
                        f"period leaves no room for {ramp * 1e12:g} ps edges")
    return period, high, ramp


def register_sources(bench, cell, phase, held, cycles, seed):
    """Clock and data of a register behind the gate, and the window summed over. held is None while enabled."""
    clocks = [pin.name for pin in cell.pins if pin.clock]
    data_pins = [pin.name for pin in cell.inputs if not pin.clock]
    if len(clocks) != 1:
        raise FlowError(f"{cell.name}: the register stimulus drives one clock pin, not {clocks}")
    clock_pin = clocks[0]
    if len(data_pins) != 1:
        raise FlowError(f"{cell.name}: the register stimulus drives one data pin, not {data_pins}")
    period, high, ramp = clock_timing(bench, phase)
    clock, data = Waveform(bench, 0), Waveform(bench, 0)
    level = 0 if held is None else held

    # settling cycles, each capturing the starting level
    start = 2 * ramp
    data.to(level, start)
    first = start + 2 * ramp
    for cycle in range(SETTLING_CYCLES):
        edge = first + cycle * period
        clock.to(1, edge).to(0, edge + high)
    begin = first + SETTLING_CYCLES * period
    # a gated phase is DC, so one period gives every level
    if held is not None:
        return [clock.source(clock_pin.lower()), data.source(data_pins[0].lower())], Window(begin, begin + period)

    # running clock, data changing mid-cycle after the falling edge
    changes = set(toggles(cycles, phase.data_activity, seed))
    for cycle in range(cycles):
        edge = begin + cycle * period
        clock.to(1, edge).to(0, edge + high)
        if cycle in changes:
            level = 1 - level
            data.to(level, edge + 0.5 * (high + period))
    return [clock.source(clock_pin.lower()), data.source(data_pins[0].lower())], Window(begin, begin + cycles * period)


def clock_gate_sources(bench, cell, phase, cycles):
    """The running root clock, with ENA high while the phase is enabled and low while gated, and SE low."""
    period, high, ramp = clock_timing(bench, phase)
    names = {pin.name for pin in cell.inputs}
    if names != {"CLK", "ENA", "SE"}:
        raise FlowError(f"{cell.name}: the clock gate stimulus drives CLK, ENA and SE, not {sorted(names)}")
    clock, enable = Waveform(bench, 0), Waveform(bench, 0)
    if phase.enable:
        enable.to(1, 2 * ramp)
    first = 4 * ramp
    for cycle in range(SETTLING_CYCLES + cycles):
        edge = first + cycle * period
        clock.to(1, edge).to(0, edge + high)
    begin = first + SETTLING_CYCLES * period
    sources = [clock.source("clk"), enable.source("ena"), Waveform(bench, 0).source("se")]
    return sources, Window(begin, begin + cycles * period)


def held_values(cell_name, phase):
    """The held values a phase is run for: none while enabled or for the clock gate, else 0 and 1."""
    if phase.enable or ROLES.get(cell_name) == "clock gate":
        return [None]
    return [0, 1]


def deck(bench, netlist, phase, held, cycles, seed, waveforms):
    cell = bench.cell
    role = ROLES.get(cell.name)
    if role == "register":
        sources, window = register_sources(bench, cell, phase, held, cycles, seed)
    elif role == "clock gate" and held is None:
        sources, window = clock_gate_sources(bench, cell, phase, cycles)
    else:
        raise FlowError(f"{cell.name}: no stress stimulus for its place in the counter with held value {held}")
    nodes = sorted({name for device in netlist.devices for name in (device.gate, device.source, device.drain)})
    vectors = " ".join(f"v({node(name)})" for name in nodes)
    what = "enabled" if held is None else f"gated holding {held}"
    values = bench.values(f"stress {cell.name} phase {phase.name} {what}", sources, [], window.end,
                          {"waveforms": waveforms, "vectors": vectors})
    return spice.render("stress.sp", values), window


def read_waveforms(path):
    """(times, {vector name: values}) from ngspice's wrdata with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"stress waveforms not written: {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time" or len(set(names)) != len(names):
        raise FlowError(f"{path}: the first line must name time and then each vector, not {lines[0][:60]!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FlowError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise FlowError(f"{path}: not a table of {len(names)} columns of finite numbers")
    if np.any(np.diff(table[:, 0]) < 0):
        raise FlowError(f"{path}: time runs backwards")
    return table[:, 0], {name.lower(): table[:, index] for index, name in enumerate(names) if index}


def bias(device, volts):
    """A device's gate bias in V, positive towards stress: gate to source for an nFET, source to gate for a pFET."""
    def vector(name):
        key = f"v({node(name)})"
        if key not in volts:
            raise FlowError(f"device {device.name}: no waveform of {key}")
        return volts[key]

    gate = vector(device.gate)
    ends = np.stack([vector(device.source), vector(device.drain)])
    if device.polarity == "n":
        return gate - ends.min(axis=0)
    return ends.max(axis=0) - gate


def summarise(times, values, vdd, window, phase_seconds, kelvin):
    """The occupancy phase of one device: Switching with DF, f, VH and VL, or Constant at its mean level.

    Biases below zero count as zero, since the kinetics are written for a gate bias towards stress."""
    if not window.end > window.start:
        raise FlowError(f"window {window.start:g} to {window.end:g} s is empty")
    grid = np.arange(window.start, window.end, RESAMPLE)
    if times[0] > window.start or times[-1] < window.end - RESAMPLE:
        raise FlowError(f"the run ends at {times[-1] * 1e9:g} ns, before the window {window.start * 1e9:g} to "
                        f"{window.end * 1e9:g} ns")
    sampled = np.clip(np.interp(grid, times, values), 0.0, None)
    stressed = sampled > 0.5 * vdd
    rises = int(np.count_nonzero(stressed[1:] & ~stressed[:-1]))
    duty = float(np.mean(stressed))
    if rises == 0 or duty in (0.0, 1.0):
        return Constant(phase_seconds, kelvin, float(sampled.mean()))
    return Switching(phase_seconds, kelvin, duty, rises / window.seconds, float(sampled[stressed].mean()),
                     float(sampled[~stressed].mean()))


def waveforms(folder, bench, netlist, phase, held, cycles, seed):
    """(times, {device name: gate bias}, window) of one phase and held value, at the phase's VDD and
    temperature."""
    bench = dataclasses.replace(bench, vdd=phase.vdd, temperature=phase.temperature).at(bench.side_slew)
    text, window = deck(bench, netlist, phase, held, cycles, seed, "waveforms.txt")
    result = spice.run(text, folder, bench.osdi)
    times, volts = read_waveforms(Path(result.deck).parent / "waveforms.txt")
    return times, {device.name: bias(device, volts) for device in netlist.devices}, window


def run(folder, bench, netlist, phase, held, cycles, seed):
    """{device name: phase} of one phase and held value."""
    times, biases, window = waveforms(folder, bench, netlist, phase, held, cycles, seed)
    return {name: summarise(times, values, phase.vdd, window, phase.seconds, phase.kelvin)
            for name, values in biases.items()}


def cases(ageing, cell_name=None):
    """The cases a cell is aged for: one with no held value when no phase holds one, else held 0 and held 1."""
    held = {value for phase in ageing.phases for value in held_values(cell_name, phase)}
    return [0, 1] if held - {None} else [None]


def record(summary):
    kind = "switching" if isinstance(summary, Switching) else "constant"
    return {"kind": kind, **{key: value for key, value in dataclasses.asdict(summary).items()
                             if key not in ("seconds", "kelvin")}}
