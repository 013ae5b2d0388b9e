"""Probe of a capture's dependence on the captures before it in one transient (design review, capture-history).

Six setup-fall captures of DFFHQNx1 at tt near the boundary (0.46 ps, slews 20 ps, 0.72 fF) run once behind
captures of their own kind and once each behind a setup-rise and a hold-fall capture, and the clock-to-QN of
each is printed with that of a relaxed capture, and the CPU seconds of each run. Run from the project's root:
python tests/cases/capture_history.py [MAX_STEP_PS [ABSTOL]]
"""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import cells, config as flowconfig, kit, spice  # noqa: E402
from ilex.characterise import capture  # noqa: E402
from ilex.characterise.bench import make_bench, netlists  # noqa: E402

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEW = 20e-12
LOAD = 0.72e-15


def run(folder, bench, mixed):
    arc = bench.cell.constraints[0]
    transient = capture.Transient(bench, arc, SLEW, SLEW, LOAD)
    for _ in range(6):
        if mixed:
            transient.add(capture.Capture("setup", "rise", 9.2e-12))
            transient.add(capture.Capture("hold", "fall", 13.3e-12))
        transient.add(capture.Capture("setup", "fall", 0.46e-12))
    transient.add(capture.Capture("setup", "fall", transient.relaxed_offset()))
    result = spice.run(transient.deck("capture history"), folder, bench.osdi)
    measured = capture.read(transient, result, "capture history")
    return [measured[number][1] for number, slot in enumerate(transient.slots)
            if slot.capture.kind == "setup" and slot.capture.edge == "fall"], result.cpu


def main():
    config = flowconfig.load("configs/ci.toml")
    folder = Path("build/probes/capture_history")
    netlist, paths = netlists(config, CELL, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    bench = make_bench(config, "tt", cells.find(CELL), netlist, paths["wrapped"], header).at_constraint(SLEW, SLEW)
    if len(sys.argv) > 1:
        bench = dataclasses.replace(bench, max_step=float(sys.argv[1]) * 1e-12)
    if len(sys.argv) > 2:
        bench = dataclasses.replace(bench, options=f"reltol={config['simulation']['reltol']:g} abstol={sys.argv[2]}")
    results = spice.run_all([(run, (bench, mixed)) for mixed in (False, True)], folder / "runs", 2)
    print(f"max step {bench.max_step * 1e12:g} ps, {bench.options}; clock to QN in ps, the relaxed capture last")
    for name, (value, error, _) in zip(("own kind before", "mixed before"), results):
        if error:
            print(f"{name}: error: {error}")
            continue
        delays, seconds = value
        print(f"{name:16}", " ".join(f"{delay * 1e12:.3f}" for delay in delays), f"({seconds:.1f} CPU-s)")


if __name__ == "__main__":
    main()
