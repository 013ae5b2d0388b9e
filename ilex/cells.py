"""Our own description of each cell: pins, logic, state and the arcs we characterise."""

import dataclasses

from . import FlowError


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool = False
    function: str = ""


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
class ConstraintArc:
    """Setup and hold of a data pin against the clock edge that captures (flip-flop) or closes (latch)."""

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


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    state: dict
    arcs: tuple
    capacitance_states: dict
    constraints: tuple = ()

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise FlowError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]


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

# The clock gate is described only as far as its stress run needs: its pins. It has no arcs yet, so the
# fresh step refuses it.
ICGx2 = Cell(
    name="ICGx2_ASAP7_75t_R",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("ENA", "input"),
        Pin("SE", "input"),
        Pin("GCLK", "output"),
    ),
    state={},
    arcs=(),
    capacitance_states={},
)

CELLS = {cell.name: cell for cell in (DFFHQNx1, ICGx2)}


def find(name):
    if name not in CELLS:
        raise FlowError(f"no cell description for {name}")
    return CELLS[name]
