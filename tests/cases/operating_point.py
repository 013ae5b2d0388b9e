"""Probe of the ngspice settings that find the operating point of a capture run from it (the open history).

Runs one open capture of every table of every constraint arc of a cell, at equal constrained and related slews of
5, 40 and 320 ps and an offset of 20 ps, under each setting alone, and prints per corner, table and setting how
many runs found the point and ran to the end, and the median CPU seconds of the runs that did and of those that
stopped on an error that run_deck retries (no operating point, or too small a step). Run from the
project's root, with the workers' folders in build/operating-point/:
python tests/cases/operating_point.py CELL CORNER... [--workers N]
"""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import FlowError, cells, config as flowconfig, kit, spice  # noqa: E402
from ilex.characterise import capture, constraint  # noqa: E402
from ilex.characterise.bench import make_bench, netlists  # noqa: E402
from ilex.characterise.capture import Capture  # noqa: E402

SETTINGS = ("itl1=300", "itl1=300 vntol=1e-4", "itl1=3000", "itl1=10000 noopiter", "itl1=10000")
SLEWS_PS = (5, 40, 320)
OFFSET = 20e-12
LOAD = 0.72e-15
TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def run(folder, bench, number, slew, table, setting):
    """Job for the pool: whether one open capture under one setting found the point and ran to the end."""
    bench = bench.at_constraint(slew, slew)
    transient = capture.Transient(bench, bench.cell.constraints[number], slew, slew, LOAD, "open")
    transient.add(Capture(*table, OFFSET))
    try:
        spice.run(transient.deck("operating point", setting), folder, bench.osdi)
    except FlowError as error:
        if not any(text in str(error) for text in constraint.RETRIED):
            raise
        return False
    return True


def median(values):
    return f"{statistics.median(values):.2f}" if values else "-"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cell")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    description = cells.find(args.cell)
    config = flowconfig.load(Path("configs/study.toml"))
    runs = Path(config["build"]) / "operating-point"
    netlist, paths = netlists(config, args.cell)
    benches = {corner: make_bench(config, corner, description, netlist, paths["wrapped"],
                                  kit.cell_header(flowconfig.kit_path(config, "liberty", corner), args.cell))
               for corner in args.corners}
    keys = [(corner, number, slew * 1e-12, table, setting) for corner in args.corners
            for number in range(len(description.constraints)) for slew in SLEWS_PS for table in TABLES
            for setting in SETTINGS]
    jobs = [(run, (benches[corner], number, slew, table, setting)) for corner, number, slew, table, setting in keys]
    results = spice.run_all(jobs, runs, args.workers)
    failed = [error for _, error, _ in results if error]
    if failed:
        raise FlowError(f"{len(failed)} runs stopped on another error, the first: {failed[0]}")
    print(f"# {args.cell}: open captures of {len(description.constraints)} arcs at slews "
          f"{', '.join(str(slew) for slew in SLEWS_PS)} ps by python tests/cases/operating_point.py")
    print("corner table setting ran median-CPU-s-ran median-CPU-s-stopped")
    for corner in args.corners:
        for kind, edge in TABLES:
            for setting in SETTINGS:
                picked = [(ran, seconds) for key, (ran, _, seconds) in zip(keys, results)
                          if key[0] == corner and key[3] == (kind, edge) and key[4] == setting]
                found = [seconds for ran, seconds in picked if ran]
                failed = [seconds for ran, seconds in picked if not ran]
                print(f"{corner} {kind}_{edge} {setting.replace(' ', '_')} {len(found)}/{len(picked)} "
                      f"{median(found)} {median(failed)}")


if __name__ == "__main__":
    main()
