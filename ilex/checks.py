"""Our own checks of the wrapper against second simulations, at one delay table entry."""

import dataclasses
from pathlib import Path

import numpy as np

from . import FlowError, cells, config as flowconfig, kit, wrap
from .characterise import delay, fresh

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
    bench = fresh.make_bench(config, corner, description, netlist, path, header, shifts)
    if models is not None:
        bench = dataclasses.replace(bench, models=str(models))
    return delay.measure(folder, bench.at(slew), description.arcs[0], slew, load)


def wrapper_checks(config, corner, cell_name, folder, slew=10e-12, load=2.88e-15, shift=0.05):
    """Zero-shift wrapped against plain, and a uniform pFET shift against dvtshift on a copy of the pFET card."""
    description = cells.find(cell_name)
    netlist, paths = fresh.netlists(config, cell_name, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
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
    netlist, paths = fresh.netlists(config, cell_name, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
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


# Ageing: duty factors against a reference chain on the gate waveforms

# The aged CLK to Q of the closed form against the reference chain's, as a share of the reference's ageing.
# The closed form sees two levels and misses the edges, which alone put it 5.2 and 11.5 % (rise, fall) below the
# chain on the asymmetric test workload, where a swapped duty factor put it 49 and 207 % above (review row 27).
DUTY_SHARE = 0.25
# the reference chain's resampling step, and the bias change below which neighbouring intervals are merged
REFERENCE_STEP = 1e-12
MERGE_VOLTS = 1e-4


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
    """{path: {device: shift in V}} of the closed form on each device's duty factor and of the reference chain
    on its gate waveform, for the single enabled phase of a test workload."""
    from .ageing import occupancy, stress

    phase = ageing.phases[0]
    periods = phase.seconds / window.seconds
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise FlowError(f"{ageing.path}: the phase of {phase.seconds:g} s is not a whole number of "
                        f"{window.seconds:g} s stress windows")
    grid = np.arange(0.0, window.seconds + 0.5 * REFERENCE_STEP, REFERENCE_STEP)
    populations = {polarity: found.coefficients() for polarity, found in ageing.kinetics.items()}
    shifts = {"closed form": {}, "reference": {}}
    for device in netlist.devices:
        rows = populations[device.polarity]
        defects = ageing.defects[device.polarity]
        start = occupancy.reference(rows, phase.kelvin, defects.tinv)
        summary = stress.summarise(times, biases[device.name], phase.vdd, window, phase.seconds, phase.kelvin)
        closed = occupancy.mean_charged(rows, [summary], 1, defects.tinv)
        volts = np.clip(np.interp(window.start + grid, times, biases[device.name]), 0.0, None)
        times_kept, volts_kept = merged(grid, volts)
        after = occupancy.markov_reference(rows, times_kept, volts_kept, phase.kelvin, defects.tinv,
                                           int(round(periods)), start)
        chained = float(np.mean(after - start))
        width, length = kit.gate_area(models, device)
        for path, charged in (("closed form", closed), ("reference", chained)):
            count, eta = occupancy.device_mean(defects.density, defects.eta_area, width, length, charged)
            shifts[path][device.name] = eta * count
    return shifts


def duty_check(config, corner, cell_name, ageing_path, folder, slew=10e-12, load=2.88e-15):
    """Aged CLK to Q from the closed form against the same arc from the reference chain, for an asymmetric test
    workload, within DUTY_SHARE of the reference's ageing."""
    from .ageing import configuration, stress

    ageing = configuration.load(ageing_path)
    if len(ageing.phases) != 1 or ageing.repeats != 1 or not ageing.phases[0].enable:
        raise FlowError(f"{ageing.path}: the duty check takes one enabled phase run once")
    description = cells.find(cell_name)
    netlist, paths = fresh.netlists(config, cell_name, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
    models = flowconfig.kit_path(config, "models", corner)
    folder = Path(folder)

    def run(name, shifts=None):
        words = wrap.instance_parameters(netlist, shifts) if shifts else ""
        return measure(config, corner, description, netlist, header, paths["wrapped"], folder / name, slew, load,
                       words)

    bench = fresh.make_bench(config, corner, description, netlist, paths["wrapped"], header)
    times, biases, window = stress.waveforms(folder / "stress", bench, netlist, ageing.phases[0], None,
                                             ageing.cycles, ageing.stress_seed)
    shifts = duty_shifts(ageing, netlist, models, times, biases, window)
    unaged = run("fresh")
    closed = run("closed", shifts["closed form"])
    chained = run("reference", shifts["reference"])

    entry = f"{cell_name} {corner} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
    comparisons = []
    for edge in ("rise", "fall"):
        ageing_ps = chained[edge].delay - unaged[edge].delay
        name = (f"duty factors of {ageing.name}, closed form against the reference chain (ageing "
                f"{ageing_ps * 1e12:.3f} ps, bound {DUTY_SHARE * abs(ageing_ps) * 1e12:.3f} ps), {entry}")
        comparisons.append(Comparison(name, edge, closed[edge].delay, chained[edge].delay,
                                      within_ageing(closed[edge].delay, chained[edge].delay, unaged[edge].delay)))
    return comparisons, shifts


def within_ageing(first, reference, fresh_value, share=DUTY_SHARE):
    """first within share of the reference's ageing (reference less fresh) of the reference."""
    return abs(first - reference) <= share * abs(reference - fresh_value)
