"""python -m ilex STEP --config configs/NAME.toml"""

import argparse
import json
import re
import sys
from pathlib import Path

from threadpoolctl import threadpool_limits

from . import FlowError, cells as descriptions, config as flowconfig
from . import checks, kit, montecarlo, outputs, pending, playback, propagate, quantilerank, report, spice, views
from .ageing import configuration, corners as ageing_corners, direct, fitting, mean, noisefloor, recheck, training
from .characterise import bench as benches, fresh, histories, stepstudy

DEFAULT_CONFIG = "configs/ci.toml"

# the DC test phase of the all-charged check, and the test workloads of the duty check
AGEING_CHECKS = {"check-charged": ["tests/cases/all-charged.toml"],
                 "check-duty": ["tests/cases/asymmetric.toml", "tests/cases/symmetric.toml"]}

# step: (what it does, whether it runs ngspice)
STEPS = {
    "netlist": ("Write the plain and the wrapped netlist of each cell from the kit's netlist, under "
                "build/netlist.", False),
    "fresh": ("Characterise each cell fresh at each corner through the zero-shift wrapper. Writes "
              "build/fresh/CORNER/CELL.lib with its .json record, or CELL.failed naming each failed entry, in "
              "which case the last good library stays in place.", True),
    "check-wrapper": ("Check the wrapper at one delay entry: zero shift against the plain netlist, and a 50 mV "
                      "shift on every pFET against dvtshift on a copy of the pFET card.", True),
    "check-charged": ("Check the occupancy path under a DC test phase in which every defect ends charged against "
                      "nd eta_area through dvtshift.", True),
    "check-histories": ("Check every setup and hold value of the committed fresh library "
                        "results/fresh/CORNER/CELL.lib under the cell's other ordinary histories (the other value "
                        "stored the cycle before for a latch or a clock gate, and every cell left open for good) by "
                        "one capture at the value relaxed by the specification's bound, searching each value whose "
                        "capture fails. Writes build/histories/CORNER/CELL.txt and exits 1 on a value more than the "
                        "bound short.", True),
    "check-duty": ("Check the closed form on each device's duty factor against a reference chain over a square "
                   "wave taken from the gate waveform's own crossings, and print the two-level abstraction's "
                   "error against a chain over the waveform itself, for each test workload.", True),
    "step-study": ("Find the largest transient step per input slew that holds delays, slews and constraints. "
                   "Writes build/step-study/CELL-CORNER.json.", True),
    "ageing": ("Stress, occupancy and the mean method's aged arcs at one reference entry for every ageing "
               "configuration. Writes build/ageing/CORNER/CELL.json, .md and the draws, and with two corners or more "
               "build/ageing/CELL-corners.md, the shifts and arcs side by side.", True),
    "pending": ("Check that every row of signoff/pending is an unbuilt part, a written model's miss or a fault "
                "of signoff, and that none says a written model's accuracy check is not run in CI.", False),
    "calibration": ("Print the mean shift of each ageing configuration after ten years of DC at 0.7 V and "
                    "125 C.", False),
    "training": ("Make the training record: check draws at every entry but the unseen ones, then designed and "
                 "sampled runs at the modelled entries. Writes the record named by [surrogate] record.", True),
    "fit": ("Check the training record against the current ageing configurations, kit files and draws, and fit "
            "the surrogate from it. Writes build/surrogate/CORNER/CELL.json.", False),
    "recheck": ("Simulate a fixed handful of the training record's runs again and compare them with the record "
                "within the noise floor.", True),
    "noise-floor": ("Measure the noise floor of the shift gate at the training and unseen entries. Writes "
                    "results/noise-floor/CELL-CORNER.txt.", True),
    "montecarlo": ("Monte Carlo runs at the configured unseen entries against the surrogate, with the value gate "
                   "on every value. Writes build/montecarlo/CORNER/CELL.json, .txt and .png and exits 1 on a "
                   "miss.", True),
    "direct": ("Simulate the mean method's shift vectors at every entry of the configured tables against the "
               "surrogate, with the value gate. Writes build/direct/CORNER/CELL.json and .txt and exits 1 on a "
               "miss.", True),
    "propagate": ("Evaluate the surrogate over every draw of each method and held value, and take each entry's shift "
                  "at the stated quantile and its complement. Writes build/propagate/CORNER/CELL.json and "
                  "CELL-unseen.npz.", False),
    "views": ("Write the late and early aged libraries of each configured method as Liberty: the late one with "
              "every table at the stated quantile, the early one with the fresh delays and slews and setup and hold "
              "at the stated quantile. OpenSTA reads each alone and each pair together. Writes "
              "build/views/NAME/CELL.lib and build/views/CORNER/CELL.json.", False),
    "playback": ("Find one shift vector per late library whose surrogate shifts lie within 10 percent of its delays "
                 "and slews, or the noise floor, and at or below its setup and hold at the modelled entries, by a "
                 "minimum-norm solve in the standard-normal space of the method's marginals. The early library's "
                 "netlist has no shift. Writes build/playback/NAME/CELL.sp and build/playback/CORNER/CELL.json and "
                 ".txt.", False),
    "report": ("Write the short report of each cell and corner: the propagated shifts at the unseen entries, their "
               "histograms with the Monte Carlo samples, and every parameter of the ageing configurations as an "
               "assumption. Writes build/report/CORNER/CELL.md and CELL-shifts.png.", False),
    "quantile-rank": ("Run the draws nearest the stated quantile at one entry, for every written table, against "
                      "each library's entry and the surrogate. Writes build/quantile-rank/CORNER/CELL.json and .txt "
                      "and exits 1 on a miss.", True),
    "check-tail": ("Propagate the planted wrong-tail fault's configuration afresh and hold its view's entry to the "
                   "quantile-rank runs at its own tail.", False),
}


def parser():
    options = argparse.ArgumentParser(add_help=False)
    options.add_argument("--config", default=DEFAULT_CONFIG, help="flow configuration (default: %(default)s)")
    options.add_argument("--corner", action="append", help="a corner with a [corner.NAME] table in the "
                         "configuration; may be repeated (default: the configuration's corners)")
    options.add_argument("--cell", action="append", help="a described cell; may be repeated (default: the "
                         "configuration's cells)")
    options.add_argument("--workers", type=int, help="ngspice runs at once (default: the configuration's)")
    options.add_argument("--ageing", action="append", help="an ageing configuration; may be repeated (default: "
                         "the configuration's, or the check's own test workloads)")
    found = argparse.ArgumentParser(prog="python -m ilex", description="Steps of the ilex-ageing flow. Each "
                                    "runs from the project's root and writes under the configuration's build "
                                    "folder.")
    steps = found.add_subparsers(dest="step", metavar="STEP", required=True)
    for name, (text, _) in STEPS.items():
        steps.add_parser(name, parents=[options], help=text.split(". ")[0].rstrip("."), description=text)
    return found


def known_corners(config, given):
    """The corners to run: each must have its [corner.NAME] table, as the configuration's own list must."""
    for name in given:
        if name not in config["corner"]:
            raise FlowError(f"unknown corner {name}: {config['path']} has corners "
                            f"{', '.join(sorted(config['corner']))}")
    return given


def known_cells(config, given):
    """The cells to run: each must have a description in ilex/cells.py."""
    for name in given:
        if name in descriptions.CELLS:
            continue
        described = ", ".join(sorted(descriptions.CELLS))
        text = kit.read_file(flowconfig.kit_path(config, "netlist"), "kit netlist")
        if re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.I | re.M):
            raise FlowError(f"{name} is in the kit's netlist but has no cell description yet; described cells: "
                            f"{described}")
        raise FlowError(f"{name} is not a cell of the kit's netlist; described cells: {described}")
    return given


def run_step(args, config, corners, cells, ageing):
    """The step over every cell and corner; returns the lines of what failed."""
    failures = []
    if args.step == "pending":
        found = pending.check_file("signoff/pending")
        print(f"signoff/pending: {len(found)} rows of the project's own, each of a known kind", flush=True)
        return failures
    if args.step == "calibration":
        for path in ageing:
            found = configuration.load(path)
            print(f"{found.name}: mean shift after ten years of DC at 0.7 V and 125 C: pFET "
                  f"{mean.calibration(found, 'p'):.2f} mV, nFET {mean.calibration(found, 'n'):.2f} mV")
        return failures
    for cell in cells:
        if args.step == "netlist":
            benches.netlists(config, cell)
            continue
        if args.step == "check-tail":
            for corner in corners:
                lines, passed = quantilerank.check_tail(config, corner, cell)
                for line in lines:
                    print(line, flush=True)
                if not passed:
                    failures += lines
            continue
        if args.step == "check-histories":
            for corner in corners:
                library = Path("results/fresh") / corner / f"{cell}.lib"
                _, failed, path = histories.check_library(config, corner, cell, library, args.workers)
                for line in failed:
                    print(line, flush=True)
                print(f"check-histories {cell} {corner}: {len(failed)} failed ({path})", flush=True)
                failures += failed
            continue
        if args.step.startswith("check-"):
            for corner in corners:
                folder = f"{config['build']}/checks/{args.step[6:]}/{corner}/{cell}"
                figures = []
                if args.step == "check-wrapper":
                    comparisons, _ = checks.wrapper_checks(config, corner, cell, folder)
                else:
                    comparisons = []
                    for path in args.ageing or AGEING_CHECKS[args.step]:
                        if args.step == "check-charged":
                            comparisons += checks.all_charged_check(config, corner, cell, path, folder)
                        else:
                            found, _, lines = checks.duty_check(config, corner, cell, path, folder)
                            comparisons += found
                            figures += lines
                for comparison in comparisons:
                    print(comparison.line(), flush=True)
                    if not comparison.passed:
                        failures.append(comparison.line())
                for line in figures:
                    print(line, flush=True)
            continue
        if args.step in ("noise-floor", "montecarlo", "direct", "recheck", "quantile-rank"):
            for corner in corners:
                if args.step == "noise-floor":
                    settings = config["montecarlo"]
                    name = configuration.load(settings["configuration"]).name
                    floors, rows, seconds = noisefloor.study(config, corner, cell, name, "held 0")
                    path = f"results/noise-floor/{cell}-{corner}.txt"
                    noisefloor.write(path, floors, rows, seconds, f"python -m ilex noise-floor on {args.config}, "
                                     f"the mean shifts of {name}, held 0")
                    print(f"noise floor {cell} {corner}: delays and slews {floors['delay']:.4f} ps, setup and "
                          f"hold {floors['constraint']:.4f} ps ({path})", flush=True)
                elif args.step == "recheck":
                    for item in recheck.run(config, corner, cell):
                        print(item.line(), flush=True)
                        if not item.passed:
                            failures.append(item.line())
                else:
                    step = {"montecarlo": montecarlo, "direct": direct, "quantile-rank": quantilerank}[args.step]
                    path, missed = step.run(config, corner, cell)
                    print(step.summary(json.loads(path.read_text())), flush=True)
                    failures += [f"{cell} {corner} {item.run} {item.table} {item.entry}" for item in missed]
            continue
        steps = {"ageing": lambda corner: mean.characterise(config, ageing, corner, cell),
                 "training": lambda corner: training.train(config, corner, cell, ageing),
                 "fit": lambda corner: fitting.fit(config, corner, cell, ageing),
                 "propagate": lambda corner: propagate.run(config, corner, cell, ageing),
                 "views": lambda corner: views.run(config, corner, cell),
                 "playback": lambda corner: playback.run(config, corner, cell),
                 "report": lambda corner: report.run(config, corner, cell, ageing),
                 "step-study": lambda corner: stepstudy.study(config, corner, cell)[1],
                 "fresh": lambda corner: fresh.characterise(config, corner, cell)}
        written = {}
        for corner in corners:
            try:
                written[corner] = path = steps[args.step](corner)
                print(f"{args.step} {cell} {corner}: {path}", flush=True)
            except FlowError as error:
                failures.append(str(error))
                print(f"error: {error}", file=sys.stderr, flush=True)
        if args.step == "ageing" and len(corners) > 1 and len(written) == len(corners):
            records = {corner: json.loads(Path(path).read_text()) for corner, path in written.items()}
            path = Path(config["build"]) / "ageing" / f"{cell}-corners.md"
            outputs.publish({path: ageing_corners.compare(records, f"python -m ilex ageing on {args.config}")})
            print(f"ageing {cell} across {', '.join(corners)}: {path}", flush=True)
    return failures


def main(argv=None):
    args = parser().parse_args(argv)

    # One thread for numpy's and scipy's linear algebra, so that each step takes one core as an ngspice run does.
    # Propagation and the playback solve work on small matrices.
    with threadpool_limits(1):
        return run_main(args)


def run_main(args):
    try:
        config = flowconfig.load(args.config)
        if args.workers is not None:
            if args.workers < 1:
                raise FlowError("--workers takes a count of 1 or more")
            config["simulation"]["workers"] = args.workers
        corners = known_corners(config, args.corner or config["corners"])
        cells = known_cells(config, args.cell or config["cells"])
        ageing = args.ageing or config["ageing"]

        # every tool and kit file once, before any run
        if STEPS[args.step][1]:
            spice.preflight(flowconfig.kit_path(config, "osdi"),
                            [flowconfig.kit_path(config, "models", corner) for corner in corners])
        failures = run_step(args, config, corners, cells, ageing)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
