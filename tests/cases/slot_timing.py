"""Probe of the setup and hold values' dependence on a capture slot's timing (design review, slot-timing).

Searches the four tables of DFFHQNx1 at tt at one entry (constrained and related slew 40 ps, 0.72 fF) with
each named slot constant of ilex/characterise/capture.py set to each given value in turn, the others as
built, and prints the four values and the CPU seconds of each search. Every search starts from the same
bracket, 0.35 ps either side of the values given. Run from the project's root:
python tests/cases/slot_timing.py NAME=PS[,PS...] [NAME=PS...]
for example python tests/cases/slot_timing.py HELD=100,150,250 PULSE=45,60
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import FlowError, cells, config as flowconfig, kit, spice  # noqa: E402
from ilex.characterise import capture, constraint  # noqa: E402
from ilex.characterise.bench import make_bench, netlists  # noqa: E402
from ilex.characterise.search import bracket  # noqa: E402

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEW = 40e-12
LOAD = 0.72e-15
# the centres of the starting brackets, in ps: the values of the sample of commit 22384cb at this entry
CENTRES = {("setup", "rise"): 9.32205, ("setup", "fall"): -1.57713, ("hold", "rise"): -4.66881,
           ("hold", "fall"): 16.9682}
NAMES = ("INIT_SETUP", "PULSE", "HELD", "GAP", "SETTLE")
BUILT = {name: getattr(capture, name) for name in NAMES}


def search(folder, bench, name, value):
    # a worker runs several cases, so every constant is set back to its built value first
    for built, built_value in BUILT.items():
        setattr(capture, built, built_value)
    setattr(capture, name, value)
    starts = {table: bracket(centre * 1e-12, 0.35e-12) for table, centre in CENTRES.items()}
    searches, _, _ = constraint.search_entry(folder, bench, bench.cell.constraints[0], SLEW, SLEW, LOAD, starts,
                                             title="slot timing")
    return {table: found.value for table, found in searches.items()}


def main():
    cases = []
    for argument in sys.argv[1:]:
        name, _, values = argument.partition("=")
        if name not in NAMES or not values:
            raise SystemExit(f"usage: NAME=PS[,PS...] with NAME one of {', '.join(NAMES)}; got {argument!r}")
        cases += [(name, float(value) * 1e-12) for value in values.split(",")]
    if not cases:
        raise SystemExit(__doc__)
    config = flowconfig.load("configs/ci.toml")
    folder = Path("build/probes/slot_timing")
    netlist, paths = netlists(config, CELL, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    bench = make_bench(config, "tt", cells.find(CELL), netlist, paths["wrapped"], header).at_constraint(SLEW, SLEW)
    results = spice.run_all([(search, (bench, name, value)) for name, value in cases], folder / "runs",
                            config["simulation"]["workers"])
    print("slot constant  value ps   setup rise  setup fall   hold rise   hold fall   CPU s")
    failed = False
    for (name, value), (found, error, seconds) in zip(cases, results):
        if error:
            failed = True
            print(f"{name:<13} {value * 1e12:>9g}  error: {error}")
            continue
        print(f"{name:<13} {value * 1e12:>9g}" + "".join(f"{found[table] * 1e12:>12.4f}" for table in constraint.TABLES)
              + f"{seconds:>8.1f}")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"error: {error}")
