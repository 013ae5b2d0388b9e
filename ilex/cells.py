"""Our own description of each cell: pins, logic, state and the arcs we characterise."""

import dataclasses

from . import FlowError


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool = False
    function: str = ""
    # the pin's part in a clock gate: clock, enable, test or out (Liberty's clock_gate_ROLE_pin)
    gate_role: str = ""


@dataclasses.dataclass(frozen=True)
class ClockedArc:
    """An edge arc from a clock pin to an output.

    An initialising edge captures the data level that makes the output fall, then two measured edges capture
    rise_data and its opposite, so the output rises and then falls."""

    related: str
    pin: str
    timing_type: str
    timing_sense: str
    data: str
    # data level that makes the output rise on a capture
    rise_data: int
    side: tuple = ()

    @property
    def active_edge(self):
        return "rise" if self.timing_type == "rising_edge" else "fall"


@dataclasses.dataclass(frozen=True)
class CombinationalArc:
    """An arc through logic, or through an open latch: the related pin rises and then falls while the side pins
    hold their levels, so the output switches both ways."""

    related: str
    pin: str
    timing_sense: str
    side: tuple = ()
    timing_type: str = "combinational"

    @property
    def rise_first(self):
        """Whether the output rises on the related pin's rising edge."""
        if self.timing_sense not in ("positive_unate", "negative_unate"):
            raise FlowError(f"arc {self.related} to {self.pin}: timing_sense {self.timing_sense} has no edge order")
        return self.timing_sense == "positive_unate"


@dataclasses.dataclass(frozen=True)
class ConstraintArc:
    """Setup and hold of a data pin against the clock edge that captures (flip-flop) or closes (latch, and the
    latch of a clock gate). storage is flip-flop, latch or clock-gate, which sets how a capture is judged."""

    related: str
    pin: str
    output: str
    closing: str
    inverting: bool
    storage: str
    side: tuple = ()

    @property
    def suffix(self):
        return "rising" if self.closing == "rise" else "falling"

    @property
    def when(self):
        """Liberty's condition of the side levels, empty for an arc without side pins."""
        return when(self.side)


def when(side):
    return " * ".join(pin if level else f"!{pin}" for pin, level in side)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    state: dict
    arcs: tuple
    capacitance_states: dict
    constraints: tuple = ()
    # the initialising clock pulses of a setup and hold capture, when the slot's own is shorter than the
    # cell's minimum pulse width
    capture_pulse: float = None
    # Liberty's clock_gating_integrated_cell, for a clock gate
    clock_gating: str = ""
    # how the capacitance runs store a value, for a cell whose first arc stores none
    storage: ClockedArc = None

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise FlowError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def store(self):
        """The clocked arc through whose data pin and clock a value is stored."""
        if self.storage is not None:
            return self.storage
        for arc in self.arcs:
            if isinstance(arc, ClockedArc):
                return arc
        raise FlowError(f"{self.name}: no clocked arc to store a value through")

    def timing_groups(self):
        """(pin, related pin, timing_type, when) of every timing group our library writes for the cell.

        Clocked arcs that differ only in their side levels make one group, the slowest of them. A data pin
        whose constraints carry side levels gets a group for each, and one without a condition that takes the
        larger value of them all."""
        found = {(arc.pin, arc.related, arc.timing_type, "") for arc in self.arcs}
        for arc in self.constraints:
            for kind in ("setup", "hold"):
                found.add((arc.pin, arc.related, f"{kind}_{arc.suffix}", arc.when))
                if arc.side:
                    found.add((arc.pin, arc.related, f"{kind}_{arc.suffix}", ""))
        return found


DFFHQNx1 = Cell(
    name="DFFHQNx1_ASAP7_75t_R",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("QN", "output", function="IQN"),
    ),
    state={"group": "ff", "variables": ("IQN", "IQNN"), "clocked_on": "CLK", "next_state": "!D"},
    arcs=(ClockedArc("CLK", "QN", "rising_edge", "non_unate", data="D", rise_data=0),),
    constraints=(ConstraintArc("CLK", "D", "QN", closing="rise", inverting=True, storage="flip-flop"),),
    # Other inputs' levels, and the stored value, during a pin's capacitance run. The output holds still in each.
    capacitance_states={
        "CLK": ({"D": 0, "stored": 0}, {"D": 1, "stored": 1}),
        "D": ({"CLK": 0, "stored": 0}, {"CLK": 0, "stored": 1}, {"CLK": 1, "stored": 0}, {"CLK": 1, "stored": 1}),
    },
)

# A 60 ps initialising pulse stored nothing in DFFHQNx3, whose kit Liberty gives a minimum high pulse of
# 63 ps, so its captures take 120 ps.
DFFHQNx3 = dataclasses.replace(DFFHQNx1, name="DFFHQNx3_ASAP7_75t_R", capture_pulse=120e-12)


def every_state(pins, clock, selected):
    """Capacitance side states of a flip-flop: every level of the other inputs with both stored values. A
    clock pin's states store the value its captures take (selected gives it from the input levels), so that
    the output holds still while the clock toggles. A data pin's state with the clock at its capturing level
    captures the selected input when the clock moves there, ahead of the pin's edges, so its two stored values
    differ only in the history before that."""
    states = {}
    for pin in pins:
        others = [other for other in pins if other != pin]
        found = []
        for number in range(2 ** len(others)):
            levels = {other: (number >> place) & 1 for place, other in enumerate(reversed(others))}
            stored = (selected(levels),) if pin == clock else (0, 1)
            found += [dict(levels, stored=value) for value in stored]
        states[pin] = tuple(found)
    return states


# Negative-edge scan flip-flop: SE high captures SI, low captures D. CLK to QN is the slowest over the data
# path through D and through SI with the unselected input at either level. Each data pin's setup and hold is
# taken in the side states of the kit's conditions, with the other two inputs choosing which value is captured.
SDFLx1 = Cell(
    name="SDFLx1_ASAP7_75t_R",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("SE", "input"),
        Pin("SI", "input"),
        Pin("QN", "output", function="IQN"),
    ),
    state={"group": "ff", "variables": ("IQN", "IQNN"), "clocked_on": "!CLK",
           "next_state": "!((D * !SE) + (SI * SE))"},
    arcs=(
        ClockedArc("CLK", "QN", "falling_edge", "non_unate", data="D", rise_data=0, side=(("SE", 0), ("SI", 0))),
        ClockedArc("CLK", "QN", "falling_edge", "non_unate", data="D", rise_data=0, side=(("SE", 0), ("SI", 1))),
        ClockedArc("CLK", "QN", "falling_edge", "non_unate", data="SI", rise_data=0, side=(("D", 0), ("SE", 1))),
        ClockedArc("CLK", "QN", "falling_edge", "non_unate", data="SI", rise_data=0, side=(("D", 1), ("SE", 1))),
    ),
    constraints=(
        ConstraintArc("CLK", "D", "QN", closing="fall", inverting=True, storage="flip-flop",
                      side=(("SE", 0), ("SI", 1))),
        ConstraintArc("CLK", "D", "QN", closing="fall", inverting=True, storage="flip-flop",
                      side=(("SE", 0), ("SI", 0))),
        # SE rising selects SI: with D high and SI low the captured value falls, so QN follows SE
        ConstraintArc("CLK", "SE", "QN", closing="fall", inverting=False, storage="flip-flop",
                      side=(("D", 1), ("SI", 0))),
        ConstraintArc("CLK", "SE", "QN", closing="fall", inverting=True, storage="flip-flop",
                      side=(("D", 0), ("SI", 1))),
        ConstraintArc("CLK", "SI", "QN", closing="fall", inverting=True, storage="flip-flop",
                      side=(("D", 1), ("SE", 1))),
        ConstraintArc("CLK", "SI", "QN", closing="fall", inverting=True, storage="flip-flop",
                      side=(("D", 0), ("SE", 1))),
    ),
    capacitance_states=every_state(("CLK", "D", "SE", "SI"), "CLK",
                                   lambda levels: levels["SI"] if levels["SE"] else levels["D"]),
)

# Latch open while CLK is low. CLK to Q is timed from the opening edge, D to Q through the open latch, and
# D's setup and hold against the closing edge by the latch rule.
DLLx1 = Cell(
    name="DLLx1_ASAP7_75t_R",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("Q", "output", function="IQ"),
    ),
    state={"group": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK", "data_in": "D"},
    arcs=(
        ClockedArc("CLK", "Q", "falling_edge", "non_unate", data="D", rise_data=1),
        CombinationalArc("D", "Q", "positive_unate", side=(("CLK", 0),)),
    ),
    constraints=(ConstraintArc("CLK", "D", "Q", closing="rise", inverting=False, storage="latch"),),
    capacitance_states=every_state(("CLK", "D"), "CLK", lambda levels: levels["D"]),
)

# the same latch open while CLK is high
DHLx2 = Cell(
    name="DHLx2_ASAP7_75t_R",
    pins=DLLx1.pins,
    state={"group": "latch", "variables": ("IQ", "IQN"), "enable": "CLK", "data_in": "D"},
    arcs=(
        ClockedArc("CLK", "Q", "rising_edge", "non_unate", data="D", rise_data=1),
        CombinationalArc("D", "Q", "positive_unate", side=(("CLK", 1),)),
    ),
    constraints=(ConstraintArc("CLK", "D", "Q", closing="fall", inverting=False, storage="latch"),),
    capacitance_states=DLLx1.capacitance_states,
)

# Clock gate: a latch open while CLK is low holds ENA + SE, and GCLK is CLK gated by it. CLK to GCLK is the
# slowest of the three enabled side states. ENA matters only while SE is low and SE only while ENA is low, so
# each has its setup and hold in that one state, judged on GCLK over the whole clock-high time.
ICGx2 = Cell(
    name="ICGx2_ASAP7_75t_R",
    pins=(
        Pin("CLK", "input", clock=True, gate_role="clock"),
        Pin("ENA", "input", gate_role="enable"),
        Pin("SE", "input", gate_role="test"),
        Pin("GCLK", "output", function="(CLK * IQ)", gate_role="out"),
    ),
    state={"group": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK", "data_in": "(ENA + SE)"},
    arcs=(
        CombinationalArc("CLK", "GCLK", "positive_unate", side=(("ENA", 1), ("SE", 0))),
        CombinationalArc("CLK", "GCLK", "positive_unate", side=(("ENA", 0), ("SE", 1))),
        CombinationalArc("CLK", "GCLK", "positive_unate", side=(("ENA", 1), ("SE", 1))),
    ),
    constraints=(
        ConstraintArc("CLK", "ENA", "GCLK", closing="rise", inverting=False, storage="clock-gate",
                      side=(("SE", 0),)),
        ConstraintArc("CLK", "SE", "GCLK", closing="rise", inverting=False, storage="clock-gate",
                      side=(("ENA", 0),)),
    ),
    clock_gating="latch_posedge_precontrol",
    # the latch closes on CLK rising, so a value is stored through ENA with a clock pulse
    storage=ClockedArc("CLK", "GCLK", "rising_edge", "positive_unate", data="ENA", rise_data=1, side=(("SE", 0),)),
    capacitance_states=every_state(("CLK", "ENA", "SE"), "CLK", lambda levels: levels["ENA"] | levels["SE"]),
)

CELLS = {cell.name: cell for cell in (DFFHQNx1, DFFHQNx3, SDFLx1, DLLx1, DHLx2, ICGx2)}


def find(name):
    if name not in CELLS:
        raise FlowError(f"no cell description for {name}")
    return CELLS[name]
