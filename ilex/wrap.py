"""The threshold-shift wrapper: a voltage source in series with every transistor's gate.

An nFET sees its gate lowered by dvth and a pFET sees it raised, so a positive shift slows both (the
Verilog-A reliability wrapper of the BTI variability thesis, Section 5.3.1).
"""

import re

from . import FlowError

SIGN = {"n": 1, "p": -1}


def parameter(device):
    return "dvth_" + device.name.lower()


def plain_lines(cell):
    """The devices as OSDI instances with no wrapper: the kit's netlist as ngspice runs it."""
    return [f"N{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} l={d.length:g} nfin={d.nfin}"
            for d in cell.devices]


def wrapped_lines(cell):
    lines = []
    for d in cell.devices:
        inner = f"{d.gate}_bti_{d.name}"
        lines.append(f"Vbti_{d.name} {d.gate} {inner} dc {{{SIGN[d.polarity]}*{parameter(d)}}}")
        lines.append(f"N{d.name} {d.drain} {inner} {d.source} {d.bulk} {d.model} l={d.length:g} nfin={d.nfin}")
    return lines


def plain(cell):
    return cell.text(plain_lines(cell))


def wrapped(cell):
    """The cell with one shift parameter per device, zero by default, set on the instance line."""
    params = "".join(f" {parameter(d)}=0" for d in cell.devices)
    return cell.text(wrapped_lines(cell), params)


def instance_parameters(cell, shifts):
    """The instance's parameter words for shifts in volts, by device name; devices not named stay at zero."""
    names = {d.name for d in cell.devices}
    unknown = sorted(set(shifts) - names)
    if unknown:
        raise FlowError(f"{cell.name} has no device {', '.join(unknown)}")
    words = []
    for d in cell.devices:
        if d.name in shifts:
            value = float(shifts[d.name])
            if value != value:
                raise FlowError(f"{cell.name}: shift of {d.name} is NaN")
            words.append(f"{parameter(d)}={value:.9g}")
    return " ".join(words)


def uniform(cell, polarity, shift):
    """Every device of one polarity shifted by the same amount."""
    if polarity not in SIGN:
        raise FlowError(f"polarity {polarity!r} is neither n nor p")
    return {d.name: shift for d in cell.devices if d.polarity == polarity}


def model_card_with_dvtshift(text, model, shift):
    """A copy of a model file in which one card has dvtshift set, the second way to apply a uniform shift."""
    card = re.search(rf"^\.model\s+{re.escape(model)}\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if not card:
        raise FlowError(f"model file has no card {model}")
    changed, count = re.subn(r"(dvtshift\s*=\s*)[-+0-9.eE]+", rf"\g<1>{shift:.9g}", card.group(0))
    if count != 1:
        raise FlowError(f"card {model} has {count} dvtshift entries, expected one")
    return text[:card.start()] + changed + text[card.end():]
