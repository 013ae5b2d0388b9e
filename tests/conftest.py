import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilex import FlowError, config as flowconfig, spice
from ilex.characterise import capture

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ci_config(tmp_path):
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    config["build"] = str(tmp_path / "build")
    config["simulation"]["workers"] = min(4, len(os.sched_getaffinity(0)))
    return config


@pytest.fixture
def kit_available():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME"):
        pytest.fail("ngspice, PDK_ROOT or FLOW_HOME is missing; these tests need the kit and ngspice")


# Deck reading

def pwl(deck, node):
    """(time, volts) points of the pwl source that drives node."""
    line = next(line for line in deck.split("\n") if line.startswith(f"v{node} "))
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossings(points, level):
    """Times at which a pwl source crosses level, rising or falling."""
    found = []
    for (time0, volts0), (time1, volts1) in zip(points, points[1:]):
        if volts0 < level <= volts1 or volts0 > level >= volts1:
            found.append(time0 + (level - volts0) * (time1 - time0) / (volts1 - volts0))
    return found


def level_at(points, time):
    """The level of a pwl source at a time, its last level beyond its last point."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# Second simulation of a constraint: a sweep of the data edge, judged capture by capture without Search

def sweep(folder, bench, arc, slew, load, captures):
    """Outcomes of ((kind, edge), offset) captures in one transient, behind the relaxed captures they need."""
    transient = capture.Transient(bench, arc, slew, slew, load)
    edges = sorted({capture.relaxed_edge(arc, kind, edge) for (kind, edge), _ in captures
                    if capture.needs_relaxed(arc, kind, edge)})
    for edge in edges:
        transient.add(capture.Capture("setup", edge, transient.relaxed_offset()))
    for (kind, edge), offset in captures:
        transient.add(capture.Capture(kind, edge, offset))
    result = spice.run(transient.deck("sweep"), folder, bench.osdi)
    measured = capture.read(transient, result, "sweep")

    relaxed = {}
    for number, edge in enumerate(edges):
        stayed, delay, _ = measured[number]
        if not stayed or delay is None or delay <= 0:
            raise FlowError(f"sweep: the relaxed {edge} capture did not switch; see {result.deck}")
        relaxed[edge] = delay
    outcomes = []
    for number, ((kind, edge), _) in enumerate(captures, start=len(edges)):
        reference = relaxed.get(capture.relaxed_edge(arc, kind, edge))
        outcomes.append(capture.judge(measured[number], reference, bench.vdd, capture.glitch_limit(bench, arc)))
    return outcomes


def sweep_around(folder, bench, arc, slew, load, values, workers, step=0.1e-12, steps=10):
    """{(kind, edge): (first passing offset, {offset: outcome})} of a sweep of the data edge over steps either
    side of each value in values ({(kind, edge): offset}), one transient a table."""
    jobs, keys = [], []
    for key, value in values.items():
        offsets = [value + number * step for number in range(-steps, steps + 1)]
        jobs.append((sweep, (bench, arc, slew, load, [(key, offset) for offset in offsets])))
        keys.append((key, offsets))
    results = spice.run_all(jobs, folder, workers)
    errors = [error for _, error, _ in results if error]
    if errors:
        raise FlowError(f"sweep failed: {errors[0]}")
    found = {}
    for (key, offsets), (outcomes, _, _) in zip(keys, results):
        outcomes = dict(zip(offsets, outcomes))
        found[key] = (first_passing({offset: outcome.passed for offset, outcome in outcomes.items()}), outcomes)
    return found


def first_passing(passed):
    """The least offset of a sweep ({offset: passed}) from which every larger offset passes.

    A sweep that never passes, or that passes at its least offset too, does not place the value and raises."""
    if not passed:
        raise FlowError("sweep has no outcomes")
    for offset, verdict in passed.items():
        if not isinstance(verdict, (bool, np.bool_)):
            raise FlowError(f"sweep outcome at {offset * 1e12:.3f} ps is {verdict!r}, not a verdict")
    offsets = sorted(passed)
    if not passed[offsets[-1]]:
        raise FlowError(f"sweep fails at its largest offset {offsets[-1] * 1e12:.3f} ps")
    index = len(offsets) - 1
    while index > 0 and passed[offsets[index - 1]]:
        index -= 1
    if index == 0:
        raise FlowError(f"sweep passes at its least offset {offsets[0] * 1e12:.3f} ps")
    return offsets[index]


# Liberty reading

def library_tables(path):
    """(tables in library units by our table names, {input pin: (rise, fall) capacitance}, area, the delay tables'
    two index lists) of the one cell in a library we wrote."""
    from liberty.parser import parse_liberty

    cell = parse_liberty(Path(path).read_text()).get_groups("cell")[0]
    tables, capacitances, axes = {}, {}, None
    for pin in cell.get_groups("pin"):
        if pin["direction"] == "input":
            capacitances[str(pin.args[0])] = (float(pin["rise_capacitance"]), float(pin["fall_capacitance"]))
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"])
            for group in timing.groups:
                name = group.group_name
                if kind.startswith(("setup", "hold")):
                    name = f"{kind.split('_')[0]}_{name.split('_')[0]}"
                tables[name] = np.array(group.get_array("values"))
                if name == "cell_rise":
                    axes = [np.array(group.get_array(key))[0] for key in ("index_1", "index_2")]
    return tables, capacitances, float(cell["area"]), axes
