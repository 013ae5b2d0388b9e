"""Reading the ASAP7 kit: cell netlists, the Liberty header of a corner and cell areas."""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import FlowError
from .inputs import number


def expand(path):
    """A kit path with its $VARIABLES filled in. An unset variable is an error, never an empty string."""
    def value(match):
        name = match.group(1)
        if name not in os.environ:
            raise FlowError(f"{path}: environment variable {name} is not set")
        return os.environ[name]
    return Path(re.sub(r"\$\{?(\w+)\}?", value, str(path)))


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} not found: {path}")
    return path.read_text(errors="replace")


# Netlist

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int
    length: float

    @property
    def polarity(self):
        if self.model.lower().startswith("nmos"):
            return "n"
        if self.model.lower().startswith("pmos"):
            return "p"
        raise FlowError(f"device {self.name}: model {self.model} is neither nmos nor pmos")


@dataclasses.dataclass
class CellNetlist:
    """A kit cell as ngspice reads it: the cell's subcircuit with its devices pulled out, and its parasitic children."""

    name: str
    ports: list
    devices: list
    body: list
    children: list

    def text(self, device_lines, params=""):
        """The whole netlist, with the devices written as device_lines give them."""
        head = f".subckt {self.name} {' '.join(self.ports)}{params}"
        return "\n".join(self.children + [head] + device_lines + self.body + [".ends", ""])


def _logical_lines(text):
    """Lines with '+' continuations joined and Calibre's $-annotations and comments dropped."""
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$\S*", "", raw).rstrip()
        if line.startswith("+"):
            if not joined:
                raise FlowError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return [line for line in joined if line.strip() != ""]


def _subcircuits(text):
    found, current = {}, None
    for line in _logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FlowError(f"subcircuit {current[0]} has no .ends before {line.split()[1]}")
            current = (line.split()[1], [line])
        elif keyword == ".ends":
            if current is None:
                raise FlowError(".ends with no .subckt")
            found[current[0]] = current[1]
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise FlowError(f"subcircuit {current[0]} has no .ends")
    return found


def _device(words, cell):
    name = words[0]
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise FlowError(f"{cell}: device {name} has an unexpected word {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    if len(words) < 6 or "nfin" not in values or "l" not in values:
        raise FlowError(f"{cell}: device {name} lacks its nodes, l or nfin")
    return Device(name, *words[1:6], int(values["nfin"]), float(values["l"]))


def cell_netlist(path, cell):
    """The cell and its parasitic children from the kit's .sp, with every M device made an OSDI N instance."""
    subcircuits = _subcircuits(read_file(path, "kit netlist"))
    if cell not in subcircuits:
        raise FlowError(f"{path}: no subcircuit {cell}")
    header, *lines = subcircuits[cell]
    ports = header.split()[2:]
    devices, body = [], []
    for line in lines:
        words = line.split()
        if words[0][0] in "mM":
            devices.append(_device(words, cell))
        else:
            body.append(line)
    children = []
    for name, child in subcircuits.items():
        if name.startswith(f"PM_{cell}%"):
            children += child + [".ends"]
    if not devices:
        raise FlowError(f"{path}: subcircuit {cell} has no transistors")
    return CellNetlist(cell, ports, devices, body, children)


def output_gates(netlist, output):
    """The gate nets of the transistors whose drain or source is on an output pin's net, through its
    parasitic child, sorted."""
    nets = set()
    for line in netlist.body:
        words = line.split()
        if words[0].lower().startswith("x_pm_") and words[-1].lower() == f"pm_{netlist.name}%{output}".lower():
            nets.update(words[1:-1])
    nets.discard("vss")
    gates = sorted({device.gate for device in netlist.devices if device.drain in nets or device.source in nets})
    if not gates:
        raise FlowError(f"{netlist.name}: no transistor drives {output}")
    return tuple(gates)


# Liberty header

THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature",
]


@dataclasses.dataclass
class Header:
    """What characterisation needs from a shipped Liberty: conditions, thresholds, units, grids and the driver."""

    path: Path
    group: object
    values: dict
    time_unit: float
    capacitance_unit: float
    templates: dict
    driver: dict

    @property
    def vdd(self):
        return self.values["nom_voltage"]

    @property
    def temperature(self):
        return self.values["nom_temperature"]

    def threshold(self, kind, edge):
        return self.values[f"{kind}_threshold_pct_{edge}"] / 100.0


def driver_times(driver, slew_unit):
    """Times at the driver waveform's levels for one input slew, both in library time units.

    driver is (index, levels, times) with one row of times per index entry. A slew between rows is interpolated
    linearly, column by column."""
    index, levels, times = driver
    if not index[0] <= slew_unit <= index[-1]:
        raise FlowError(f"slew {slew_unit:g} lies outside the driver waveform's index {list(index)}")
    return np.array([np.interp(slew_unit, index, times[:, column]) for column in range(times.shape[1])])


def _number(group, name, path):
    try:
        value = group[name]
    except KeyError:
        value = None
    if value is None:
        raise FlowError(f"{path}: header has no {name}")
    try:
        parsed = float(str(value).strip('"'))
    except ValueError:
        raise FlowError(f"{path}: {name} is {value!r}, not a number") from None
    return number(f"{path}: {name}", parsed)


def _unit(text, units, path, name):
    match = re.fullmatch(r"\s*\"?\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\"?\s*", str(text))
    if not match or match.group(2).lower() not in units:
        raise FlowError(f"{path}: {name} is {text!r}, not one of {sorted(units)}")
    return float(match.group(1)) * units[match.group(2).lower()]


def _floats(text, path, name):
    try:
        return np.array([float(word) for word in str(text).strip('"').replace(",", " ").split()])
    except ValueError:
        raise FlowError(f"{path}: {name} holds {text!r}, not a list of numbers") from None


def read_header(path):
    """Parse everything ahead of the first cell of a shipped Liberty."""
    text = read_file(path, "kit Liberty")
    start = re.search(r"^\s*cell\s*\(", text, re.M)
    head = (text[:start.start()] if start else text.rstrip().rstrip("}")) + "}\n"
    try:
        group = parse_liberty(head)
    except Exception as error:
        raise FlowError(f"{path}: header does not parse: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    values = {name: _number(group, name, path) for name in THRESHOLDS}
    time_unit = _unit(group["time_unit"], {"ps": 1e-12, "ns": 1e-9}, path, "time_unit")
    load = group.get_attributes("capacitive_load_unit")
    if len(load) != 1 or len(load[0]) != 2:
        raise FlowError(f"{path}: header has no capacitive_load_unit (value, unit)")
    capacitance_unit = _unit(f"{load[0][0]} {load[0][1]}", {"ff": 1e-15, "pf": 1e-12}, path, "capacitive_load_unit")

    templates = {}
    for template in group.get_groups("lu_table_template"):
        name = template.args[0]
        variables = [template[f"variable_{n}"] for n in (1, 2) if template[f"variable_{n}"] is not None]
        indices = [_floats(template.get_attribute(f"index_{n}")[0], path, f"{name} index_{n}")
                   for n in range(1, len(variables) + 1)]
        templates[name] = (variables, indices)

    driver = {}
    for waveform in group.get_groups("normalized_driver_waveform"):
        name = str(waveform["driver_waveform_name"] or "").strip('"')
        if not name:
            continue
        edge = name.rsplit(":", 1)[-1]
        index = _floats(waveform.get_attribute("index_1")[0], path, f"{name} index_1")
        levels = _floats(waveform.get_attribute("index_2")[0], path, f"{name} index_2")
        try:
            times = waveform.get_array("values")
        except ValueError:
            raise FlowError(f"{path}: driver waveform {name} has rows of unequal length") from None
        if times.shape != (len(index), len(levels)) or np.isnan(times).any():
            raise FlowError(f"{path}: driver waveform {name} has {times.shape} values for a {len(index)} by {len(levels)} grid")
        driver[edge] = (index, levels, times)
    for edge in ("rise", "fall"):
        if edge not in driver:
            raise FlowError(f"{path}: header has no normalized_driver_waveform for {edge}")
    return Header(Path(path), group, values, time_unit, capacitance_unit, templates, driver)


# Timing groups of a shipped cell

def condition(text, what):
    """{pin: level} of a Liberty when that is one product of pins and negated pins, such as "(!SE * SI)"."""
    body = str(text).strip().strip('"').strip()
    while body.startswith("(") and body.endswith(")"):
        body = body[1:-1].strip()
    if not body:
        return {}
    levels = {}
    for word in re.split(r"\s*[*&]\s*", body):
        match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", word.strip())
        if not match:
            raise FlowError(f"{what}: condition {text!r} is not a product of pins")
        pin, level = match.group(2), 0 if match.group(1) else 1
        if levels.get(pin, level) != level:
            raise FlowError(f"{what}: condition {text!r} asks for {pin} at both levels")
        levels[pin] = level
    return levels


def cell_block(text, cell, path):
    """The text of one cell group of a Liberty file, from its name to its closing brace."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not start:
        raise FlowError(f"{path}: no cell {cell}")
    depth = 0
    for position in range(start.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():position + 1]
    raise FlowError(f"{path}: cell {cell} has no closing brace")


def cell_group(path, cell):
    """The parsed cell group of one cell of a shipped Liberty."""
    block = cell_block(read_file(path, "kit Liberty"), cell, path)
    try:
        group = parse_liberty("library (kit) {\n" + block + "\n}\n")
    except Exception as error:
        raise FlowError(f"{path}: cell {cell} does not parse: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    return group.get_groups("cell")[0]


def cell_timing(path, cell):
    """(pin, related pin, timing_type, when) of every timing group of a cell in a shipped Liberty."""
    found = []
    for pin in cell_group(path, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            # Liberty's default timing_type is combinational
            related, kind = timing["related_pin"], timing["timing_type"] or "combinational"
            if related is None:
                raise FlowError(f"{path}: {cell} pin {pin.args[0]} has a timing group without related_pin")
            found.append((str(pin.args[0]), str(related).strip('"'), str(kind), str(timing["when"] or "").strip('"')))
    return found


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LOAD_VARIABLE = "total_output_net_capacitance"


def cell_loads(path, cell):
    """The output loads (index_2) of a shipped cell's delay and slew tables, which must share one grid."""
    found = set()
    for pin in cell_group(path, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name not in DELAY_TABLES:
                    continue
                index = table.get_attribute("index_2")
                if not index:
                    raise FlowError(f"{path}: {cell} pin {pin.args[0]} has a {table.group_name} without index_2")
                found.add(tuple(_floats(index[0], path, f"{cell} {table.group_name} index_2")))
    if not found:
        raise FlowError(f"{path}: {cell} has no delay or slew table to take its load grid from")
    if len(found) > 1:
        raise FlowError(f"{path}: {cell} has {len(found)} load grids among its delay and slew tables")
    return np.array(found.pop())


def cell_header(path, cell):
    """The header of a shipped Liberty with its delay template's loads replaced by the cell's own. The kit gives
    its x2 and x3 cells a grid twice the template's, up to their max_capacitance."""
    header = read_header(path)
    loads = cell_loads(path, cell)
    templates = {}
    for name, (variables, indices) in header.templates.items():
        if len(variables) == 2 and variables[1] == LOAD_VARIABLE:
            if len(indices[1]) != len(loads):
                raise FlowError(f"{path}: {cell} has {len(loads)} loads where {name} has {len(indices[1])}")
            indices = [indices[0], loads]
        templates[name] = (variables, indices)
    return dataclasses.replace(header, templates=templates)


# LEF

def cell_area(path, cell):
    """Area in um^2 from the macro's SIZE in the kit's LEF."""
    text = read_file(path, "kit LEF")
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise FlowError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise FlowError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# Model cards

def model_parameter(path, model, name):
    """One number of a model card in a kit model file, in SI units as written there."""
    text = read_file(path, "model file")
    card = re.search(rf"^\.model\s+{re.escape(model)}\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if not card:
        raise FlowError(f"{path}: no model card {model}")
    found = re.findall(rf"(?<![\w])({re.escape(name)})\s*=\s*([-+0-9.eE]+)", card.group(0), re.I)
    if len(found) != 1:
        raise FlowError(f"{path}: card {model} has {len(found)} values of {name}, expected one")
    try:
        return float(found[0][1])
    except ValueError:
        raise FlowError(f"{path}: card {model} has {name} = {found[0][1]!r}, not a number") from None


def gate_area(path, device):
    """(W, L) of a FinFET in nm: W = nfin (2 hfin + tfin) from the device's card, L from its instance."""
    hfin = model_parameter(path, device.model, "hfin")
    tfin = model_parameter(path, device.model, "tfin")
    if hfin <= 0 or tfin <= 0 or device.length <= 0 or device.nfin < 1:
        raise FlowError(f"device {device.name}: no gate area from hfin {hfin:g}, tfin {tfin:g}, "
                        f"l {device.length:g}, nfin {device.nfin}")
    return device.nfin * (2 * hfin + tfin) * 1e9, device.length * 1e9
