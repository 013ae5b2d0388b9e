"""python -m ilex STEP --config configs/NAME.toml"""

import argparse
import sys

from . import FlowError, config as flowconfig
from . import checks
from . import montecarlo
from .ageing import configuration, mean, noisefloor, training
from .characterise import fresh, stepstudy


# the DC test phase of the all-charged check and the asymmetric test workload of the duty check
AGEING_CHECKS = {"check-charged": "tests/cases/all-charged.toml", "check-duty": "tests/cases/asymmetric.toml"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex")
    parser.add_argument("step", choices=["netlist", "fresh", "check-wrapper", "check-charged", "check-duty", "step-study", "ageing", "calibration", "screening", "training", "surrogate",
                                           "noise-floor", "montecarlo"])
    parser.add_argument("--config", default="configs/ci.toml")
    parser.add_argument("--corner", action="append", help="default: the configuration's corners")
    parser.add_argument("--cell", action="append", help="default: the configuration's cells")
    parser.add_argument("--workers", type=int, help="ngspice runs at once; default: the configuration's")
    parser.add_argument("--ageing", action="append", help="ageing configuration; default: the configuration's")
    args = parser.parse_args(argv)

    failures = []
    try:
        config = flowconfig.load(args.config)
        if args.workers is not None:
            if args.workers < 1:
                raise FlowError("--workers takes a count of 1 or more")
            config["simulation"]["workers"] = args.workers
        ageing = args.ageing or config["ageing"]
        if args.step == "calibration":
            for path in ageing:
                found = configuration.load(path)
                print(f"{found.name}: mean shift after ten years of DC at 0.7 V and 125 C: pFET "
                      f"{mean.calibration(found, 'p'):.2f} mV, nFET {mean.calibration(found, 'n'):.2f} mV")
            return 0
        for cell in args.cell or config["cells"]:
            if args.step == "netlist":
                fresh.netlists(config, cell)
                continue
            if args.step in ("check-charged", "check-duty"):
                for corner in args.corner or config["corners"]:
                    folder = f"{config['build']}/checks/{args.step[6:]}/{corner}/{cell}"
                    for path in args.ageing or [AGEING_CHECKS[args.step]]:
                        if args.step == "check-charged":
                            comparisons = checks.all_charged_check(config, corner, cell, path, folder)
                        else:
                            comparisons, _ = checks.duty_check(config, corner, cell, path, folder)
                        for comparison in comparisons:
                            print(comparison.line(), flush=True)
                            if not comparison.passed:
                                failures.append(comparison.line())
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
            if args.step in ("noise-floor", "montecarlo"):
                for corner in args.corner or config["corners"]:
                    if args.step == "noise-floor":
                        settings = config["montecarlo"]
                        name = configuration.load(settings["configuration"]).name
                        floors, rows, seconds = noisefloor.study(config, corner, cell, name, "held 0")
                        path = f"results/noise-floor/{cell}-{corner}.txt"
                        noisefloor.write(path, floors, rows, seconds, f"python -m ilex noise-floor on {args.config}, "
                                         f"the mean shifts of {name}, held 0")
                        print(f"noise floor {cell} {corner}: delays and slews {floors['delay']:.4f} ps, setup and "
                              f"hold {floors['constraint']:.4f} ps ({path})", flush=True)
                        continue
                    path, missed = montecarlo.confirm(config, corner, cell)
                    print(montecarlo.summary(path), flush=True)
                    failures += [f"{cell} {corner} {item.run} {item.table} {item.entry}" for item in missed]
                continue
            steps = {"ageing": lambda corner: mean.characterise(config, ageing, corner, cell),
                     "surrogate": lambda corner: training.characterise(config, corner, cell),
                     "screening": lambda corner: training.screen(config, corner, cell),
                     "training": lambda corner: training.train(config, corner, cell),
                     "step-study": lambda corner: stepstudy.study(config, corner, cell)[1],
                     "fresh": lambda corner: fresh.characterise(config, corner, cell)}
            for corner in args.corner or config["corners"]:
                try:
                    print(f"{args.step} {cell} {corner}: {steps[args.step](corner)}", flush=True)
                except FlowError as error:
                    failures.append(str(error))
                    print(f"error: {error}", file=sys.stderr, flush=True)
    except FlowError as error:
        failures.append(str(error))
        print(f"error: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
