"""Short report of one cell and corner: the shifts at the unseen entries by method, their distributions against
the Monte Carlo samples, and every assumption of the ageing configurations."""

import io
import json
from pathlib import Path

import numpy as np

from . import FlowError, outputs, propagate, surrogate
from .ageing import configuration, kinetics
from .inputs import finite_array, is_number, is_whole

METHODS = ("mean", "normal", "cpe")
DRAWN = ("normal", "cpe")
COLOURS = {"normal": "tab:blue", "cpe": "tab:orange"}
MEAN_STYLES = ("--", ":", "-.", (0, (6, 2, 1, 2)))

# Every key the report states. A key that an ageing configuration gains must be added here too, or the report
# refuses the file, because a parameter left out would be an assumption nobody sees.
TOP_KEYS = ("name", "defects", "kinetics", "workload", "stress", "study")
POLARITIES = configuration.POLARITIES
DEFECT_UNITS = {"density": "per nm^2", "eta_area": "mV nm^2", "tinv": "nm"}
KINETIC_KEYS = ("mean", "cholesky", "population", "seed")
WORKLOAD_KEYS = ("repeats", "phases")
PHASE_UNITS = {"name": "", "seconds": "s", "vdd": "V", "temperature": "C", "clock": "Hz",
               "clock_duty": "share of the period", "data_activity": "share of cycles", "enable": ""}
STRESS_MEANINGS = {"cycles": "clock cycles of each stress run", "seed": "seed of the stress run's data pattern"}
STUDY_MEANINGS = {"quantile": "quantile q of the written shifts (and 1 - q)",
                  "draws": "draws of each method per case", "seed": "seed of the draws"}


# Assumptions

def _value(value, where):
    """A TOML value in the shorter of its exact plain and exponent forms (1e+09, not 1000000000)."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if is_whole(value):
        return str(value)
    if is_number(value):
        plain = repr(float(value)).removesuffix(".0")
        short = f"{value:g}"
        return short if float(short) == value and len(short) < len(plain) else plain
    if isinstance(value, str) and value:
        return value
    raise FlowError(f"{where} is {value!r}, not a value the report can state")


def _exact(table, keys, where):
    if not isinstance(table, dict):
        raise FlowError(f"{where} must be a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise FlowError(f"{where}: key {unknown[0]} is not known to the report, so it would go unstated")
    missing = [key for key in keys if key not in table]
    if missing:
        raise FlowError(f"{where}: missing key {missing[0]}")
    return table


def _numbers(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise FlowError(f"{where} must list {count} numbers")
    return [_value(value, f"{where} {number + 1}") for number, value in enumerate(values)]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _assumptions_of(path):
    data = configuration.read(path)
    where = str(path)
    _exact(data, TOP_KEYS, where)
    name = _value(data["name"], f"{where} name")
    count = len(kinetics.COEFFICIENTS)

    # defects
    _exact(data["defects"], POLARITIES, f"{where} [defects]")
    defects = {polarity: _exact(data["defects"][polarity], DEFECT_UNITS, f"{where} [defects.{polarity}]")
               for polarity in POLARITIES}
    lines = [f"### {name}", "", f"Read from {path}.", "",
             "Defects of each polarity, with the mean impact eta_area of one defect at unit gate area:", ""]
    lines += _table(["key", "unit"] + [f"{polarity}FET" for polarity in POLARITIES],
                    [[key, unit] + [_value(defects[polarity][key], f"{where} [defects.{polarity}] {key}")
                                    for polarity in POLARITIES] for key, unit in DEFECT_UNITS.items()])

    # kinetics
    _exact(data["kinetics"], POLARITIES, f"{where} [kinetics]")
    found = {polarity: _exact(data["kinetics"][polarity], KINETIC_KEYS, f"{where} [kinetics.{polarity}]")
             for polarity in POLARITIES}
    lines += ["", "Each defect's emission and capture times are exp(a + b V/tinv + c/T + d V/(tinv T)) s with V in "
              "V, tinv in nm and T in K. The coefficients (ae, be, ce, de) of emission and (ac, bc, cc, dc) of "
              "capture are normal with the mean and lower Cholesky factor below, and each polarity's population "
              "of defects is drawn once from its own seed.", ""]
    lines += _table(["key"] + [f"{polarity}FET" for polarity in POLARITIES],
                    [[key] + [_value(found[polarity][key], f"{where} [kinetics.{polarity}] {key}")
                              for polarity in POLARITIES] for key in ("population", "seed")])
    means = {polarity: _numbers(found[polarity]["mean"], count, f"{where} [kinetics.{polarity}] mean")
             for polarity in POLARITIES}
    lines += [""] + _table(["coefficient"] + [f"mean, {polarity}FET" for polarity in POLARITIES],
                           [[coefficient] + [means[polarity][index] for polarity in POLARITIES]
                            for index, coefficient in enumerate(kinetics.COEFFICIENTS)])
    for polarity in POLARITIES:
        rows = found[polarity]["cholesky"]
        label = f"{where} [kinetics.{polarity}] cholesky"
        if not isinstance(rows, list) or len(rows) != count:
            raise FlowError(f"{label} must be {count} rows")
        cells = [_numbers(row, count, f"{label} row {number + 1}") for number, row in enumerate(rows)]
        lines += ["", f"Cholesky factor `cholesky`, {polarity}FET:", ""]
        lines += _table(["row"] + list(kinetics.COEFFICIENTS),
                        [[coefficient] + row for coefficient, row in zip(kinetics.COEFFICIENTS, cells)])

    # workload
    workload = _exact(data["workload"], WORKLOAD_KEYS, f"{where} [workload]")
    phases = workload["phases"]
    if not isinstance(phases, list) or not phases:
        raise FlowError(f"{where} [workload]: phases must list at least one phase")
    repeats = _value(workload["repeats"], f"{where} [workload] repeats")
    lines += ["", f"Workload, with repeats = {repeats}: the phases below run in turn, and the whole sequence runs "
              "repeats times.", ""]
    rows = []
    for number, phase in enumerate(phases):
        label = f"{where} [workload.phases.{number + 1}]"
        _exact(phase, PHASE_UNITS, label)
        rows.append([_value(phase[key], f"{label} {key}") for key in PHASE_UNITS])
    lines += _table([f"{key} ({unit})" if unit else key for key, unit in PHASE_UNITS.items()], rows)

    # stress and study
    rows = []
    for section, meanings in (("stress", STRESS_MEANINGS), ("study", STUDY_MEANINGS)):
        table = _exact(data[section], meanings, f"{where} [{section}]")
        rows += [[section, key, _value(table[key], f"{where} [{section}] {key}"), meaning]
                 for key, meaning in meanings.items()]
    lines += ["", "Stress runs and the study:", ""] + _table(["section", "key", "value", "meaning"], rows)
    return lines + [""]


def assumptions(paths):
    """Markdown lines stating every parameter of each ageing configuration. Raises FlowError on a key the report
    does not know, so a new parameter cannot go unstated."""
    if not paths:
        raise FlowError("no ageing configuration to state")
    lines = ["## Assumptions", "",
             "Every number below is read from an ageing configuration file. Each one is an assumption of the "
             "study, not data of the ASAP7 kit.", ""]
    for path in paths:
        lines += _assumptions_of(Path(path))
    return lines


# Shift distributions

def _entry_value(tables, table, entry, where):
    if not isinstance(tables, dict) or table not in tables:
        raise FlowError(f"{where} has no table {table}")
    values = finite_array(f"{where} {table}", tables[table])
    if values.shape != (surrogate.GRID, surrogate.GRID):
        raise FlowError(f"{where} {table} has shape {values.shape}, not a {surrogate.GRID} by {surrogate.GRID} table")
    return float(values[entry])


def _cases(means, configuration_name):
    cases = [key.split("|", 1)[1] for key in means if key.split("|", 1)[0] == configuration_name]
    if not cases:
        raise FlowError(f"no mean shifts of configuration {configuration_name}")
    return cases


def _pooled(propagated, configuration_name, cases):
    """{method: (draws, tables, unseen entries)} of each drawn method, its cases pooled."""
    shape = (len(surrogate.TABLES), len(surrogate.UNSEEN_ENTRIES))
    found = {}
    for method in DRAWN:
        parts = []
        for case in cases:
            key = propagate.set_key(configuration_name, case, method)
            if key not in propagated:
                raise FlowError(f"no propagated draws of {key}")
            values = finite_array(f"propagated draws of {key}", propagated[key])
            if values.ndim != 3 or values.shape[1:] != shape or len(values) < 2:
                raise FlowError(f"propagated draws of {key} have shape {values.shape}, not (draws, {shape[0]}, "
                                f"{shape[1]})")
            parts.append(values)
        found[method] = np.concatenate(parts)
    return found


def histogram(path, propagated, means, samples, title, configuration_name):
    """{path: PNG} of one configuration's shift distributions, one panel per table and unseen entry: the normal
    and cpe draws with their cases pooled, each case's mean shift as a line, and the Monte Carlo samples' simulated
    shifts where there are any."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cases = _cases(means, configuration_name)
    pooled = _pooled(propagated, configuration_name, cases)
    keys = [(table, entry) for table in surrogate.TABLES for entry in surrogate.UNSEEN_ENTRIES]
    for key in samples:
        if key not in keys:
            raise FlowError(f"Monte Carlo samples at {key} are not at a table's unseen entry")
    pooled_label = f", {' and '.join(cases)} pooled" if len(cases) > 1 else ""

    columns = 4
    rows = -(-len(keys) // columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=(3.4 * columns, 2.7 * rows), squeeze=False)
    legend = {}
    for place, (panel, (table, entry)) in enumerate(zip(panels.flat, keys)):
        position = (surrogate.TABLES.index(table), surrogate.UNSEEN_ENTRIES.index(entry))
        drawn = {method: values[:, position[0], position[1]] for method, values in pooled.items()}
        marks = [_entry_value(means[f"{configuration_name}|{case}"], table, entry, f"mean shifts of {case}")
                 for case in cases]
        simulated = finite_array(f"Monte Carlo shifts of {table} at {entry}", samples.get((table, entry), []))

        everything = np.concatenate([*drawn.values(), marks, simulated])
        low, high = float(everything.min()), float(everything.max())
        if high - low < 1e-9:
            low, high = low - 0.5, high + 0.5
        edges = np.linspace(low, high, 61)
        for method, values in drawn.items():
            panel.hist(values, bins=edges, density=True, histtype="step", color=COLOURS[method],
                       label=f"{method}{pooled_label}")
        if len(simulated):
            panel.hist(simulated, bins=np.histogram_bin_edges(simulated, bins="auto"), density=True,
                       color="tab:green", alpha=0.35, label="Monte Carlo samples (ngspice)")
            panel.plot(simulated, np.zeros(len(simulated)), "|", color="tab:green", markersize=8)
        else:
            panel.text(0.97, 0.95, "no Monte Carlo samples", transform=panel.transAxes, ha="right", va="top",
                       fontsize=7, color="0.4")
        for number, (case, mark) in enumerate(zip(cases, marks)):
            panel.axvline(mark, color="black", linewidth=1, linestyle=MEAN_STYLES[number % len(MEAN_STYLES)],
                          label=f"mean, {case}")
        panel.set_title(f"{table} ({entry[0]}, {entry[1]})", fontsize=9)
        panel.set_xlabel("shift (ps)", fontsize=8)
        if place % columns == 0:
            panel.set_ylabel("density (1/ps)", fontsize=8)
        panel.tick_params(labelsize=7)
        for handle, label in zip(*panel.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    for panel in list(panels.flat)[len(keys):]:
        panel.axis("off")

    figure.legend(list(legend.values()), list(legend), loc="lower center", ncol=min(len(legend), 4), fontsize=8)
    figure.suptitle(title, fontsize=10)
    # fixed margins, because tight_layout doubled the time of a 16-panel figure
    figure.subplots_adjust(left=0.05, right=0.99, bottom=0.12, top=0.93, hspace=0.5, wspace=0.25)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    return {path: buffer.getvalue()}


# Monte Carlo record

def monte_carlo(path, corner, cell_name, configuration_name):
    """(record, {(table, entry): simulated shifts in ps}) of a Monte Carlo run, or (None, {}) without one."""
    if not path.is_file():
        return None, {}
    record = json.loads(path.read_text())
    for key, expected in (("cell", cell_name), ("corner", corner), ("configuration", configuration_name)):
        if record.get(key) != expected:
            raise FlowError(f"{path}: {key} is {record.get(key)!r}, not {expected!r}")
    entries = [surrogate.check_entry("Monte Carlo entry", entry) for entry in record["entries"]]
    found = {(table, entry): [] for table in surrogate.TABLES for entry in entries}
    for item in record["runs"]:
        key = (item["table"], surrogate.check_entry("Monte Carlo entry", item["entry"]))
        if key not in found:
            raise FlowError(f"{path}: run {item['run']} is at {key}, outside the record's tables and entries")
        found[key].append(float(item["simulated_ps"]) - float(item["fresh_ps"]))
    for key, values in found.items():
        if len(values) != record["samples"]:
            raise FlowError(f"{path}: {len(values)} runs of {key[0]} at {key[1]}, not {record['samples']}")
    return record, found


# Report

def _quantile_text(value):
    return f"{round(value, 12):g}"


def _shift_table(record, name, quantile):
    """Lines of one configuration's table: each case's shift per table, unseen entry and method."""
    cases = record["cases"]
    upper, lower = _quantile_text(quantile), _quantile_text(1 - quantile)
    header = ["table", "entry", "case", "mean"]
    for method in DRAWN:
        header += [f"{method} at {lower} (not written)", f"{method} at {upper}"]
    rows = []
    for table in surrogate.TABLES:
        for entry in surrogate.UNSEEN_ENTRIES:
            for case, methods in cases.items():
                where = f"propagation record {name} {case}"
                if set(methods) != set(METHODS):
                    raise FlowError(f"{where} holds {', '.join(sorted(methods))}, not {', '.join(METHODS)}")
                row = [table, f"({entry[0]}, {entry[1]})", case,
                       f"{_entry_value(methods['mean']['shift_ps'], table, entry, f'{where} mean'):.3f}"]
                for method in DRAWN:
                    for tail in ("lower_ps", "upper_ps"):
                        row.append(f"{_entry_value(methods[method][tail], table, entry, f'{where} {method}'):.3f}")
                rows.append(row)
    draws = {method: sorted({methods[method]["draws"] for methods in cases.values()}) for method in DRAWN}
    counts = " and ".join(f"{' or '.join(str(count) for count in draws[method])} {method}" for method in DRAWN)
    return [f"### {name}", "", f"Quantile q = {upper}, over {counts} draws per case. Shifts in ps.", ""] + \
        _table(header, rows) + [""]


def _tail_table(found, method, samples):
    """Lines of the 1 - q shift of each case against the Monte Carlo samples, per table and sampled entry."""
    cases = sorted(found["cases"])
    header = ["table", "entry"] + [f"{method} at 1 - q, {case} (not written)" for case in cases] + \
        ["samples", "least simulated", "greatest simulated"]
    rows = []
    for (table, entry), simulated in sorted(samples.items(), key=lambda item: (surrogate.TABLES.index(item[0][0]),
                                                                              item[0][1])):
        row = [table, f"({entry[0]}, {entry[1]})"]
        for case in cases:
            values = found["cases"][case][method]["lower_ps"]
            row.append(f"{_entry_value(values, table, entry, f'{case} {method}'):.3f}")
        row += [str(len(simulated)), f"{min(simulated):.3f}", f"{max(simulated):.3f}"]
        rows.append(row)
    return _table(header, rows) + [""]


def run(config, corner, cell_name, ageing_paths):
    """Writes build/report/CORNER/CELL.md and CELL-shifts.png; returns the path of the .md."""
    record, unseen = propagate.load(config, corner, cell_name)
    propagated_path = Path(config["build"]) / "propagate" / corner / f"{cell_name}.json"
    for key, expected in (("cell", cell_name), ("corner", corner), ("tables", list(surrogate.TABLES)),
                          ("unseen_entries", [list(entry) for entry in surrogate.UNSEEN_ENTRIES])):
        if record.get(key) != expected:
            raise FlowError(f"{propagated_path}: {key} is {record.get(key)!r}, not {expected!r}")
    ageings = [configuration.load(path) for path in ageing_paths]
    if not ageings:
        raise FlowError("the report needs at least one ageing configuration")
    for ageing in ageings:
        found = record["configurations"].get(ageing.name)
        if found is None:
            raise FlowError(f"{propagated_path} has no configuration {ageing.name}; the propagate step comes first")
        if found["quantile"] != ageing.quantile:
            raise FlowError(f"{propagated_path}: {ageing.name} was propagated at quantile {found['quantile']}, but "
                            f"{ageing.path} states {ageing.quantile}; the propagate step must run again")

    # the plotted configuration is the one Monte Carlo runs
    plotted = configuration.load(config["montecarlo"]["configuration"]).name
    if plotted not in [ageing.name for ageing in ageings]:
        raise FlowError(f"the Monte Carlo configuration {plotted} is not one of the reported configurations")
    monte_carlo_path = Path(config["build"]) / "montecarlo" / corner / f"{cell_name}.json"
    run_record, samples = monte_carlo(monte_carlo_path, corner, cell_name, plotted)

    out = Path(config["build"]) / "report" / corner
    path = out / f"{cell_name}.md"
    image = out / f"{cell_name}-shifts.png"
    means = {f"{ageing.name}|{case}": methods["mean"]["shift_ps"] for ageing in ageings
             for case, methods in record["configurations"][ageing.name]["cases"].items()}
    files = histogram(image, unseen, means, samples, f"{cell_name} {corner}, {plotted}: shifts at the unseen "
                      "entries", plotted)

    entries = " and ".join(f"({row}, {column})" for row, column in surrogate.UNSEEN_ENTRIES)
    lines = [f"Generated by `python -m ilex report --config {config['path']}` from {propagated_path}.", "",
             f"# Ageing of {cell_name} at {corner}", "",
             "Each transistor's BTI threshold shift is drawn by three methods: the mean shift, a normal with the "
             "same moments, and the compound Poisson-Exponential (cpe). The surrogate carries every draw through "
             f"each timing table, and we report the shift at the unseen entries {entries}, where no model was "
             "fitted. For normal and cpe the tables give the shift at the study's quantile q and at 1 - q over "
             "the draws, and for the mean method the one shift of its vector. A case is a run with the clock "
             "enabled, or a gated phase with the register holding 0 or 1. The late library takes every table at q. "
             "No library takes the shift at 1 - q, because no model met the shift gate there, so the early library "
             "keeps the fresh delays and slews, and a clock-to-output below fresh is not covered by any library.",
             "",
             "## Shifts at the unseen entries", ""]
    for ageing in ageings:
        lines += _shift_table(record["configurations"][ageing.name], ageing.name, ageing.quantile)

    pooled = " and ".join(record["configurations"][plotted]["cases"])
    lines += ["## Distributions", "",
              f"The figure shows {plotted}, one panel per table and unseen entry. The normal and cpe draws are "
              f"step outlines of density, with {pooled} pooled. Each case's mean shift is a vertical line, and the "
              "Monte Carlo samples' simulated shifts are a filled histogram on the same density scale with a rug "
              "of the single values.", "", f"![Shift distributions of {plotted}]({image.name})", "",
              "## Monte Carlo", ""]
    if run_record is None:
        lines.append(f"No Monte Carlo run was found at {monte_carlo_path}, so the panels carry no samples.")
    else:
        at = " and ".join(f"({row}, {column})" for row, column in run_record["entries"])
        lines.append(f"{run_record['samples']} {run_record['method']} samples of {plotted} were simulated in "
                     f"ngspice at {at}, read from {monte_carlo_path}. The simulated shift is the aged value less "
                     "the fresh one.")
        lines += ["", f"The least-aged tail beside the samples: the propagated {run_record['method']} shift at 1 - q "
                  "of each case, which no library carries, and the least and greatest simulated shift of the "
                  "samples. Shifts in ps.", ""]
        lines += _tail_table(record["configurations"][plotted], run_record["method"], samples)
    lines += [""] + assumptions(ageing_paths)

    files[path] = "\n".join(lines).rstrip("\n") + "\n"
    outputs.publish(files)
    return path
