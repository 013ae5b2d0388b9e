"""Probe of the second review's gated-register case: DFFHQNx1 with its clock held low, holding QN high or low.

Prints each device's gate-source bias in both held states and whether it is under BTI stress (nFET above VDD/2,
pFET below -VDD/2). Run from the project's root: python tests/cases/held_state_stress.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ilex import cells, config as flowconfig, kit, spice  # noqa: E402
from ilex.characterise.bench import Waveform, make_bench, netlists  # noqa: E402

CELL = "DFFHQNx1_ASAP7_75t_R"


def node(name):
    return name.lower() if name.upper() in ("VDD", "VSS") else f"xdut.{name.lower()}"


def held(folder, stored, bench, devices):
    data = Waveform(bench, stored)
    clock = Waveform(bench, 0).to(1, 100e-12).to(0, 300e-12)
    measures = [f".meas tran g_{d.name.lower()} find v({node(d.gate)}) at=900p" for d in devices]
    measures += [f".meas tran s_{d.name.lower()} find v({node(d.source)}) at=900p" for d in devices]
    measures += [f".meas tran d_{d.name.lower()} find v({node(d.drain)}) at=900p" for d in devices]
    measures.append(".meas tran qn find v(qn) at=900p")
    deck = f"""* DFFHQNx1 holding {stored} with CLK low
.include "{bench.models}"
.include "{bench.netlist}"
.temp {bench.temperature:g}
vvdd vdd 0 {bench.vdd:g}
vvss vss 0 0
{clock.source("clk")}
{data.source("d")}
xdut {" ".join(bench.ports)} {CELL}
.tran 1p 1n uic
{chr(10).join(measures)}
.end
"""
    result = spice.run(deck, folder, bench.osdi)
    bias = {}
    for d in devices:
        gate, source, drain = (result.get(f"{k}_{d.name.lower()}") for k in "gsd")
        # the end at the lower (nFET) or higher (pFET) voltage acts as source
        source = min(source, drain) if d.polarity == "n" else max(source, drain)
        bias[d.name] = gate - source
    return stored, result.get("qn"), bias


def main():
    config = flowconfig.load("configs/ci.toml")
    folder = Path("build/probes/held_state")
    netlist, paths = netlists(config, CELL, folder)
    path = paths["plain"].resolve()
    header = kit.read_header(flowconfig.kit_path(config, "liberty", "tt"))
    bench = make_bench(config, "tt", cells.find(CELL), netlist, path, header)
    results = spice.run_all([(held, (stored, bench, netlist.devices)) for stored in (0, 1)], folder / "runs", 2)
    for _, error, _ in results:
        if error:
            raise SystemExit(error)
    (_, qn0, bias0), (_, qn1, bias1) = [value for value, _, _ in results]
    half = bench.vdd / 2
    print(f"QN held at {qn0:.3f} V (D=0 stored) and {qn1:.3f} V (D=1 stored)")
    print("device  pol  Vgs_stored0  Vgs_stored1  stressed0  stressed1")
    for d in netlist.devices:
        marks = []
        for bias in (bias0, bias1):
            marks.append(bias[d.name] > half if d.polarity == "n" else bias[d.name] < -half)
        flag = "  differs" if marks[0] != marks[1] else ""
        print(f"{d.name:6s}  {d.polarity}    {bias0[d.name]:+.3f}       {bias1[d.name]:+.3f}       "
              f"{str(marks[0]):9s}  {str(marks[1]):9s}{flag}")


if __name__ == "__main__":
    main()
