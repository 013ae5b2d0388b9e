"""Our own checks of the wrapper against second simulations, at one delay table entry."""

import dataclasses
from pathlib import Path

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


def wrapper_checks(config, corner, cell_name, folder, slew=10e-12, load=2.88e-15, shift=0.05):
    """Zero-shift wrapped against plain, and a uniform pFET shift against dvtshift on a copy of the pFET card."""
    description = cells.find(cell_name)
    netlist, paths = fresh.netlists(config, cell_name, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
    arc = description.arcs[0]
    folder = Path(folder)

    def run(path, name, shifts="", models=None):
        bench = fresh.make_bench(config, corner, description, netlist, path, header, shifts)
        if models is not None:
            bench = dataclasses.replace(bench, models=str(models))
        return delay.measure(folder / name, bench.at(slew), arc, slew, load)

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
