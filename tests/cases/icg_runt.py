"""The ICGx2 runt case: ENA falls so close before CLK rises that GCLK starts a pulse and drops it.

Run from the project's root, python tests/cases/icg_runt.py, to find the offset again. It bisects the offset of
ENA's falling edge in the fresh step's own setup capture, at the entry and step below, until GCLK's peak over the
clock-high time lies within a fifth of VDD of half VDD, well between the slew thresholds, and prints each step. tests/test_gate.py runs the capture at
OFFSET and requires the setup step to fail it.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ilex import config as flowconfig, kit, spice  # noqa: E402
from ilex.cells import ICGx2  # noqa: E402
from ilex.characterise import bench as benches, capture  # noqa: E402

SLEW = 20e-12
LOAD = 1.44e-15
ARC = ICGx2.constraints[0]
# found by main() below with the decks of commit 45f290a and ICGx2's steps in configs/ci.toml (GCLK peak 0.2250 V;
# 34.25 ps gave a peak of 0.6137 V and 34.3125 ps a blocked 0.0020 V); ENA falls this long before CLK's 50 %
# crossing
OFFSET = 34.28125e-12
# the bisection's bracket (a full pulse at its lower end, a blocked cycle at its upper end) and its step count
BRACKET = (33.0e-12, 35.0e-12)
STEPS = 60


def make_bench(config, folder):
    """The ICGx2 bench at tt with the configuration's steps for this entry's captures."""
    netlist, paths = benches.netlists(config, ICGx2.name, folder)
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    bench = benches.make_bench(config, "tt", ICGx2, netlist, paths["wrapped"], header)
    return bench.at_constraint(SLEW, SLEW)


def peak(bench, folder, offset):
    """GCLK's peak over the clock-high time of the setup capture of ENA falling at offset."""
    transient = capture.Transient(bench, ARC, SLEW, SLEW, LOAD)
    transient.add(capture.Capture("setup", "fall", offset))
    result = spice.run(transient.deck("runt"), folder, bench.osdi)
    return capture.read(transient, result, f"runt {offset * 1e12:.9f} ps")[0][2]


def main():
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    folder = ROOT / "build" / "probes" / "icg_runt"
    bench = make_bench(config, folder / "netlist")
    low_limit, high_limit = bench.level("slew_lower", "rise"), bench.level("slew_upper", "rise")
    half, band = 0.5 * bench.vdd, 0.2 * bench.vdd
    full, blocked = BRACKET
    for end, must in ((full, "full"), (blocked, "blocked")):
        found = peak(bench, folder, end)
        if (found >= high_limit) != (must == "full") or (must == "blocked" and found >= low_limit):
            sys.exit(f"the bracket end {end * 1e12:g} ps gives a peak of {found:.4f} V, not a {must} cycle")
    for _ in range(STEPS):
        middle = 0.5 * (full + blocked)
        found = peak(bench, folder, middle)
        print(f"{middle * 1e12:.12f} ps  peak {found:.4f} V", flush=True)
        if abs(found - half) <= band:
            print(f"runt at {middle!r} s")
            return
        if found >= half:
            full = middle
        else:
            blocked = middle
    sys.exit(f"no runt within {STEPS} steps; the bracket closed at {full!r} to {blocked!r} s")


if __name__ == "__main__":
    main()
