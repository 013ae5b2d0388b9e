"""Flow configurations (configs/*.toml): which cells and corners, where the kit lies, and the run counts."""

import tomllib
from pathlib import Path

from . import FlowError, cells
from .inputs import is_number, is_whole

KEYS = {
    "": {"name", "cells", "corners", "build", "ageing", "kit", "corner", "simulation", "steps", "surrogate",
         "montecarlo", "direct", "views", "quantile_rank"},
    "kit": {"netlist", "models", "osdi", "liberty", "lef"},
    "simulation": {"workers", "side_slew_ps", "capacitance_slew_ps", "reltol", "abstol"},
    "steps.*.*": {"max_step_ps", "constraint_max_step_ps"},
    "corner.*": {"process", "settle"},
    "surrogate": {"record", "delay_rule", "delay_rule_bound_ps", "delay_options", "constraint_rule", "constraint_options",
                  "quantiles",
                  "pair_quantile", "screening_entries", "pair_screen", "curve_share", "curve_devices",
                  "sampled_per_entry", "check_draws", "rechecks", "seed"},
    "montecarlo": {"configuration", "method", "samples", "seed", "entries", "ks_level", "noise_floor_ps"},
    "direct": {"configuration", "tables"},
    "views": {"configurations", "methods", "left_out"},
    "quantile_rank": {"configurations", "methods", "entry", "draws", "fault"},
}


def _check(table, allowed, where, required=True):
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise FlowError(f"{where}: unknown key {unknown[0]}")
    missing = sorted(allowed - set(table))
    if required and missing:
        raise FlowError(f"{where}: missing key {missing[0]}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"configuration not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    _check(data, KEYS[""], str(path))
    for group in ("kit", "simulation", "surrogate", "montecarlo", "direct", "views", "quantile_rank"):
        if not isinstance(data[group], dict):
            raise FlowError(f"{path}: {group} must be a table")
        _check(data[group], KEYS[group], f"{path} [{group}]")
    for name, corner in data["corner"].items():
        _check(corner, KEYS["corner.*"], f"{path} [corner.{name}]")
        if not is_number(corner["settle"]) or corner["settle"] < 1:
            raise FlowError(f"{path} [corner.{name}]: settle must be a number of at least 1")
    for name in data["corners"]:
        if name not in data["corner"]:
            raise FlowError(f"{path}: corner {name} has no [corner.{name}] table")
    if not isinstance(data["cells"], list) or not data["cells"]:
        raise FlowError(f"{path}: cells must list the cells to run")
    for name in data["cells"]:
        if name not in cells.CELLS:
            raise FlowError(f"{path}: cell {name} has no cell description; described cells: "
                            f"{', '.join(sorted(cells.CELLS))}")
    if not isinstance(data["ageing"], list) or not all(isinstance(item, str) and item for item in data["ageing"]):
        raise FlowError(f"{path}: ageing must list ageing configuration files")
    simulation = data["simulation"]
    step_settings(path, data)
    for key in ("side_slew_ps", "capacitance_slew_ps", "reltol", "abstol"):
        if not is_number(simulation[key]) or simulation[key] <= 0:
            raise FlowError(f"{path} [simulation]: {key} must be a positive number")
    surrogate_settings(path, data["surrogate"])
    montecarlo = data["montecarlo"]
    if montecarlo["method"] not in ("normal", "cpe"):
        raise FlowError(f"{path} [montecarlo]: method must be normal or cpe")
    for key in ("samples", "seed"):
        if not is_whole(montecarlo[key]) or montecarlo[key] < 1:
            raise FlowError(f"{path} [montecarlo]: {key} must be a count of 1 or more")
    entries = montecarlo["entries"]
    if (not isinstance(entries, list) or not entries
            or not all(isinstance(entry, list) and len(entry) == 2 and all(is_whole(index) for index in entry)
                       for entry in entries)):
        raise FlowError(f"{path} [montecarlo]: entries must list [row, column] pairs")
    if not is_number(montecarlo["ks_level"]) or not 0 < montecarlo["ks_level"] < 1:
        raise FlowError(f"{path} [montecarlo]: ks_level must be a level between 0 and 1")
    direct = data["direct"]
    if not isinstance(direct["configuration"], str) or not isinstance(direct["tables"], list) or not direct["tables"]:
        raise FlowError(f"{path} [direct]: configuration must name a file and tables list the tables")
    views_settings(path, data["views"])
    quantile_rank_settings(path, data["quantile_rank"])
    if not is_whole(simulation["workers"]) or simulation["workers"] < 0:
        raise FlowError(f"{path} [simulation]: workers must be a count, 0 for one per core")
    data["path"] = path
    return data


def step_settings(path, data):
    """[steps.CORNER.CELL]: the maximum steps that the step study chose for one cell at one corner."""
    if not isinstance(data["steps"], dict):
        raise FlowError(f"{path}: steps must be a table")
    for corner, found in data["steps"].items():
        if corner not in data["corner"] or not isinstance(found, dict):
            raise FlowError(f"{path}: [steps.{corner}] is not a table of a corner with its [corner.{corner}]")
        for cell, steps in found.items():
            where = f"{path} [steps.{corner}.{cell}]"
            if cell not in cells.CELLS or not isinstance(steps, dict):
                raise FlowError(f"{where}: {cell} is not a described cell")
            _check(steps, KEYS["steps.*.*"], where)
            for key in ("max_step_ps", "constraint_max_step_ps"):
                pairs = steps[key]
                if (not isinstance(pairs, list) or not pairs
                        or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs)
                        or not all(is_number(value) and value > 0 for pair in pairs for value in pair)):
                    raise FlowError(f"{where}: {key} must be a list of [slew, step] pairs of positive numbers")
                if len({slew for slew, _ in pairs}) != len(pairs):
                    raise FlowError(f"{where}: {key} names a slew twice")


def steps(config, corner, cell):
    """(max_step_ps, constraint_max_step_ps) of a cell at a corner, or None where the step study has not set
    them."""
    found = config["steps"].get(corner, {}).get(cell)
    if found is None:
        return None
    return found["max_step_ps"], found["constraint_max_step_ps"]


def entry_list(entries):
    return (isinstance(entries, list) and len(entries) >= 2
            and all(isinstance(entry, list) and len(entry) == 2 and all(is_whole(index) for index in entry)
                    for entry in entries))


def pair_screen(screen, where):
    """The pair screen: how many devices it pairs, at which entries of each class, the interaction that gets a
    pair a product and how many pairs each class may take."""
    if not isinstance(screen, dict) or set(screen) != {"devices", "entries", "floor_ps", "count"}:
        raise FlowError(f"{where}: pair_screen must give exactly devices, entries, floor_ps and count")
    if not is_whole(screen["devices"]) or screen["devices"] < 2:
        raise FlowError(f"{where}: pair_screen devices must be a count of 2 or more")
    for key in ("entries", "floor_ps", "count"):
        if not isinstance(screen[key], dict) or set(screen[key]) != {"delay", "constraint"}:
            raise FlowError(f"{where}: pair_screen {key} must give delay and constraint")
    for kind in ("delay", "constraint"):
        if not entry_list(screen["entries"][kind]):
            raise FlowError(f"{where}: pair_screen entries must list at least two [row, column] pairs for {kind}")
        if not is_number(screen["floor_ps"][kind]) or screen["floor_ps"][kind] <= 0:
            raise FlowError(f"{where}: pair_screen floor_ps must be a positive figure for {kind}")
        if not is_whole(screen["count"][kind]) or screen["count"][kind] < 1:
            raise FlowError(f"{where}: pair_screen count must be a count of 1 or more for {kind}")


def surrogate_settings(path, settings):
    where = f"{path} [surrogate]"
    if not isinstance(settings["record"], str) or not settings["record"]:
        raise FlowError(f"{where}: record must name the training record's file")
    if not is_number(settings["curve_share"]) or not 0 < settings["curve_share"] < 1:
        raise FlowError(f"{where}: curve_share must be a share between 0 and 1")
    if not is_whole(settings["rechecks"]) or settings["rechecks"] < 1:
        raise FlowError(f"{where}: rechecks must be a count of 1 or more")
    for key in ("curve_devices", "sampled_per_entry", "check_draws"):
        counts = settings[key]
        if (not isinstance(counts, dict) or set(counts) != {"delay", "constraint"}
                or not all(is_whole(value) and value >= 1 for value in counts.values())):
            raise FlowError(f"{where}: {key} must give a count of 1 or more for delay and for constraint")
    if not entry_list(settings["screening_entries"]):
        raise FlowError(f"{where}: screening_entries must list at least two [row, column] pairs")
    pair_screen(settings["pair_screen"], where)
    if not is_whole(settings["seed"]) or settings["seed"] < 0:
        raise FlowError(f"{where}: seed must be a whole number")
    if not is_number(settings["delay_rule_bound_ps"]) or settings["delay_rule_bound_ps"] <= 0:
        raise FlowError(f"{where}: delay_rule_bound_ps must be a positive figure")
    quantiles = settings["quantiles"]
    if (not isinstance(quantiles, list) or not quantiles or not all(is_number(value) and 0 < value < 1
                                                                        for value in quantiles)
            or quantiles != sorted(set(quantiles))):
        raise FlowError(f"{where}: quantiles must be a rising list of levels between 0 and 1")
    if settings["pair_quantile"] not in quantiles:
        raise FlowError(f"{where}: pair_quantile must be one of the quantiles")
    for kind in ("delay", "constraint"):
        options = settings[f"{kind}_options"]
        if not isinstance(options, dict) or settings[f"{kind}_rule"] not in options.values():
            raise FlowError(f"{where}: {kind}_options must name the rules that the check draws compare, "
                            f"{kind}_rule among them")


def _files_and_methods(settings, where, methods, words):
    if (not isinstance(settings["configurations"], list) or not settings["configurations"]
            or not all(isinstance(item, str) and item for item in settings["configurations"])):
        raise FlowError(f"{where}: configurations must list ageing configuration files")
    found = settings["methods"]
    if (not isinstance(found, list) or not found or len(set(found)) != len(found)
            or not set(found) <= set(methods)):
        raise FlowError(f"{where}: methods must list {words}, each once")


def views_settings(path, settings):
    where = f"{path} [views]"
    _files_and_methods(settings, where, ("mean", "normal", "cpe"), "some of mean, normal and cpe")
    left_out = settings["left_out"]
    if not isinstance(left_out, dict) or not all(
            isinstance(tables, dict) and all(isinstance(reason, str) and reason for reason in tables.values())
            for tables in left_out.values()):
        raise FlowError(f"{where}: left_out must give, per ageing configuration by name, each table that is left "
                        "out with its reason")


def quantile_rank_settings(path, settings):
    where = f"{path} [quantile_rank]"
    _files_and_methods(settings, where, ("normal", "cpe"), "normal, cpe or both")
    entry = settings["entry"]
    if not isinstance(entry, list) or len(entry) != 2 or not all(is_whole(index) for index in entry):
        raise FlowError(f"{where}: entry must be a [row, column] pair")
    if not is_whole(settings["draws"]) or settings["draws"] < 1:
        raise FlowError(f"{where}: draws must be a count of 1 or more")
    fault = settings["fault"]
    if not isinstance(fault, dict) or set(fault) != {"configuration", "method", "view", "table"}:
        raise FlowError(f"{where}: fault must give configuration, method, view and table")
    if fault["method"] not in ("normal", "cpe") or fault["view"] not in ("late", "early"):
        raise FlowError(f"{where}: the fault's method must be normal or cpe and its view late or early")


def kit_path(config, key, corner=None):
    from .kit import expand
    text = config["kit"][key]
    if corner is not None:
        text = text.replace("{process}", config["corner"][corner]["process"])
    return expand(text)
