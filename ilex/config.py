"""Flow configurations (configs/*.toml): which cells and corners, where the kit lies, and the run counts."""

import tomllib
from pathlib import Path

from . import FlowError, cells
from .inputs import is_number, is_whole

KEYS = {
    "": {"name", "cells", "corners", "build", "ageing", "kit", "corner", "simulation", "surrogate", "montecarlo"},
    "kit": {"netlist", "models", "osdi", "liberty", "lef"},
    "simulation": {"workers", "max_step_ps", "constraint_max_step_ps", "side_slew_ps", "capacitance_slew_ps", "reltol", "abstol"},
    "corner.*": {"process"},
    "surrogate": {"share", "tail_share", "seed"},
    "montecarlo": {"configuration", "method", "samples", "seed", "noise_floor_ps"},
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
    for group in ("kit", "simulation", "surrogate", "montecarlo"):
        if not isinstance(data[group], dict):
            raise FlowError(f"{path}: {group} must be a table")
        _check(data[group], KEYS[group], f"{path} [{group}]")
    for name, corner in data["corner"].items():
        _check(corner, KEYS["corner.*"], f"{path} [corner.{name}]")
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
    for key in ("max_step_ps", "constraint_max_step_ps"):
        steps = simulation[key]
        if (not isinstance(steps, list) or not steps
                or not all(isinstance(pair, list) and len(pair) == 2 for pair in steps)
                or not all(is_number(value) and value > 0 for pair in steps for value in pair)):
            raise FlowError(f"{path} [simulation]: {key} must be a list of [slew, step] pairs of positive numbers")
        if len({slew for slew, _ in steps}) != len(steps):
            raise FlowError(f"{path} [simulation]: {key} names a slew twice")
    for key in ("side_slew_ps", "capacitance_slew_ps", "reltol", "abstol"):
        if not is_number(simulation[key]) or simulation[key] <= 0:
            raise FlowError(f"{path} [simulation]: {key} must be a positive number")
    surrogate = data["surrogate"]
    for key in ("share", "tail_share"):
        if not is_number(surrogate[key]) or not 0 < surrogate[key] < 1:
            raise FlowError(f"{path} [surrogate]: {key} must be a share between 0 and 1")
    if not is_whole(surrogate["seed"]) or surrogate["seed"] < 0:
        raise FlowError(f"{path} [surrogate]: seed must be a whole number")
    montecarlo = data["montecarlo"]
    if montecarlo["method"] not in ("normal", "cpe"):
        raise FlowError(f"{path} [montecarlo]: method must be normal or cpe")
    for key in ("samples", "seed"):
        if not is_whole(montecarlo[key]) or montecarlo[key] < 1:
            raise FlowError(f"{path} [montecarlo]: {key} must be a count of 1 or more")
    if not is_whole(simulation["workers"]) or simulation["workers"] < 0:
        raise FlowError(f"{path} [simulation]: workers must be a count, 0 for one per core")
    data["path"] = path
    return data


def kit_path(config, key, corner=None):
    from .kit import expand
    text = config["kit"][key]
    if corner is not None:
        text = text.replace("{process}", config["corner"][corner]["process"])
    return expand(text)
