"""Probe of the ngspice settings that find the operating point of a capture run from it (the open history).

Runs one open capture of every table of every constraint arc of a cell, at equal constrained and related slews of
5, 40 and 320 ps and an offset of 20 ps, under each setting alone, and prints per corner, table and setting how
many runs found the point and ran to the end, and the median CPU seconds of the runs that did and of those that
stopped on an error that run_deck retries (no operating point, or too small a step). Run from the
project's root, with the runs and the cell's netlists in build/operating-point/:
python tests/cases/operating_point.py CELL CORNER... [--workers N]
"""

import argparse
import resource
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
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


def run(job):
    """(found, CPU seconds) of one open capture under one setting."""
    bench, number, slew, (kind, edge), setting, folder = job
    bench = bench.at_constraint(slew, slew)
    transient = capture.Transient(bench, bench.cell.constraints[number], slew, slew, LOAD, "open")
    transient.add(Capture(kind, edge, OFFSET))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        spice.run(transient.deck("operating point", setting), folder, bench.osdi)
        found = True
    except FlowError as error:
        if not any(text in str(error) for text in constraint.RETRIED):
            raise
        found = False
    return found, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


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
    netlist, paths = netlists(config, args.cell, runs / "netlist")
    benches = {corner: make_bench(config, corner, description, netlist, paths["wrapped"],
                                  kit.cell_header(flowconfig.kit_path(config, "liberty", corner), args.cell))
               for corner in args.corners}
    jobs = [(benches[corner], number, slew * 1e-12, table, setting,
             runs / f"{corner}-{number}-{slew}-{table[0]}-{table[1]}-{setting.replace(' ', '_')}")
            for corner in args.corners for number in range(len(description.constraints)) for slew in SLEWS_PS
            for table in TABLES for setting in SETTINGS]
    with ProcessPoolExecutor(args.workers) as pool:
        results = list(pool.map(run, jobs))
    print(f"# {args.cell}: open captures of {len(description.constraints)} arcs at slews "
          f"{', '.join(str(slew) for slew in SLEWS_PS)} ps by python tests/cases/operating_point.py")
    print("corner table setting ran median-CPU-s-ran median-CPU-s-stopped")
    for corner in args.corners:
        for kind, edge in TABLES:
            for setting in SETTINGS:
                picked = [result for job, result in zip(jobs, results)
                          if job[0] is benches[corner] and job[3] == (kind, edge) and job[4] == setting]
                found = [seconds for ok, seconds in picked if ok]
                failed = [seconds for ok, seconds in picked if not ok]
                print(f"{corner} {kind}_{edge} {setting.replace(' ', '_')} {len(found)}/{len(picked)} "
                      f"{median(found)} {median(failed)}")


if __name__ == "__main__":
    main()
