"""Ageing configurations (configs/NAME.toml other than the flow's own): defects, kinetics, workload and study."""

import dataclasses
import tomllib
from pathlib import Path

from .. import FlowError
from ..inputs import is_number, is_whole, positive
from . import kinetics

POLARITIES = ("p", "n")
KEYS = {
    "": {"name", "defects", "kinetics", "workload", "stress", "study"},
    "defects": {"density", "eta_area", "tinv"},
    "kinetics": {"mean", "cholesky", "population", "seed"},
    "workload": {"repeats", "phases"},
    "phase": {"name", "seconds", "vdd", "temperature", "clock", "clock_duty", "data_activity", "enable"},
    "stress": {"cycles", "seed"},
    "study": {"quantile", "draws", "seed"},
}


@dataclasses.dataclass(frozen=True)
class Defects:
    """Per polarity: density per nm^2, mean impact at unit area in mV nm^2, tinv in nm."""

    density: float
    eta_area: float
    tinv: float


@dataclasses.dataclass(frozen=True)
class Kinetics:
    """Mean and Cholesky factor of (ae, be, ce, de, ac, bc, cc, dc), and the population averaged over."""

    mean: tuple
    cholesky: tuple
    population: int
    seed: int

    def coefficients(self):
        """The fixed-seed population's coefficient rows."""
        return kinetics.population(self.mean, self.cholesky, self.population, self.seed)


@dataclasses.dataclass(frozen=True)
class Phase:
    """One workload phase of the block: seconds, V, C, Hz, shares, and whether the clock enable is on."""

    name: str
    seconds: float
    vdd: float
    temperature: float
    clock: float
    clock_duty: float
    data_activity: float
    enable: bool

    @property
    def kelvin(self):
        return self.temperature + 273.15


@dataclasses.dataclass(frozen=True)
class Ageing:
    name: str
    path: Path
    defects: dict
    kinetics: dict
    phases: tuple
    repeats: int
    cycles: int
    stress_seed: int
    quantile: float
    draws: int
    seed: int


def _keys(table, allowed, where):
    if not isinstance(table, dict):
        raise FlowError(f"{where} must be a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise FlowError(f"{where}: unknown key {unknown[0]}")
    missing = sorted(allowed - set(table))
    if missing:
        raise FlowError(f"{where}: missing key {missing[0]}")


def _number(table, key, where):
    value = table[key]
    if not is_number(value):
        raise FlowError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def _count(table, key, where, least=1):
    value = table[key]
    if not is_whole(value) or value < least:
        raise FlowError(f"{where}: {key} must be a whole number of at least {least}, not {value!r}")
    return value


def _at_least(table, key, where, low, what):
    value = _number(table, key, where)
    if value < low:
        raise FlowError(f"{where}: {key} is {value:.12g}; {what}")
    return value


def _share(table, key, where):
    value = _number(table, key, where)
    if not 0 <= value <= 1:
        raise FlowError(f"{where}: {key} is {value:.12g}, outside [0, 1]")
    return value


def _positive(table, key, where):
    return positive(f"{where}: {key}", _number(table, key, where))


def _defects(table, where):
    _keys(table, KEYS["defects"], where)
    return Defects(_at_least(table, "density", where, 0, "a density must not be negative"),
                   _positive(table, "eta_area", where), _positive(table, "tinv", where))


def _kinetics(table, where):
    _keys(table, KEYS["kinetics"], where)
    mean = table["mean"]
    if not isinstance(mean, list) or len(mean) != 8:
        raise FlowError(f"{where}: mean must list the eight coefficients")
    mean = tuple(_number(dict(enumerate(mean)), index, f"{where} mean") for index in range(8))
    rows = table["cholesky"]
    if not isinstance(rows, list) or len(rows) != 8 or not all(isinstance(row, list) and len(row) == 8 for row in rows):
        raise FlowError(f"{where}: cholesky must be eight rows of eight numbers")
    cholesky = tuple(tuple(_number(dict(enumerate(row)), index, f"{where} cholesky row {number + 1}")
                           for index in range(8)) for number, row in enumerate(rows))
    for number, row in enumerate(cholesky):
        if any(row[number + 1:]):
            raise FlowError(f"{where}: cholesky row {number + 1} has entries above the diagonal")
        if row[number] <= 0:
            raise FlowError(f"{where}: cholesky row {number + 1} has a diagonal of {row[number]:g}, not positive")
    return Kinetics(mean, cholesky, _count(table, "population", where), _count(table, "seed", where, 0))


def _phase(table, where):
    _keys(table, KEYS["phase"], where)
    if not isinstance(table["name"], str) or not table["name"]:
        raise FlowError(f"{where}: name must be a word")
    if not isinstance(table["enable"], bool):
        raise FlowError(f"{where}: enable must be true or false")
    return Phase(table["name"], _at_least(table, "seconds", where, 0, "a duration must not be negative"),
                 _positive(table, "vdd", where), _at_least(table, "temperature", where, -273.15, "below 0 K"),
                 _positive(table, "clock", where), _share(table, "clock_duty", where),
                 _share(table, "data_activity", where), table["enable"])


def read(path):
    """The parsed TOML of an ageing configuration, keys not yet checked."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"ageing configuration not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def load(path):
    """An ageing configuration, every key checked. Raises FlowError naming the key that is wrong."""
    path = Path(path)
    data = read(path)
    where = str(path)
    _keys(data, KEYS[""], where)
    if not isinstance(data["name"], str) or data["name"] != path.stem:
        raise FlowError(f"{where}: name must be the file's own name, {path.stem!r}")

    defects, kinetics = {}, {}
    for group, parse, found in (("defects", _defects, defects), ("kinetics", _kinetics, kinetics)):
        _keys(data[group], set(POLARITIES), f"{where} [{group}]")
        for polarity in POLARITIES:
            found[polarity] = parse(data[group][polarity], f"{where} [{group}.{polarity}]")

    workload = data["workload"]
    _keys(workload, KEYS["workload"], f"{where} [workload]")
    phases = workload["phases"]
    if not isinstance(phases, list) or not phases:
        raise FlowError(f"{where} [workload]: phases must list at least one phase")
    phases = tuple(_phase(phase, f"{where} [workload.phases.{number + 1}]") for number, phase in enumerate(phases))
    names = [phase.name for phase in phases]
    if len(set(names)) != len(names):
        raise FlowError(f"{where} [workload]: phases must have different names")

    stress, study = data["stress"], data["study"]
    _keys(stress, KEYS["stress"], f"{where} [stress]")
    _keys(study, KEYS["study"], f"{where} [study]")
    quantile = _number(study, "quantile", f"{where} [study]")
    if not 0.5 < quantile < 1:
        raise FlowError(f"{where} [study]: quantile is {quantile:g}, outside (0.5, 1)")
    return Ageing(data["name"], path, defects, kinetics, phases,
                  _count(workload, "repeats", f"{where} [workload]"),
                  _count(stress, "cycles", f"{where} [stress]"), _count(stress, "seed", f"{where} [stress]", 0),
                  quantile, _count(study, "draws", f"{where} [study]"), _count(study, "seed", f"{where} [study]", 0))
