"""Delay and output slew of a clocked arc at one table entry, both output edges in one transient."""

import dataclasses

from .. import FlowError, spice
from ..cells import CombinationalArc
from .bench import Waveform

# time after power-up before the initialising edge, and between side events
START = 50e-12
GAP = 150e-12
# settling allowance after a measured edge, per F of load
SETTLE = 150e-12
SETTLE_PER_LOAD = 12e-12 / 1e-15
# an output counts as settled within this share of the supply from its rail
SETTLED = 0.1


class NotSettled(FlowError):
    """The output did not reach its rail within the entry's window."""


@dataclasses.dataclass
class Edge:
    delay: float
    slew: float


def window(bench, slew, load, stretch=1):
    return bench.duration(slew) + stretch * bench.settle * (SETTLE + SETTLE_PER_LOAD * load)


def clocked_deck(bench, arc, slew, load, title="delay", stretch=1):
    """The deck for one entry: a capture of rise_data (the output rises), then of the other level (it falls)."""
    cell = bench.cell
    active = 1 if arc.active_edge == "rise" else 0
    rise_data, fall_data = arc.rise_data, 1 - arc.rise_data
    clock = Waveform(bench, 1 - active)
    data = Waveform(bench, fall_data)
    span = window(bench, slew, load, stretch)

    # initialising capture: the output ends low
    clock.to(active, START).to(1 - active, START + GAP)
    data.to(rise_data, START + 2 * GAP)
    first = START + 3 * GAP
    clock.to(active, first, slew)
    clock.to(1 - active, first + span)
    data.to(fall_data, first + span + GAP)
    second = first + span + 2 * GAP
    clock.to(active, second, slew)
    stop = second + span + 5e-12

    sources = [clock.source(arc.related.lower()), data.source(arc.data.lower())]
    for pin, level in arc.side:
        sources.append(Waveform(bench, level).source(pin.lower()))
    driven = {arc.related, arc.data} | {pin for pin, _ in arc.side}
    for pin in cell.inputs:
        if pin.name not in driven:
            raise FlowError(f"{cell.name}: input {pin.name} has no level in arc {arc.related} to {arc.pin}")

    trigger = "rise" if active else "fall"
    measures = edge_measures(bench, arc, [("rise", first, trigger), ("fall", second, trigger)], span)
    values = bench.values(f"{title} {cell.name} {arc.related} to {arc.pin} slew {slew:.4g} load {load:.4g}",
                          sources, measures, stop, {"output": arc.pin.lower(), "load": f"{load:.6g}"})
    return spice.render("delay.sp", values)


def combinational_deck(bench, arc, slew, load, title="delay", stretch=1):
    """The deck for one entry of an arc through logic or an open latch: the related pin rises, then falls."""
    cell = bench.cell
    related = Waveform(bench, 0)
    span = window(bench, slew, load, stretch)
    first = START + 3 * GAP
    second = first + span + GAP
    related.to(1, first, slew).to(0, second, slew)
    stop = second + span + 5e-12

    sources = [related.source(arc.related.lower())]
    for pin, level in arc.side:
        sources.append(Waveform(bench, level).source(pin.lower()))
    driven = {arc.related} | {pin for pin, _ in arc.side}
    for pin in cell.inputs:
        if pin.name not in driven:
            raise FlowError(f"{cell.name}: input {pin.name} has no level in arc {arc.related} to {arc.pin}")

    edges = [("rise", first, "rise"), ("fall", second, "fall")]
    if not arc.rise_first:
        edges = [("rise", second, "fall"), ("fall", first, "rise")]
    measures = edge_measures(bench, arc, edges, span)
    values = bench.values(f"{title} {cell.name} {arc.related} to {arc.pin} slew {slew:.4g} load {load:.4g}",
                          sources, measures, stop, {"output": arc.pin.lower(), "load": f"{load:.6g}"})
    return spice.render("delay.sp", values)


def edge_measures(bench, arc, edges, span):
    """Delay, slew and the levels either side of each measured output edge, from (output edge, start of the
    related pin's edge, that edge) triples."""
    out, related = arc.pin.lower(), arc.related.lower()
    measures = []
    for edge, start, trigger in edges:
        lower, upper = bench.level("slew_lower", edge), bench.level("slew_upper", edge)
        measures += [
            f".meas tran delay_{edge} trig v({related}) val={bench.level('input', trigger):.6g} {trigger}=1 td={start:.6g}"
            f" targ v({out}) val={bench.level('output', edge):.6g} {edge}=1 td={start:.6g}",
            f".meas tran slew_{edge} trig v({out}) val={lower if edge == 'rise' else upper:.6g} {edge}=1 td={start:.6g}"
            f" targ v({out}) val={upper if edge == 'rise' else lower:.6g} {edge}=1 td={start:.6g}",
            f".meas tran before_{edge} find v({out}) at={start:.6g}",
            f".meas tran after_{edge} find v({out}) at={start + span:.6g}",
        ]
    return measures


def settled(bench, before, after, edge):
    """Output at the rail it left before the edge and at the one it reached after."""
    low, high = SETTLED * bench.vdd, (1 - SETTLED) * bench.vdd
    if edge == "rise":
        return before <= low and after >= high
    return before >= high and after <= low


def measure(folder, bench, arc, slew, load, stretch=1):
    """{edge: Edge} for one entry. An output that never switches or never settles is an error for the entry.

    stretch multiplies the settling allowance of each measured edge."""
    make = combinational_deck if isinstance(arc, CombinationalArc) else clocked_deck
    result = spice.run(make(bench, arc, slew, load, stretch=stretch), folder, bench.osdi)
    edges = {}
    entry = f"{bench.cell.name} {arc.related}->{arc.pin} slew {slew * 1e12:g} ps load {load * 1e15:g} fF"
    for edge in ("rise", "fall"):
        before, after = result.get(f"before_{edge}"), result.get(f"after_{edge}")
        if not settled(bench, before, after, edge):
            raise NotSettled(f"{entry}: {arc.pin} did not {edge} and settle ({before:.3g} V to {after:.3g} V)"
                             f" in {result.deck}")
        delay, transition = result.get(f"delay_{edge}"), result.get(f"slew_{edge}")
        if delay <= 0 or transition <= 0:
            raise FlowError(f"{entry}: {edge} delay {delay:.3g} s, slew {transition:.3g} s in {result.deck}")
        edges[edge] = Edge(delay, transition / bench.slew_derate)
    return edges
