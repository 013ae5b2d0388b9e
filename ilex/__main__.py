"""python -m ilex STEP --config configs/NAME.toml"""

import argparse
import sys

from . import FlowError, config as flowconfig
from . import checks
from .characterise import fresh, stepstudy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex")
    parser.add_argument("step", choices=["netlist", "fresh", "check-wrapper", "step-study"])
    parser.add_argument("--config", default="configs/ci.toml")
    parser.add_argument("--corner", action="append", help="default: the configuration's corners")
    parser.add_argument("--cell", action="append", help="default: the configuration's cells")
    parser.add_argument("--workers", type=int, help="ngspice runs at once; default: the configuration's")
    args = parser.parse_args(argv)

    failures = []
    try:
        config = flowconfig.load(args.config)
        if args.workers is not None:
            if args.workers < 1:
                raise FlowError("--workers takes a count of 1 or more")
            config["simulation"]["workers"] = args.workers
        for cell in args.cell or config["cells"]:
            if args.step == "netlist":
                fresh.netlists(config, cell)
                continue
            if args.step == "check-wrapper":
                for corner in args.corner or config["corners"]:
                    folder = f"{config['build']}/checks/wrapper/{corner}/{cell}"
                    comparisons, _ = checks.wrapper_checks(config, corner, cell, folder)
                    for comparison in comparisons:
                        print(comparison.line(), flush=True)
                        if not comparison.passed:
                            failures.append(comparison.line())
                continue
            if args.step == "step-study":
                for corner in args.corner or config["corners"]:
                    try:
                        stepstudy.study(config, corner, cell)
                    except FlowError as error:
                        failures.append(str(error))
                        print(f"error: {error}", file=sys.stderr, flush=True)
                continue
            for corner in args.corner or config["corners"]:
                try:
                    print(f"fresh {cell} {corner}: {fresh.characterise(config, corner, cell)}", flush=True)
                except FlowError as error:
                    failures.append(str(error))
                    print(f"error: {error}", file=sys.stderr, flush=True)
    except FlowError as error:
        failures.append(str(error))
        print(f"error: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
