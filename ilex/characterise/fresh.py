"""Fresh characterisation of a cell at a corner, through the wrapper at zero shift."""

import json
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, liberty, spice, wrap
from . import bench as benches, capacitance, delay

DELAY_VARIABLES = ["input_net_transition", "total_output_net_capacitance"]


def delay_template(header):
    for name, (variables, indices) in header.templates.items():
        if variables == DELAY_VARIABLES:
            return name, indices
    raise FlowError(f"{header.path}: no lu_table_template over {DELAY_VARIABLES}")


def netlists(config, cell_name, folder=None):
    """Step 1: the plain and the wrapped netlist of a kit cell, under build/netlist unless a folder is given."""
    cell = kit.cell_netlist(flowconfig.kit_path(config, "netlist"), cell_name)
    folder = Path(folder or Path(config["build"]) / "netlist")
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"plain": folder / f"{cell_name}.plain.sp", "wrapped": folder / f"{cell_name}.wrapped.sp"}
    paths["plain"].write_text(f"* {cell_name} from the kit, M devices as OSDI N instances\n" + wrap.plain(cell))
    paths["wrapped"].write_text(f"* {cell_name} with a threshold-shift source at every gate\n" + wrap.wrapped(cell))
    return cell, paths


def make_bench(config, corner, description, netlist, path, header, shifts=""):
    simulation = config["simulation"]
    return benches.bench(
        description, netlist, Path(path).resolve(), header,
        flowconfig.kit_path(config, "models", corner), flowconfig.kit_path(config, "osdi"), shifts,
        steps=tuple((slew * 1e-12, step * 1e-12) for slew, step in simulation["max_step_ps"]),
        side_slew=simulation["side_slew_ps"] * 1e-12,
        options=f"reltol={simulation['reltol']:g}")


def characterise(config, corner, cell_name):
    """Steps 1 and 2 for one cell. Writes build/fresh/CORNER/CELL.lib and .json, or .failed naming each entry."""
    description = cells.find(cell_name)
    netlist, paths = netlists(config, cell_name)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", corner))
    area = kit.cell_area(flowconfig.kit_path(config, "lef"), cell_name)
    bench = make_bench(config, corner, description, netlist, paths["wrapped"], header)
    template, (slews, loads) = delay_template(header)
    unit_t, unit_c = header.time_unit, header.capacitance_unit

    jobs, keys = [], []
    for arc in description.arcs:
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                jobs.append((delay.measure, (bench.at(slew * unit_t), arc, slew * unit_t, load * unit_c)))
                keys.append(("delay", arc, i, j))
    cap_slew = config["simulation"]["capacitance_slew_ps"] * 1e-12
    for pin, states in description.capacitance_states.items():
        for state in states:
            jobs.append((capacitance.measure, (bench.at(cap_slew), pin, state, cap_slew)))
            keys.append(("capacitance", pin, state))

    out = Path(config["build"]) / "fresh" / corner
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(config["build"]) / "runs" / f"fresh-{corner}-{cell_name}"
    results = spice.run_all(jobs, runs, config["simulation"]["workers"])
    failed = [error for _, error, _ in results if error]
    for stale in (out / f"{cell_name}.lib", out / f"{cell_name}.failed"):
        stale.unlink(missing_ok=True)
    if failed:
        (out / f"{cell_name}.failed").write_text("\n".join(failed) + "\n")
        raise FlowError(f"{cell_name} at {corner}: {len(failed)} of {len(jobs)} runs failed, "
                        f"left out of the library; see {out / (cell_name + '.failed')}")

    tables, caps, seconds = {}, {}, {"delay": [], "capacitance": []}
    for key, (value, _, spent) in zip(keys, results):
        seconds[key[0]].append(spent)
        if key[0] == "delay":
            _, arc, i, j = key
            arc_tables = tables.setdefault(arc, {kind: np.zeros((len(slews), len(loads)))
                                                 for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")})
            arc_tables["cell_rise"][i, j] = value["rise"].delay / unit_t
            arc_tables["rise_transition"][i, j] = value["rise"].slew / unit_t
            arc_tables["cell_fall"][i, j] = value["fall"].delay / unit_t
            arc_tables["fall_transition"][i, j] = value["fall"].slew / unit_t
        else:
            caps.setdefault(key[1], []).append(value)
    capacitances = {pin: (capacitance.greatest(r for r, _ in found) / unit_c,
                          capacitance.greatest(f for _, f in found) / unit_c) for pin, found in caps.items()}

    timings = {}
    for arc, arc_tables in tables.items():
        timings.setdefault(arc.pin, []).append(liberty.timing_group(arc, template, (slews, loads), arc_tables))
    limits = {"max_transition": float(header.group["default_max_transition"] or slews[-1]),
              "max_capacitance": float(loads[-1])}
    group = liberty.cell_group(description, area, capacitances, timings, limits)
    name = f"ilex_fresh_{corner}_{cell_name}"
    comment = (f"Generated by ilex (python -m ilex fresh): fresh {cell_name} at {corner}, every table from ngspice "
               f"through the zero-shift wrapper; header from {header.path.name}")
    liberty.write(liberty.library(header, name, comment, [group]), out / f"{cell_name}.lib")

    record = {
        "cell": cell_name, "corner": corner, "vdd": header.vdd, "temperature": header.temperature,
        "capacitance_ff": {pin: list(value) for pin, value in capacitances.items()},
        "runs": {kind: {"count": len(spent), "seconds_each": round(float(np.mean(spent)), 3) if spent else None,
                        "seconds_total": round(float(np.sum(spent)), 1)} for kind, spent in seconds.items()},
    }
    (out / f"{cell_name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return out / f"{cell_name}.lib"
