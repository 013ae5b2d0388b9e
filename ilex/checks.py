"""Our own checks of the wrapper against second simulations, at one delay table entry."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import FlowError, cells, config as flowconfig, kit, wrap
from .characterise import bench as benches, delay
from .inputs import finite_array, positive

# the wrapped netlist at zero shift against the plain one
ZERO_SHIFT_PS = 0.01
# a uniform pFET shift through the wrapper against the same shift through dvtshift
DVTSHIFT_SHARE = 0.001


def within_ps(first, second, bound_ps):
    return abs(first - second) <= bound_ps * 1e-12


def within_share(first, second, share):
    return abs(first - second) <= share * abs(second)


@dataclasses.dataclass
class Comparison:
    name: str
    edge: str
    first: float
    second: float
    passed: bool

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.name} {self.edge}: {self.first * 1e12:.4f} ps against {self.second * 1e12:.4f} ps"
                f" ({(self.first - self.second) * 1e12:+.4f} ps)")


def compare_zero_shift(name, wrapped, plain):
    return [Comparison(name, edge, wrapped[edge].delay, plain[edge].delay,
                       within_ps(wrapped[edge].delay, plain[edge].delay, ZERO_SHIFT_PS)) for edge in ("rise", "fall")]


def compare_dvtshift(name, wrapper, card):
    return [Comparison(name, edge, wrapper[edge].delay, card[edge].delay,
                       within_share(wrapper[edge].delay, card[edge].delay, DVTSHIFT_SHARE)) for edge in ("rise", "fall")]


def measure(config, corner, description, netlist, header, path, folder, slew, load, shifts="", models=None):
    """The cell's first clocked arc at one entry, from the netlist at path, optionally on another model file."""
    bench = benches.make_bench(config, corner, description, netlist, path, header, shifts)
    if models is not None:
        bench = dataclasses.replace(bench, models=str(models))
    return delay.measure(folder, bench.at(slew), description.arcs[0], slew, load)


def wrapper_checks(config, corner, cell_name, folder, slew=10e-12, load=2.88e-15, shift=0.05):
    """Zero-shift wrapped against plain, and a uniform pFET shift against dvtshift on a copy of the pFET card."""
    description = cells.find(cell_name)
    netlist, paths = benches.netlists(config, cell_name, folder)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    folder = Path(folder)

    def run(path, name, shifts="", models=None):
        return measure(config, corner, description, netlist, header, path, folder / name, slew, load, shifts, models)

    plain = run(paths["plain"], "plain")
    zero = run(paths["wrapped"], "zero")
    shifted = run(paths["wrapped"], "wrapper", wrap.instance_parameters(netlist, wrap.uniform(netlist, "p", shift)))

    pfets = {d.model for d in netlist.devices if d.polarity == "p"}
    if len(pfets) != 1:
        raise FlowError(f"{cell_name}: pFETs use models {sorted(pfets)}, expected one")
    models = flowconfig.kit_path(config, "models", corner)
    card = folder / "models-dvtshift.pm"
    card.write_text(wrap.model_card_with_dvtshift(kit.read_file(models, "kit models"), pfets.pop(), shift))
    dvtshift = run(paths["plain"], "dvtshift", models=card.resolve())

    entry = f"{cell_name} {corner} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
    return (compare_zero_shift(f"zero-shift wrapper against plain netlist, {entry}", zero, plain)
            + compare_dvtshift(f"{shift * 1e3:g} mV pFET shift, wrapper against dvtshift, {entry}", shifted, dvtshift)), plain


# Ageing: a DC test phase in which every defect ends charged

ALL_CHARGED_SHARE = 0.001


def all_charged_shifts(ageing, netlist, models):
    """{device: shift in V} by the occupancy path, every device held at the single phase's VDD, and the
    population mean of each polarity's charged share."""
    from .ageing import occupancy

    if len(ageing.phases) != 1 or ageing.repeats != 1:
        raise FlowError(f"{ageing.path}: the all-charged check takes one phase run once")
    phase = ageing.phases[0]
    held = occupancy.Constant(phase.seconds, phase.kelvin, phase.vdd)
    charged = {}
    for polarity, found in ageing.kinetics.items():
        charged[polarity] = occupancy.mean_charged(found.coefficients(), [held], 1, ageing.defects[polarity].tinv)
    shifts = {}
    for device in netlist.devices:
        defects = ageing.defects[device.polarity]
        width, length = kit.gate_area(models, device)
        count, eta = occupancy.device_mean(defects.density, defects.eta_area, width, length, charged[device.polarity])
        shifts[device.name] = eta * count
    return shifts, charged


def all_charged_check(config, corner, cell_name, ageing_path, folder, slew=10e-12, load=2.88e-15):
    """CLK to Q with the occupancy path's shifts against nd eta_area (the shift when every defect is charged)
    applied to each polarity's card through dvtshift."""
    from .ageing import configuration

    ageing = configuration.load(ageing_path)
    description = cells.find(cell_name)
    netlist, paths = benches.netlists(config, cell_name, folder)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    models = flowconfig.kit_path(config, "models", corner)
    folder = Path(folder)

    def run(path, name, shifts="", card=None):
        return measure(config, corner, description, netlist, header, path, folder / name, slew, load, shifts, card)

    shifts, charged = all_charged_shifts(ageing, netlist, models)
    occupied = run(paths["wrapped"], "occupancy", wrap.instance_parameters(netlist, shifts))

    text = kit.read_file(models, "kit models")
    hand = {}
    for polarity in ("n", "p"):
        used = {d.model for d in netlist.devices if d.polarity == polarity}
        if len(used) != 1:
            raise FlowError(f"{cell_name}: {polarity}FETs use models {sorted(used)}, expected one")
        defects = ageing.defects[polarity]
        hand[polarity] = defects.density * defects.eta_area * 1e-3
        text = wrap.model_card_with_dvtshift(text, used.pop(), hand[polarity])
    card = folder / "models-all-charged.pm"
    card.write_text(text)
    dvtshift = run(paths["plain"], "dvtshift", card=card.resolve())

    entry = f"{cell_name} {corner} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
    name = (f"all charged ({charged['p']:.6f} of pFET and {charged['n']:.6f} of nFET defects), occupancy path "
            f"against nd eta_area of {hand['p'] * 1e3:.3f} and {hand['n'] * 1e3:.3f} mV through dvtshift, {entry}")
    return [Comparison(name, edge, occupied[edge].delay, dvtshift[edge].delay,
                       within_share(occupied[edge].delay, dvtshift[edge].delay, ALL_CHARGED_SHARE))
            for edge in ("rise", "fall")]


# Ageing: duty factors against a reference chain on square waves from the gate waveforms

# The aged CLK to Q of the closed form against the chain on each device's square wave, as a share of that chain's
# ageing. Both see the same two levels, so their difference is our code's. The closed form's miss of the edges,
# the thesis's own abstraction, shows against the chain on the gate waveform and is printed as a figure that never
# fails the check (design review, duty-abstraction).
DUTY_SHARE = 0.10
# the reference chain's resampling step, and the bias change below which neighbouring intervals are merged
REFERENCE_STEP = 1e-12
MERGE_VOLTS = 1e-4


@dataclasses.dataclass(frozen=True)
class SquareWave:
    """A gate bias as two levels over the window: high above VDD/2 and low below. boundaries run from 0 to the
    window's length and levels hold each interval's bias. A gate that never crosses has one interval at its mean,
    and high or low is None for the level it never reaches."""

    boundaries: np.ndarray
    levels: np.ndarray
    duty: float
    frequency: float
    high: object
    low: object
    mean: float

    def samples(self):
        """(times, volts) for occupancy.markov_reference, which holds each interval at the mean of its ends."""
        # Each level goes in as a peak of twice its value at the interval's middle between zeros at its ends, so
        # both halves of the interval are held at exactly that level and no edge is invented between levels.
        middles = (self.boundaries[:-1] + self.boundaries[1:]) / 2
        times = np.empty(2 * len(self.levels) + 1)
        volts = np.zeros_like(times)
        times[0::2] = self.boundaries
        times[1::2] = middles
        volts[1::2] = 2 * self.levels
        return times, volts


def square_wave(times, values, window, vdd):
    """The square wave of one gate bias over the window, from its own VDD/2 crossings.

    The bias is taken as linear between samples and below zero as zero. Each crossing is interpolated between
    the two samples either side of it, and high and low are the time-weighted means of the bias above and below
    VDD/2."""
    times = _waveform_row("times", times)
    values = _waveform_row("values", values)
    if values.shape != times.shape:
        raise FlowError(f"{len(times)} times but {len(values)} values")
    if np.any(np.diff(times) < 0):
        raise FlowError("times run backwards")
    positive("VDD", vdd)
    if not (math.isfinite(window.start) and math.isfinite(window.end) and window.end > window.start):
        raise FlowError(f"window {window.start!r} to {window.end!r} s is empty")
    if times[0] > window.start or times[-1] < window.end:
        raise FlowError(f"the waveform from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns does not cover the "
                        f"window {window.start * 1e9:g} to {window.end * 1e9:g} ns")

    # the window's piece of the bias, from 0
    inside = (times > window.start) & (times < window.end)
    nodes = np.concatenate(([window.start], times[inside], [window.end])) - window.start
    volts = np.clip(np.concatenate(([np.interp(window.start, times, values)], values[inside],
                                    [np.interp(window.end, times, values)])), 0.0, None)

    # crossings as nodes at VDD/2
    half = 0.5 * vdd
    above = volts > half
    crossed = np.flatnonzero(above[:-1] != above[1:])
    fraction = (half - volts[crossed]) / (volts[crossed + 1] - volts[crossed])
    instants = nodes[crossed] + fraction * (nodes[crossed + 1] - nodes[crossed])
    nodes = np.insert(nodes, crossed + 1, instants)
    volts = np.insert(volts, crossed + 1, half)

    # every piece now lies on one side of VDD/2
    steps = np.diff(nodes)
    kept = steps > 0
    beginnings = nodes[:-1][kept]
    steps = steps[kept]
    areas = steps * (volts[:-1] + volts[1:])[kept] / 2
    high = ((volts[:-1] + volts[1:]) / 2 > half)[kept]
    length = float(nodes[-1])
    mean = float(areas.sum() / length)

    changes = np.flatnonzero(high[1:] != high[:-1]) + 1
    if not len(changes):
        return SquareWave(np.array([0.0, length]), np.array([mean]), float(high[0]), 0.0,
                          mean if high[0] else None, None if high[0] else mean, mean)
    high_level = float(areas[high].sum() / steps[high].sum())
    low_level = float(areas[~high].sum() / steps[~high].sum())
    starts = np.concatenate(([0], changes))
    boundaries = np.append(beginnings[starts], length)
    levels = np.where(high[starts], high_level, low_level)
    rises = int(np.count_nonzero(high[changes]))
    return SquareWave(boundaries, levels, float(steps[high].sum() / length), rises / length, high_level,
                      low_level, mean)


def _waveform_row(name, value):
    row = finite_array(name, value)
    if row.ndim != 1 or len(row) < 2:
        raise FlowError(f"{name} must be one row of at least 2 samples, not shape {row.shape}")
    return row


def merged(grid, volts):
    """The waveform with runs of samples within MERGE_VOLTS of the run's first one joined, so flat stretches
    cost one interval. The reference chain holds each interval at the mean of its ends."""
    keep = [0]
    for index in range(1, len(volts) - 1):
        if abs(volts[index] - volts[keep[-1]]) > MERGE_VOLTS:
            keep.append(index)
    keep.append(len(volts) - 1)
    return grid[keep], volts[keep]


def duty_shifts(ageing, netlist, models, times, biases, window):
    """{path: {device: shift in V}} for the single enabled phase of a test workload, by three paths: the closed
    form on each device's DF, f, VH and VL, the reference chain on the square wave of its own crossings, and the
    reference chain on its gate waveform."""
    from .ageing import occupancy, stress

    phase = ageing.phases[0]
    periods = phase.seconds / window.seconds
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise FlowError(f"{ageing.path}: the phase of {phase.seconds:g} s is not a whole number of "
                        f"{window.seconds:g} s stress windows")
    periods = int(round(periods))
    grid = np.arange(0.0, window.seconds + 0.5 * REFERENCE_STEP, REFERENCE_STEP)
    populations = {polarity: found.coefficients() for polarity, found in ageing.kinetics.items()}
    shifts = {"closed form": {}, "square wave": {}, "gate waveform": {}}
    for device in netlist.devices:
        rows = populations[device.polarity]
        defects = ageing.defects[device.polarity]
        start = occupancy.reference(rows, phase.kelvin, defects.tinv)

        def chained(chain_times, chain_volts):
            after = occupancy.markov_reference(rows, chain_times, chain_volts, phase.kelvin, defects.tinv, periods,
                                               start)
            return float(np.mean(after - start))

        summary = stress.summarise(times, biases[device.name], phase.vdd, window, phase.seconds, phase.kelvin)
        charged = {"closed form": occupancy.mean_charged(rows, [summary], 1, defects.tinv),
                   "square wave": chained(*square_wave(times, biases[device.name], window, phase.vdd).samples())}
        volts = np.clip(np.interp(window.start + grid, times, biases[device.name]), 0.0, None)
        charged["gate waveform"] = chained(*merged(grid, volts))

        width, length = kit.gate_area(models, device)
        for path, value in charged.items():
            count, eta = occupancy.device_mean(defects.density, defects.eta_area, width, length, value)
            shifts[path][device.name] = eta * count
    return shifts


def duty_check(config, corner, cell_name, ageing_path, folder, slew=10e-12, load=2.88e-15):
    """(comparisons, shifts, figures) of a test workload at one entry. The aged CLK to Q of the closed form is
    compared with the chain's on the square waves, within DUTY_SHARE of that chain's ageing, and each figure line
    gives the closed form's error against the chain on the gate waveforms, which never fails."""
    from .ageing import configuration, stress

    ageing = configuration.load(ageing_path)
    if len(ageing.phases) != 1 or ageing.repeats != 1 or not ageing.phases[0].enable:
        raise FlowError(f"{ageing.path}: the duty check takes one enabled phase run once")
    description = cells.find(cell_name)
    netlist, paths = benches.netlists(config, cell_name, folder)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    models = flowconfig.kit_path(config, "models", corner)
    runs = Path(folder) / ageing.name

    def run(name, shifts=None):
        words = wrap.instance_parameters(netlist, shifts) if shifts else ""
        return measure(config, corner, description, netlist, header, paths["wrapped"], runs / name, slew, load,
                       words)

    bench = benches.make_bench(config, corner, description, netlist, paths["wrapped"], header)
    times, biases, window = stress.waveforms(runs / "stress", bench, netlist, ageing.phases[0], None,
                                             ageing.cycles, ageing.stress_seed)
    shifts = duty_shifts(ageing, netlist, models, times, biases, window)
    unaged = run("fresh")
    closed = run("closed", shifts["closed form"])
    square = run("square", shifts["square wave"])
    waveform = run("waveform", shifts["gate waveform"])

    entry = f"{cell_name} {corner} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
    comparisons, figures = [], []
    for edge in ("rise", "fall"):
        ageing_ps = (square[edge].delay - unaged[edge].delay) * 1e12
        name = (f"duty factors of {ageing.name}, closed form against the chain on the crossings' square waves "
                f"(ageing {ageing_ps:.3f} ps, bound {DUTY_SHARE * abs(ageing_ps):.3f} ps), {entry}")
        comparisons.append(Comparison(name, edge, closed[edge].delay, square[edge].delay,
                                      within_ageing(closed[edge].delay, square[edge].delay, unaged[edge].delay)))

        reference_ps = (waveform[edge].delay - unaged[edge].delay) * 1e12
        error_ps = (closed[edge].delay - waveform[edge].delay) * 1e12
        share = f"{100 * error_ps / reference_ps:+.1f} %" if reference_ps else "no ageing"
        figures.append(f"figure two-level abstraction of {ageing.name} {edge}, closed form against the chain on the "
                       f"gate waveforms, {entry}: {closed[edge].delay * 1e12:.4f} ps against "
                       f"{waveform[edge].delay * 1e12:.4f} ps ({error_ps:+.4f} ps, {share} of the chain's ageing "
                       f"{reference_ps:.3f} ps)")
    return comparisons, shifts, figures


def within_ageing(first, reference, fresh_value, share=DUTY_SHARE):
    """first within share of the reference's ageing (reference less fresh) of the reference."""
    return abs(first - reference) <= share * abs(reference - fresh_value)
