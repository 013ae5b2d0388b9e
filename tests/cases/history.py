"""Probe of the setup and hold values' dependence on what a cell did before the measured edge.

Searches the four tables of one constraint arc at one entry under each given history and prints the values beside
the committed library's. A history is NAME:REST_PS, with NAME one of the capture histories of
ilex/characterise/capture.py and REST_PS the time the clock rests at its idle level before the measured edge
(unused under open). Run from the project's root:
python tests/cases/history.py CELL CORNER CONSTRAINED_PS RELATED_PS [--pin PIN] HISTORY...
for example python tests/cases/history.py DLLx1_ASAP7_75t_R ss 320 320 stored:150 toggled:150 open:0
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import FlowError, cells, config as flowconfig, kit, spice, wrap  # noqa: E402
from ilex.characterise import capture, constraint  # noqa: E402
from ilex.characterise.bench import make_bench, netlists  # noqa: E402
from ilex.characterise.search import bracket  # noqa: E402

LOAD = 0.72e-15
HALF_WIDTH = 1e-12
TIMING_TYPES = {"setup": "setup_", "hold": "hold_"}
TABLE_NAMES = {"rise": "rise_constraint", "fall": "fall_constraint"}


def library_values(path, cell_name, arc, constrained, related):
    """{(kind, edge): value in s} of the committed library at one entry on its grid."""
    group = kit.cell_group(path, cell_name)
    found = {}
    for pin in group.get_groups("pin"):
        if str(pin.args[0]) != arc.pin:
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            when = str(timing["when"] or "").strip('"')
            if when != arc.when or str(timing["related_pin"]).strip('"') != arc.related:
                continue
            for key, prefix in TIMING_TYPES.items():
                if kind != prefix + arc.suffix:
                    continue
                for edge, name in TABLE_NAMES.items():
                    table = timing.get_groups(name)[0]
                    rows = list(table.get_array("index_1").ravel())
                    columns = list(table.get_array("index_2").ravel())
                    values = table.get_array("values")
                    i = min(range(len(rows)), key=lambda k: abs(rows[k] - constrained * 1e12))
                    j = min(range(len(columns)), key=lambda k: abs(columns[k] - related * 1e12))
                    if abs(rows[i] - constrained * 1e12) > 1e-6 or abs(columns[j] - related * 1e12) > 1e-6:
                        raise FlowError(f"{path}: {constrained * 1e12:g}, {related * 1e12:g} ps is not on the grid")
                    found[(key, edge)] = float(values[i][j]) * 1e-12
    if len(found) != 4:
        raise FlowError(f"{path}: {cell_name} has {len(found)} of the four tables of {arc.pin}")
    return found


def search(folder, bench, arc, constrained, related, history, centres):
    name, rest = history
    # a worker runs several histories, so the rest is set on every call
    capture.HELD = rest
    relaxed = {}
    edges = sorted({capture.relaxed_edge(arc, *table) for table in constraint.TABLES
                    if capture.needs_relaxed(arc, *table)})
    constraint.run_captures(folder, bench, arc, constrained, related, LOAD, "history", "stored", [], relaxed,
                            "relaxed", edges)
    starts = {table: bracket(centre, HALF_WIDTH) for table, centre in centres.items()}
    searches, _, _ = constraint.search_entry(folder, bench, arc, constrained, related, LOAD, starts,
                                             title="history", history=name, relaxed=relaxed)
    return {table: found.value for table, found in searches.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("constrained", type=float)
    parser.add_argument("related", type=float)
    parser.add_argument("histories", nargs="+")
    parser.add_argument("--pin")
    parser.add_argument("--config", default="configs/study.toml")
    parser.add_argument("--shift", type=float, default=0.0, help="mV on every pFET and nFET, as an aged cell")
    arguments = parser.parse_args()
    histories = []
    for text in arguments.histories:
        slot, _, rest = text.partition(":")
        if slot not in capture.HISTORIES or not rest:
            raise SystemExit(f"a history is NAME:REST_PS with NAME one of {capture.HISTORIES}; got {text!r}")
        histories.append((slot, float(rest) * 1e-12))

    config = flowconfig.load(arguments.config)
    description = cells.find(arguments.cell)
    arcs = [arc for arc in description.constraints if arguments.pin in (None, arc.pin)]
    if not arcs:
        raise SystemExit(f"{arguments.cell} has no constraint arc of pin {arguments.pin}")
    arc = arcs[0]
    constrained, related = arguments.constrained * 1e-12, arguments.related * 1e-12
    folder = Path("build/probes/history") / f"{arguments.cell}-{arguments.corner}-{os.getpid()}"
    netlist, paths = netlists(config, arguments.cell, folder)
    liberty_path = flowconfig.kit_path(config, "liberty", arguments.corner)
    header = kit.cell_header(liberty_path, arguments.cell)
    shifts = {**wrap.uniform(netlist, "p", arguments.shift * 1e-3), **wrap.uniform(netlist, "n", arguments.shift * 1e-3)}
    bench = make_bench(config, arguments.corner, description, netlist, paths["wrapped"], header,
                       wrap.instance_parameters(netlist, shifts) if arguments.shift else "")
    bench = bench.at_constraint(constrained, related)
    committed = Path("results/fresh") / arguments.corner / f"{arguments.cell}.lib"
    library = library_values(committed, arguments.cell, arc, constrained, related)

    jobs = [(search, (bench, arc, constrained, related, history, library)) for history in histories]
    results = spice.run_all(jobs, folder / "runs", config["simulation"]["workers"])
    print(f"{arguments.cell} {arguments.corner}{f' shifted {arguments.shift:g} mV' if arguments.shift else ''} "
          f"{arc.pin} against {arc.related}{' when ' + arc.when if arc.when else ''}, "
          f"constrained {arguments.constrained:g} ps, related {arguments.related:g} ps, {LOAD * 1e15:g} fF")
    print("history           setup rise  setup fall   hold rise   hold fall   CPU s")
    print(f"{'library':<16}" + "".join(f"{library[table] * 1e12:>12.3f}" for table in constraint.TABLES))
    failed = False
    for (slot, rest), (found, error, seconds) in zip(histories, results):
        name = f"{slot}:{rest * 1e12:g}"
        if error:
            failed = True
            print(f"{name:<16}  error: {error}")
            continue
        print(f"{name:<16}" + "".join(f"{found[table] * 1e12:>12.3f}" for table in constraint.TABLES)
              + f"{seconds:>8.1f}")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"error: {error}")
