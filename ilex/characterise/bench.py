"""What every characterisation deck shares: the corner, the netlist, the thresholds and the driver waveform."""

import dataclasses
from pathlib import Path

from .. import FlowError, config as flowconfig, kit, wrap
from ..kit import driver_times

DELAY_VARIABLES = ["input_net_transition", "total_output_net_capacitance"]
CONSTRAINT_VARIABLES = ["constrained_pin_transition", "related_pin_transition"]


@dataclasses.dataclass(frozen=True)
class Bench:
    """Everything a worker needs to write and judge a deck for one cell at one corner. Times in s, caps in F."""

    cell: object
    ports: tuple
    models: str
    netlist: str
    osdi: str
    vdd: float
    temperature: float
    thresholds: dict
    slew_derate: float
    driver: dict
    time_unit: float
    capacitance_unit: float
    shifts: str = ""
    max_step: float = None
    # (slew, maximum step) pairs of the step study, in s: for delay, slew and capacitance runs, and for the
    # captures of a setup and hold search
    steps: tuple = ()
    constraint_steps: tuple = ()
    side_slew: float = 20e-12
    options: str = "reltol=1e-4"
    # the corner's multiple of the allowances after a measured edge and of the initialising pulses
    settle: float = 1.0
    # {output pin: gate nets of the transistors that drive it}
    output_gates: dict = dataclasses.field(default_factory=dict)

    def at(self, *slews):
        """This bench with the maximum step that the step study gives for runs with these input slews."""
        return dataclasses.replace(self, max_step=max_step(self.studied(self.steps), *slews))

    def at_constraint(self, *slews):
        """This bench with the step study's maximum step for setup and hold captures with these slews."""
        return dataclasses.replace(self, max_step=max_step(self.studied(self.constraint_steps), *slews))

    def studied(self, steps):
        if not steps:
            raise FlowError(f"{self.cell.name}: no maximum steps at this corner; the configuration's "
                            f"[steps.CORNER.{self.cell.name}] takes them from python -m ilex step-study")
        return steps

    def level(self, kind, edge):
        return self.thresholds[(kind, edge)] * self.vdd

    def edge(self, edge, slew):
        """Times from the edge's start and voltages of the driver waveform at this slew."""
        levels = self.driver[edge][1]
        times = driver_times(self.driver[edge], slew / self.time_unit)
        share = levels if edge == "rise" else 1.0 - levels
        return times * self.time_unit, share * self.vdd

    def duration(self, slew):
        return self.edge("rise", slew)[0][-1]

    @property
    def side_duration(self):
        return self.side_slew / 0.8

    def values(self, title, sources, measures, stop, extra=None):
        """The placeholders common to every deck."""
        if self.max_step is None:
            raise FlowError(f"{title}: no maximum step; a run takes it from the step study through at(slews)")
        values = {
            "title": title,
            "models": self.models,
            "netlist": self.netlist,
            "temp": f"{self.temperature:g}",
            "options": self.options,
            "vdd": f"{self.vdd:g}",
            "sources": "\n".join(sources),
            "ports": " ".join(self.ports),
            "cell": self.cell.name,
            "shifts": self.shifts,
            "step": f"{min(self.max_step, 1e-12):.4g}",
            "stop": f"{stop:.6g}",
            "max_step": f"{self.max_step:.4g}",
            "measures": "\n".join(measures),
        }
        values.update(extra or {})
        return values


def bench(cell, netlist, path, header, models, osdi, shifts="", **settings):
    """A Bench from our cell description, the kit netlist's port order and a corner's Liberty header."""
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[("input", edge)] = header.threshold("input", edge)
        thresholds[("output", edge)] = header.threshold("output", edge)
        thresholds[("slew_lower", edge)] = header.values[f"slew_lower_threshold_pct_{edge}"] / 100.0
        thresholds[("slew_upper", edge)] = header.values[f"slew_upper_threshold_pct_{edge}"] / 100.0
    pins = {pin.name.lower(): pin.name for pin in cell.pins}
    ports = []
    for port in netlist.ports:
        key = port.lower()
        if key in ("vdd", "vss"):
            ports.append(key)
        elif key in pins:
            ports.append(pins[key].lower())
        else:
            raise FlowError(f"{cell.name}: kit port {port} is not in the cell description")
    missing = set(pins) - {port.lower() for port in netlist.ports}
    if missing:
        raise FlowError(f"{cell.name}: pins {sorted(missing)} are not ports of the kit netlist")
    gates = {pin.name: kit.output_gates(netlist, pin.name) for pin in cell.pins
             if pin.direction == "output" and netlist.devices}
    return Bench(cell, tuple(ports), str(models), str(path), str(osdi), header.vdd, header.temperature, thresholds,
                 header.values["slew_derate_from_library"], header.driver, header.time_unit,
                 header.capacitance_unit, shifts, output_gates=gates, **settings)


def template(header, variables):
    for name, (found, indices) in header.templates.items():
        if found == variables:
            return name, indices
    raise FlowError(f"{header.path}: no lu_table_template over {variables}")


def delay_template(header):
    return template(header, DELAY_VARIABLES)


def netlists(config, cell_name, folder=None):
    """The plain and the wrapped netlist of a kit cell, under build/netlist unless a folder is given."""
    cell = kit.cell_netlist(flowconfig.kit_path(config, "netlist"), cell_name)
    folder = Path(folder or Path(config["build"]) / "netlist")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"plain": folder / f"{cell_name}.plain.sp", "wrapped": folder / f"{cell_name}.wrapped.sp"}
    paths["plain"].write_text(f"* {cell_name} from the kit, M devices as OSDI N instances\n" + wrap.plain(cell))
    paths["wrapped"].write_text(f"* {cell_name} with a threshold-shift source at every gate\n" + wrap.wrapped(cell))
    return cell, paths


def make_bench(config, corner, description, netlist, path, header, shifts=""):
    """A Bench with the cell's maximum steps at the corner, where the configuration has them; without them only
    a bench given its own step (the step study's) can run."""
    simulation = config["simulation"]
    delay_steps, constraint_steps = flowconfig.steps(config, corner, description.name) or ((), ())
    return bench(
        description, netlist, Path(path).resolve(), header,
        flowconfig.kit_path(config, "models", corner), flowconfig.kit_path(config, "osdi"), shifts,
        steps=tuple((slew * 1e-12, step * 1e-12) for slew, step in delay_steps),
        constraint_steps=tuple((slew * 1e-12, step * 1e-12) for slew, step in constraint_steps),
        side_slew=simulation["side_slew_ps"] * 1e-12,
        options=f"reltol={simulation['reltol']:g} abstol={simulation['abstol']:g}",
        settle=config["corner"][corner]["settle"])



def max_step(steps, *slews):
    """The maximum step for a run with these input slews, from (slew, step) pairs of the step study.

    A slew at a studied slew takes its step, one between two studied slews the lesser of their two, and one
    beyond either end the step of that end. The run takes the least over its slews, so no edge gets a step
    coarser than was studied on both sides of it."""
    steps = sorted(steps)
    if not steps or not slews:
        raise FlowError("no maximum step: the step list or the run's slews are empty")
    chosen = []
    for slew in slews:
        at = [step for studied, step in steps if abs(studied - slew) <= 1e-9 * studied]
        below = [step for studied, step in steps if studied < slew]
        above = [step for studied, step in steps if studied > slew]
        if at:
            chosen.append(at[0])
        else:
            chosen.append(min(([below[-1]] if below else []) + ([above[0]] if above else [])))
    return min(chosen)


class Waveform:
    """A piecewise-linear input: measured edges follow the driver waveform, side edges are straight ramps.

    A side edge only sets a state, and a ramp has two corners where the driver waveform has seventeen, each of
    which ngspice takes as a breakpoint and restarts its step at."""

    def __init__(self, bench, level):
        self.bench = bench
        self.points = [(0.0, level * bench.vdd)]
        self.level = level

    def to(self, level, start, slew=None):
        if level == self.level:
            return self
        if start <= self.points[-1][0]:
            raise FlowError(f"edge at {start:g} s starts before the waveform's last point")
        if slew is None:
            ramp = self.bench.side_duration
            self.points += [(start, self.level * self.bench.vdd), (start + ramp, level * self.bench.vdd)]
        else:
            times, volts = self.bench.edge("rise" if level else "fall", slew)
            self.points += list(zip(start + times, volts))
        self.level = level
        return self

    def source(self, node):
        pairs = " ".join(f"{time:.12g} {volt:.6g}" for time, volt in self.points)
        return f"v{node} {node} 0 pwl({pairs})"
