"""Writing our Liberty: the kit corner's header with cells and tables from our own ngspice runs."""

import copy

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from . import FlowError

# the header attributes that describe the shipped library rather than the corner
DROPPED = ("comment", "date", "revision")


def row(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def table(kind, template, indices, values):
    """A lookup table group; values has one row per index_1 entry."""
    values = np.asarray(values, dtype=float)
    shape = tuple(len(index) for index in indices)
    if values.shape != shape:
        raise FlowError(f"{kind}: {values.shape} values for a {shape} grid")
    if not np.isfinite(values).all():
        raise FlowError(f"{kind}: table holds a value that is not finite")
    group = Group(kind, [template])
    for number, index in enumerate(indices, 1):
        group.attributes.append(Attribute(f"index_{number}", [row(index)]))
    group.attributes.append(Attribute("values", [row(line) for line in np.atleast_2d(values)]))
    return group


def header(kit_header, name, comment):
    """The kit corner's header under our library name. Units, thresholds, templates and the driver are kept."""
    group = copy.deepcopy(kit_header.group)
    group.args = [name]
    group.attributes = [a for a in group.attributes if a.name not in DROPPED]
    group.attributes.insert(0, Attribute("comment", EscapedString(comment)))
    return group


def pin_group(pin, capacitance=None, driver=True, max_transition=None, max_capacitance=None):
    group = Group("pin", [pin.name])
    attributes = [("direction", pin.direction)]
    if pin.clock:
        attributes.append(("clock", "true"))
    if pin.gate_role:
        attributes.append((f"clock_gate_{pin.gate_role}_pin", "true"))
    if pin.function:
        attributes.append(("function", EscapedString(pin.function)))
    attributes += [("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
    if capacitance is not None:
        rise, fall = capacitance
        attributes += [("capacitance", round(max(rise, fall), 6)), ("rise_capacitance", round(rise, 6)),
                       ("fall_capacitance", round(fall, 6))]
    if pin.direction == "input" and driver:
        attributes += [("driver_waveform_rise", EscapedString("PreDriver20.5:rise")),
                       ("driver_waveform_fall", EscapedString("PreDriver20.5:fall"))]
    if max_transition is not None:
        attributes.append(("max_transition", max_transition))
    if max_capacitance is not None:
        attributes.append(("max_capacitance", max_capacitance))
    group.attributes = [Attribute(key, value) for key, value in attributes]
    return group


STATE_ATTRIBUTES = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}


def state_group(state):
    """The ff or latch group of a cell description's state."""
    kind = state.get("group")
    if kind not in STATE_ATTRIBUTES:
        raise FlowError(f"state group {kind!r} is not one of {', '.join(STATE_ATTRIBUTES)}")
    missing = [name for name in STATE_ATTRIBUTES[kind] if not state.get(name)]
    if missing:
        raise FlowError(f"{kind} group has no {missing[0]}")
    group = Group(kind, [",".join(state["variables"])])
    group.attributes = [Attribute(name, EscapedString(state[name])) for name in STATE_ATTRIBUTES[kind]]
    return group


def tables_in_order(kinds, tables, required):
    """The given kinds that tables holds, in order; with required, every kind must be there."""
    unknown = sorted(set(tables) - set(kinds))
    if unknown:
        raise FlowError(f"{unknown[0]} is not one of {', '.join(kinds)}")
    missing = [kind for kind in kinds if kind not in tables]
    if required and missing:
        raise FlowError(f"no {missing[0]} table")
    if not required and len(missing) == len(kinds):
        raise FlowError(f"none of {', '.join(kinds)} is given")
    return [kind for kind in kinds if kind in tables]


def timing_group(arc, template, indices, tables, required=True):
    """tables: {'cell_rise': 2-D array, ...} in library units. Without required, a table not given is left
    out."""
    group = Group("timing", [])
    group.attributes = [Attribute("related_pin", EscapedString(arc.related)),
                        Attribute("timing_sense", arc.timing_sense),
                        Attribute("timing_type", arc.timing_type)]
    for kind in tables_in_order(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), tables, required):
        group.groups.append(table(kind, template, indices, tables[kind]))
    return group


def constraint_group(arc, timing_type, template, indices, tables, required=True, when=""):
    """tables: {'rise_constraint': 2-D array, 'fall_constraint': ...}, over (constrained, related) slews."""
    group = Group("timing", [])
    group.attributes = [Attribute("related_pin", EscapedString(arc.related)),
                        Attribute("timing_type", timing_type)]
    if when:
        group.attributes.append(Attribute("when", EscapedString(when)))
    for kind in tables_in_order(("rise_constraint", "fall_constraint"), tables, required):
        group.groups.append(table(kind, template, indices, tables[kind]))
    return group


def largest(what, tables):
    """The larger value of the given tables at every entry: the slowest side state of a delay or slew, the
    most demanding one of a setup or hold."""
    tables = [np.asarray(values, dtype=float) for values in tables]
    if not tables:
        raise FlowError(f"{what}: no table to take the largest of")
    if any(values.shape != tables[0].shape for values in tables):
        raise FlowError(f"{what}: tables of shapes {sorted({values.shape for values in tables})}")
    if not all(np.isfinite(values).all() for values in tables):
        raise FlowError(f"{what}: a table holds a value that is not finite")
    return np.max(tables, axis=0)


def cell_group(cell, area, capacitances, timings, limits):
    """timings: {pin: [timing groups]}. Our cell: area, supplies, state, and pins with their capacitance and timing."""
    group = Group("cell", [cell.name])
    group.attributes = [Attribute("area", area)]
    if cell.clock_gating:
        group.attributes.append(Attribute("clock_gating_integrated_cell", cell.clock_gating))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        supply = Group("pg_pin", [name])
        supply.attributes = [Attribute("pg_type", kind), Attribute("voltage_name", EscapedString(name))]
        group.groups.append(supply)
    group.groups.append(state_group(cell.state))
    for pin in cell.pins:
        if pin.direction == "input":
            if pin.name not in capacitances:
                raise FlowError(f"{cell.name}: pin {pin.name} has no measured capacitance")
            group.groups.append(pin_group(pin, capacitances[pin.name], max_transition=limits["max_transition"]))
            group.groups[-1].groups += timings.get(pin.name, [])
        else:
            output = pin_group(pin, max_capacitance=limits["max_capacitance"])
            output.groups += timings.get(pin.name, [])
            group.groups.append(output)
    return group


def library(kit_header, name, comment, cells):
    group = header(kit_header, name, comment)
    group.groups += cells
    return group


def text(group, path):
    """The library's text for path, which must end with its closing brace."""
    found = str(group)
    if not found.rstrip().endswith("}"):
        raise FlowError(f"Liberty for {path} is incomplete")
    return found + "\n"


def write(group, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(group, path))
