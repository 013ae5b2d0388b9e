"""Input pin capacitance as the charge the driver delivers over one edge divided by the swing."""

from .. import FlowError, spice
from .bench import Waveform

START = 50e-12
GAP = 150e-12
# integration starts this long before the edge and runs for the window after it
LEAD = 5e-12
WINDOW = 300e-12


def greatest(values):
    """The largest of the side states' capacitances."""
    values = list(values)
    if not values:
        raise FlowError("no capacitance to choose from")
    return max(values)


def deck(bench, pin, state, slew, title="capacitance"):
    """A run that sets the stored value and the other inputs, then takes pin up and down again."""
    cell = bench.cell
    arc = cell.store
    active = 1 if arc.active_edge == "rise" else 0
    side = dict(arc.side)
    stored = state["stored"]
    waves = {p.name: Waveform(bench, side.get(p.name, 0)) for p in cell.inputs}
    waves[arc.related] = Waveform(bench, 1 - active)

    # store a value through the storing arc's data pin with one clock pulse, move the other inputs to
    # their state, and only then the pin low
    waves[arc.data].to(stored, START)
    waves[arc.related].to(active, START + GAP).to(1 - active, START + 2 * GAP)
    settle = START + 3 * GAP
    for name, wave in waves.items():
        if name != pin:
            wave.to(state[name], settle)
    waves[pin].to(0, settle + GAP / 2)
    rise = settle + 3 * GAP / 2
    waves[pin].to(1, rise, slew)
    fall = rise + WINDOW + GAP
    waves[pin].to(0, fall, slew)
    stop = fall + WINDOW + 5e-12

    node = pin.lower()
    sources = [wave.source(name.lower()) for name, wave in waves.items()]
    measures = [
        f".meas tran charge_fall integ i(v{node}) from={fall - LEAD:.6g} to={fall + WINDOW:.6g}",
        f".meas tran v_fall_from find v({node}) at={fall - LEAD:.6g}",
        f".meas tran v_fall_to find v({node}) at={fall + WINDOW:.6g}",
    ]
    values = bench.values(f"{title} {cell.name} {pin} {state}", sources, measures, stop, {
        "loads": "* outputs open",
        "driver": f"v{node}", "pin": node, "from": f"{rise - LEAD:.6g}", "to": f"{rise + WINDOW:.6g}"})
    return spice.render("capacitance.sp", values)


def capacitance(charge, v_from, v_to, what):
    """C = Q / swing. The source current is negative while it charges the pin, so a rise gives -Q / (V1 - V0)."""
    swing = v_to - v_from
    if abs(swing) < 1e-3:
        raise FlowError(f"{what}: the pin did not swing ({v_from:.3g} V to {v_to:.3g} V)")
    value = -charge / swing
    if value <= 0:
        raise FlowError(f"{what}: capacitance {value:.3g} F is not positive")
    return value


def measure(folder, bench, pin, state, slew):
    """(rise, fall) capacitance of pin in one side state."""
    result = spice.run(deck(bench, pin, state, slew), folder, bench.osdi)
    what = f"{bench.cell.name} pin {pin} in {state}"
    rise = capacitance(result.get("charge"), result.get("v_from"), result.get("v_to"), what + " rising")
    fall = capacitance(result.get("charge_fall"), result.get("v_fall_from"), result.get("v_fall_to"), what + " falling")
    return rise, fall
