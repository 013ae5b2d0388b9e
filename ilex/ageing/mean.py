"""Stress and occupancy for one cell and corner, and the mean method's aged arcs at one reference entry.

Every ageing configuration's phases are run by stress.py, each device's mean number of charged defects and mean
impact follow from occupancy.py, and the mean method shifts each device by eta N_T. The aged CLK to QN and the
four setup and hold values are then simulated at the centre entry of their tables, fresh and aged side by side.
"""

import io
import json
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice, wrap
from ..characterise import bench as benches, constraint, delay
from ..characterise.search import bracket
from ..inputs import is_number
from . import configuration, occupancy, shifts, stress

# reference entries: the centre of the delay table and of the constraint table
DELAY_ENTRY = (3, 3)
CONSTRAINT_ENTRY = (3, 3)
# half-width of an aged search's starting bracket around the fresh value
AGED_HALF_WIDTH = 0.35e-12


def case_name(held):
    return "enabled" if held is None else f"held {held}"


def stress_jobs(ageing, bench, netlist):
    """(key, job) of every stress run: an enabled phase once, a gated phase for each held value."""
    found = []
    for phase in ageing.phases:
        for held in stress.held_values(bench.cell.name, phase):
            found.append(((phase.name, held), (stress.run, (bench, netlist, phase, held, ageing.cycles,
                                                            ageing.stress_seed))))
    return found


def device_phases(ageing, summaries, device, held):
    """The occupancy phases of one device for one case, in workload order. A phase run once serves every case."""
    found = []
    for phase in ageing.phases:
        key = (phase.name, held if (phase.name, held) in summaries else None)
        if key not in summaries:
            raise FlowError(f"phase {phase.name} has no stress run for held value {held}")
        found.append(summaries[key][device])
    return found


def occupancies(ageing, summaries, netlist, models):
    """{case: {device: figures}} of every case, with N_T, eta, the shift of the mean method and the duty factors."""
    coefficients = {polarity: found.coefficients() for polarity, found in ageing.kinetics.items()}
    result = {}
    for held in stress.cases(ageing, netlist.name):
        devices = {}
        for device in netlist.devices:
            defects = ageing.defects[device.polarity]
            phases = device_phases(ageing, summaries, device.name, held)
            charged = occupancy.mean_charged(coefficients[device.polarity], phases, ageing.repeats, defects.tinv)
            width, length = kit.gate_area(models, device)
            count, eta = occupancy.device_mean(defects.density, defects.eta_area, width, length, charged)
            devices[device.name] = {
                "polarity": device.polarity, "nfin": device.nfin, "charged": charged, "n_t": count,
                "eta_mv": eta * 1e3, "shift_mv": eta * count * 1e3,
                "phases": [stress.record(phase) for phase in phases],
            }
        result[case_name(held)] = devices
    return result


def arcs(folder, bench, arc, check, delay_point, constraint_point, starts):
    """CLK to QN at the delay entry and the four setup and hold values at the constraint entry, in s."""
    slew, load = delay_point
    edges = delay.measure(folder, bench.at(slew), arc, slew, load)
    constrained, related, constraint_load = constraint_point
    searches, _, _ = constraint.search_entry(folder, bench.at_constraint(constrained, related), check,
                                             constrained, related, constraint_load, starts, title="aged")
    found = {"cell_rise": edges["rise"].delay, "cell_fall": edges["fall"].delay,
             "rise_transition": edges["rise"].slew, "fall_transition": edges["fall"].slew}
    for (kind, edge), search in searches.items():
        found[f"{kind}_{edge}"] = search.value
    return found


def characterise(config, ageing_paths, corner, cell_name):
    """Run every step for the given ageing configurations; write and return build/ageing/CORNER/CELL.json."""
    description = cells.find(cell_name)
    if not description.arcs or not description.constraints:
        raise FlowError(f"{cell_name}: the mean method's reference entry needs a clocked arc and a constraint")
    netlist, paths = benches.netlists(config, cell_name)
    header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
    models = flowconfig.kit_path(config, "models", corner)
    ageings = [configuration.load(path) for path in ageing_paths]
    unit_t, unit_c = header.time_unit, header.capacitance_unit
    _, (slews, loads) = benches.delay_template(header)
    _, (constrained, related) = benches.template(header, benches.CONSTRAINT_VARIABLES)
    delay_point = (slews[DELAY_ENTRY[0]] * unit_t, loads[DELAY_ENTRY[1]] * unit_c)
    constraint_point = (constrained[CONSTRAINT_ENTRY[0]] * unit_t, related[CONSTRAINT_ENTRY[1]] * unit_t,
                        loads[0] * unit_c)

    def bench_with(shifts):
        words = wrap.instance_parameters(netlist, shifts) if shifts else ""
        return benches.make_bench(config, corner, description, netlist, paths["wrapped"], header, words)

    runs = Path(config["build"]) / "runs" / f"ageing-{corner}-{cell_name}"
    workers = config["simulation"]["workers"]
    plain = bench_with({})

    # stress, every configuration at once
    jobs, keys = [], []
    for ageing in ageings:
        for key, job in stress_jobs(ageing, plain, netlist):
            jobs.append(job)
            keys.append((ageing.name, key))
    results = spice.run_all(jobs, runs / "stress", workers, f"ageing {cell_name} {corner} stress")
    errors = [error for _, error, _ in results if error]
    if errors:
        raise FlowError(f"{cell_name} at {corner}: stress run failed: {errors[0]}")
    summaries = {}
    for (name, key), (value, _, _) in zip(keys, results):
        summaries.setdefault(name, {})[key] = value
    spent = {"stress": sum(seconds for _, _, seconds in results)}

    record = {"cell": cell_name, "corner": corner, "configurations": {}}
    for ageing in ageings:
        record["configurations"][ageing.name] = {
            "repeats": ageing.repeats, "phases": [phase.name for phase in ageing.phases],
            "cases": occupancies(ageing, summaries[ageing.name], netlist, models)}

    # draws of the random methods and the training box around all of them
    drawn, seeds = draw_sets(ageings, record["configurations"], netlist)
    record["training_box"], record["draws_outside_box"] = training_box(drawn, netlist)
    record["draws"] = {" ".join(key): {"count": int(value.shape[0]), "seed": seeds[key]}
                       for key, value in drawn.items()}

    # fresh at the reference entries, then every case aged from the fresh values
    open_starts = {table: bracket() for table in constraint.TABLES}
    check, arc = description.constraints[0], description.arcs[0]
    (fresh_value, error, seconds), = spice.run_all(
        [(arcs, (plain, arc, check, delay_point, constraint_point, open_starts))], runs / "fresh", 1)
    if error:
        raise FlowError(f"{cell_name} at {corner}: fresh reference entry failed: {error}")
    spent["fresh"] = seconds
    starts = {table: bracket(fresh_value[f"{table[0]}_{table[1]}"], AGED_HALF_WIDTH)
              for table in constraint.TABLES}
    jobs, keys = [], []
    for name, found in record["configurations"].items():
        for case, devices in found["cases"].items():
            shifts = {device: figures["shift_mv"] * 1e-3 for device, figures in devices.items()}
            jobs.append((arcs, (bench_with(shifts), arc, check, delay_point, constraint_point, starts)))
            keys.append((name, case))
    results = spice.run_all(jobs, runs / "aged", workers, f"ageing {cell_name} {corner} aged reference entry")
    spent["aged"] = sum(seconds for _, _, seconds in results)
    errors = [f"{name} {case}: {error}" for (name, case), (_, error, _) in zip(keys, results) if error]
    if errors:
        raise FlowError(f"{cell_name} at {corner}: aged reference entry failed: {errors[0]}")

    record["reference"] = {
        "delay_entry": {"slew_ps": delay_point[0] * 1e12, "load_ff": delay_point[1] * 1e15},
        "constraint_entry": {"constrained_ps": constraint_point[0] * 1e12, "related_ps": constraint_point[1] * 1e12,
                             "load_ff": constraint_point[2] * 1e15},
        "fresh_ps": {name: value * 1e12 for name, value in fresh_value.items()},
    }
    for (name, case), (value, _, _) in zip(keys, results):
        record["configurations"][name]["cases"][case] = {
            "devices": record["configurations"][name]["cases"][case],
            "aged_ps": {key: found * 1e12 for key, found in value.items()},
            "aged_minus_fresh_ps": {key: (found - fresh_value[key]) * 1e12 for key, found in value.items()},
        }
    record["ngspice_cpu_s"] = {key: round(value, 1) for key, value in spent.items()}
    out = Path(config["build"]) / "ageing" / corner
    draws = io.BytesIO()
    np.savez_compressed(draws, **{"|".join(key): value for key, value in drawn.items()})
    path = out / f"{cell_name}.json"
    outputs.publish({out / f"{cell_name}-draws.npz": draws.getvalue(),
                     path: json.dumps(record, indent=1) + "\n",
                     out / f"{cell_name}.md": report(record, f"python -m ilex ageing on {config['path']}")})
    return path


# the calibration stress of every configuration: ten years of DC at 0.7 V and 125 C
CALIBRATION = {"seconds": 10 * 365.25 * 86400, "kelvin": 398.15, "volts": 0.7}


def calibration(ageing, polarity="p"):
    """The mean shift in mV of a device of this polarity after the calibration stress (it does not depend on its
    gate area, because eta N_T = eta_area nd <P - P0>)."""
    defects = ageing.defects[polarity]
    coefficients = ageing.kinetics[polarity].coefficients()
    phase = occupancy.Constant(CALIBRATION["seconds"], CALIBRATION["kelvin"], CALIBRATION["volts"])
    charged = occupancy.mean_charged(coefficients, [phase], 1, defects.tinv)
    return defects.eta_area * defects.density * charged


# Draws

def draw_seed(ageing, method, case_number):
    """A fixed seed per configuration, method and case, from the configuration's own."""
    return ageing.seed * 1000 + 10 * shifts.METHODS.index(method) + case_number


def draw_sets(ageings, configurations, netlist):
    """({(configuration, case, method): draws in V}, {same key: seed}) for every random method, the
    configuration's count of draws each, from every device's eta and N_T in netlist order."""
    found, seeds = {}, {}
    for ageing in ageings:
        for number, (case, devices) in enumerate(configurations[ageing.name]["cases"].items()):
            eta = np.array([devices[device.name]["eta_mv"] * 1e-3 for device in netlist.devices])
            count = np.array([devices[device.name]["n_t"] for device in netlist.devices])
            for method in ("normal", "cpe"):
                key = (ageing.name, case, method)
                seeds[key] = draw_seed(ageing, method, number)
                found[key] = shifts.draws(method, eta, count, ageing.draws, seeds[key])
    return found, seeds


def training_box(found, netlist):
    """The box over every draw set, with the count of draws outside it, which must be zero."""
    sets = list(found.values())
    low, high = shifts.box(sets)
    shifts.check_inside(low, high, sets)
    return {device.name: {"low_mv": float(low[index]) * 1e3, "high_mv": float(high[index]) * 1e3}
            for index, device in enumerate(netlist.devices)}, int(sum(shifts.outside(low, high, draws) for draws in sets))


# Views

# The late view takes the larger of every table. The early view takes the larger setup and hold, and its delays
# and slews are the fresh ones, so no held value is picked for them.
VIEWS = {
    "late": {"cell_rise": max, "cell_fall": max, "rise_transition": max, "fall_transition": max,
             "setup_rise": max, "setup_fall": max, "hold_rise": max, "hold_fall": max},
    "early": {"setup_rise": max, "setup_fall": max, "hold_rise": max, "hold_fall": max},
}


def worse(values, arc, view):
    """(case, value) of the case that the view takes for this arc, from {case: value}. A tie takes the first
    case in sorted order."""
    if view not in VIEWS or arc not in VIEWS[view]:
        raise FlowError(f"the {view} view takes no {arc}")
    if not values:
        raise FlowError(f"{arc}: no cases to pick from")
    for case, value in values.items():
        if not is_number(value):
            raise FlowError(f"{arc} of {case} is {value!r}, not a number")
    pick = VIEWS[view][arc]
    best = pick(values.values())
    case = sorted(case for case, value in values.items() if value == best)[0]
    return case, best


# Report

ARCS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rise", "setup_fall", "hold_rise",
        "hold_fall")


def stress_word(phase):
    if phase["kind"] == "switching":
        return f"DF {phase['duty']:.3f}"
    return f"DC {phase['level']:.2f} V"


def report(record, run):
    """Markdown tables of one cell's record: per configuration every device's stress per phase, N_T and shift,
    then the aged minus fresh arc values."""
    lines = []
    reference = record["reference"]
    delay_entry, constraint_entry = reference["delay_entry"], reference["constraint_entry"]
    for name, found in record["configurations"].items():
        cases = found["cases"]
        lines += [f"#### {name}", ""]
        header = ["device"]
        for case in cases:
            label = "" if case == "enabled" else f", {case}"
            header += [f"{phase}{label}" for phase in found["phases"]] + [f"N_T{label}", f"shift mV{label}"]
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        devices = next(iter(cases.values()))["devices"]
        for device in devices:
            fins = devices[device]['nfin']
            row = [f"{device} ({devices[device]['polarity']}, {fins} fin{'' if fins == 1 else 's'})"]
            for case in cases.values():
                figures = case["devices"][device]
                row += [stress_word(phase) for phase in figures["phases"]]
                row += [f"{figures['n_t']:.2f}", f"{figures['shift_mv']:.2f}"]
            lines.append("| " + " | ".join(row) + " |")
        lines += ["", "| arc | fresh ps | " + " | ".join(f"aged - fresh ps, {case}" for case in cases)
                  + " | taken by the view |", "|---|---|" + "---|" * len(cases) + "---|"]
        for arc in ARCS:
            taken = []
            for view in VIEWS:
                if arc in VIEWS[view]:
                    case, _ = worse({case: found["aged_ps"][arc] for case, found in cases.items()}, arc, view)
                    taken.append(f"{view}: {case}")
            lines.append(f"| {arc} | {reference['fresh_ps'][arc]:.3f} | "
                         + " | ".join(f"{case['aged_minus_fresh_ps'][arc]:+.3f}" for case in cases.values())
                         + f" | {', '.join(taken)} |")
        lines.append("")
    lines.append(f"Delays and slews at {delay_entry['slew_ps']:g} ps and {delay_entry['load_ff']:g} fF, setup and hold "
                 f"at {constraint_entry['constrained_ps']:g} and {constraint_entry['related_ps']:g} ps, from {run}.")
    return "\n".join(lines) + "\n"
