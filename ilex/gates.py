"""The two gates of an aged value against direct ngspice, and the worst comparison per table."""

import dataclasses

import numpy as np

from . import FlowError, surrogate
from .inputs import is_number

# gate bounds: the aged value within 5 % or 2 ps, whichever is larger, and 3 ps for setup and
# hold; the predicted shift within 10 % of the simulated one, or the noise floor of its class of table
VALUE_SHARE = 0.05
VALUE_FLOOR_PS = 2.0
CONSTRAINT_BOUND_PS = 3.0
SHIFT_SHARE = 0.10
GATES = ("value", "shift")


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One table at one entry of one run: fresh, simulated aged and predicted aged values in ps."""

    run: str
    entry: tuple
    table: str
    fresh: float
    simulated: float
    predicted: float

    def error(self, gate):
        if gate == "value":
            return abs(self.predicted - self.simulated)
        return abs((self.predicted - self.fresh) - (self.simulated - self.fresh))

    def bound(self, gate, floors):
        if gate == "value":
            if surrogate.table_class(self.table) == "constraint":
                return CONSTRAINT_BOUND_PS
            return max(VALUE_SHARE * abs(self.simulated), VALUE_FLOOR_PS)
        return max(SHIFT_SHARE * abs(self.simulated - self.fresh), floors[surrogate.table_class(self.table)])

    def passed(self, gate, floors):
        return self.error(gate) <= self.bound(gate, floors)


def check_floors(floors):
    """The noise floor of each class of table, in ps, as the configuration gives it."""
    if not isinstance(floors, dict) or set(floors) != {"delay", "constraint"}:
        raise FlowError("the noise floor needs exactly a delay and a constraint figure")
    for name, value in floors.items():
        if not is_number(value) or not 0 < value < 1:
            raise FlowError(f"noise floor {name} {value!r} is not a figure in ps between 0 and 1")
    return floors


def worst(comparisons, gate, floors):
    """{table: the comparison nearest its bound or furthest past it}. A tie takes the first in (run, entry)
    order."""
    if gate not in GATES:
        raise FlowError(f"gate {gate!r} is not one of {', '.join(GATES)}")
    found = {}
    for comparison in sorted(comparisons, key=lambda item: (item.run, item.entry)):
        for value in (comparison.fresh, comparison.simulated, comparison.predicted):
            if not np.isfinite(value):
                raise FlowError(f"{comparison.run} {comparison.table} at {comparison.entry}: {value!r} is not "
                                f"a number")
        ratio = comparison.error(gate) / comparison.bound(gate, floors)
        best = found.get(comparison.table)
        if best is None or ratio > best[0]:
            found[comparison.table] = (ratio, comparison)
    if not found:
        raise FlowError(f"the {gate} gate has no comparisons")
    return {table: comparison for table, (_, comparison) in found.items()}
