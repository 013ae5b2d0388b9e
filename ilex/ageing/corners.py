"""One cell's ageing records side by side across process corners."""

from .. import FlowError
from ..inputs import is_number
from .mean import ARCS


def _same(records, what, pick):
    found = {corner: pick(record) for corner, record in records.items()}
    first = next(iter(found.values()))
    for corner, value in found.items():
        if value != first:
            raise FlowError(f"the ageing records differ in their {what}: {corner} has {value}, "
                            f"{next(iter(found))} has {first}")
    return first


def _number(value, where):
    if not is_number(value):
        raise FlowError(f"{where} is {value!r}, not a number")
    return value


def compare(records, run):
    """Markdown tables of each device's mean shift and the reference entry's aged - fresh arcs at every corner of
    records ({corner: record of build/ageing/CORNER/CELL.json}), per configuration and held value."""
    if len(records) < 2:
        raise FlowError("a comparison across corners needs the records of two corners or more")
    for corner, record in records.items():
        if record.get("corner") != corner:
            raise FlowError(f"the record given for {corner} is that of {record.get('corner')!r}")
    cell = _same(records, "cell", lambda record: record["cell"])
    names = _same(records, "configurations", lambda record: list(record["configurations"]))
    corners = list(records)

    lines = [f"# {cell}: the mean method's ageing at {', '.join(corners)}", ""]
    for name in names:
        cases = _same(records, f"cases of {name}", lambda record: list(record["configurations"][name]["cases"]))
        devices = _same(records, f"devices of {name}", lambda record: list(
            next(iter(record["configurations"][name]["cases"].values()))["devices"]))
        lines += [f"## {name}", ""]

        # mean shift per device
        header = ["device"] + [f"{corner} mV{'' if case == 'enabled' else ', ' + case}"
                               for case in cases for corner in corners]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for device in devices:
            row = [device]
            for case in cases:
                for corner in corners:
                    figures = records[corner]["configurations"][name]["cases"][case]["devices"][device]
                    row.append(f"{_number(figures['shift_mv'], f'{corner} {name} {case} {device} shift'):.2f}")
            lines.append("| " + " | ".join(row) + " |")

        # reference arcs
        header = ["arc"] + [f"{corner} fresh ps" for corner in corners]
        header += [f"{corner} aged - fresh ps{'' if case == 'enabled' else ', ' + case}"
                   for case in cases for corner in corners]
        lines += ["", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for arc in ARCS:
            row = [arc]
            for corner in corners:
                fresh = records[corner]["reference"]["fresh_ps"][arc]
                row.append(f"{_number(fresh, f'{corner} fresh {arc}'):.3f}")
            for case in cases:
                for corner in corners:
                    change = records[corner]["configurations"][name]["cases"][case]["aged_minus_fresh_ps"][arc]
                    row.append(f"{_number(change, f'{corner} {name} {case} {arc}'):+.3f}")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    entries = []
    for corner in corners:
        reference = records[corner]["reference"]
        delay_entry, constraint_entry = reference["delay_entry"], reference["constraint_entry"]
        entries.append(f"{corner} delays and slews at {delay_entry['slew_ps']:g} ps and {delay_entry['load_ff']:g} fF, "
                       f"setup and hold at {constraint_entry['constrained_ps']:g} and "
                       f"{constraint_entry['related_ps']:g} ps")
    lines.append(f"Reference entries: {'; '.join(entries)}. From {run}.")
    return "\n".join(lines) + "\n"
