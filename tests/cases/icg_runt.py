"""Probe of the second review's ICGx2 case: ENA falls near the rising CLK edge, CLK low before it.

For each offset of ENA's falling edge from CLK's 50 % crossing this prints the GCLK peak over the clock-high
time and GCLK at a fixed time after the edge. Run from the project's root: python tests/cases/icg_runt.py [FIRST LAST STEP] (ps)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import config as flowconfig, kit, spice  # noqa: E402
from ilex.characterise.bench import Waveform, bench as make_bench, netlists  # noqa: E402
from ilex.cells import Cell, Pin  # noqa: E402

CELL = "ICGx2_ASAP7_75t_R"
EDGE = 300e-12
HIGH = 300e-12
FIXED = 100e-12


def probe(folder, offset, netlist_path, settings):
    cell, netlist, header, models, osdi = settings
    bench = make_bench(cell, netlist, netlist_path, header, models, osdi, max_step=0.4e-12)
    half = bench.edge("rise", 20e-12)[0][6]
    clock = Waveform(bench, 0).to(1, EDGE - half).to(0, EDGE + HIGH)
    enable = Waveform(bench, 1).to(0, EDGE - half + offset)
    deck = f"""* ICGx2 runt probe, ENA falling {offset * 1e12:+.1f} ps from CLK
.include "{models}"
.include "{netlist_path}"
.temp {bench.temperature:g}
.option reltol=1e-4
vvdd vdd 0 {bench.vdd:g}
vvss vss 0 0
{clock.source("clk")}
{enable.source("ena")}
vse se 0 0
xdut vss vdd ena se clk gclk {CELL}
cload gclk 0 2.88f
.tran 0.4p {EDGE + HIGH + 100e-12:.6g} 0 0.4p uic
.meas tran peak max v(gclk) from={EDGE:.6g} to={EDGE + HIGH:.6g}
.meas tran fixed find v(gclk) at={EDGE + FIXED:.6g}
.end
"""
    result = spice.run(deck, folder, osdi)
    return offset, result.get("peak"), result.get("fixed")


def main():
    config = flowconfig.load("configs/ci.toml")
    folder = Path("build/probes/icg_runt")
    netlist, paths = netlists(config, CELL, folder)
    path = paths["plain"].resolve()
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    description = Cell(CELL, (Pin("ENA", "input"), Pin("SE", "input"), Pin("CLK", "input", clock=True),
                              Pin("GCLK", "output")), {}, (), {})
    settings = (description, netlist, header, flowconfig.kit_path(config, "models", "tt"), flowconfig.kit_path(config, "osdi"))
    # offsets in ps: first, last and step, from the command line (default -40 to 20 by 2)
    first, last, step = (float(word) for word in sys.argv[1:4]) if len(sys.argv) > 3 else (-40, 20, 2)
    count = int(round((last - first) / step)) + 1
    offsets = [(first + n * step) * 1e-12 for n in range(count)]
    results = spice.run_all([(probe, (offset, path, settings)) for offset in offsets], folder / "runs", 0)
    print("offset_ps  gclk_peak_V  gclk_at_fixed_V")
    for value, error, _ in results:
        if error:
            print("error:", error)
            continue
        offset, peak, fixed = value
        print(f"{offset * 1e12:+9.3f}  {peak:10.4f}  {fixed:10.4f}")


if __name__ == "__main__":
    main()
