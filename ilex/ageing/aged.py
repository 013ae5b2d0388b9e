"""Aged runs: every table of a cell at a few entries, with all of one draw's shifts set."""

import dataclasses

from .. import FlowError
from ..characterise import bench as benches, constraint, delay

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rise", "setup_fall", "hold_rise",
          "hold_fall")
DELAY_TABLES = TABLES[:4]
CONSTRAINT_TABLES = TABLES[4:]

# An extreme designed level can slow an output edge past the fresh window, so such a delay run is made again once
# with this many times the settling allowance.
STRETCH = 4

# An aged search starts with two captures this far either side of its predicted value, so an exact prediction
# ends it in one transient. On 50 runs of the first training record (10 of each designed and sampled kind, their
# own starts, the search of commit f5cdf40) a pair at 0.05 ps took 8.9 CPU-s a run, against 11.0 at 0.1 ps and
# 12.7 at 0.25 ps, and every value stayed within 0.009 ps of the record's.
START_HALF = 0.05e-12


@dataclasses.dataclass(frozen=True)
class Entry:
    """One entry of every table: (i, j) on the grid, the delay tables' slew and load, and the constraint
    tables' two slews with their load, in s and F."""

    index: tuple
    slew: float
    load: float
    constrained: float
    related: float
    constraint_load: float


def entries(header, indices):
    """Entry for each (i, j) of the corner's delay and constraint templates."""
    unit_t, unit_c = header.time_unit, header.capacitance_unit
    _, (slews, loads) = benches.delay_template(header)
    _, (constrained, related) = benches.template(header, benches.CONSTRAINT_VARIABLES)
    found = []
    for i, j in indices:
        if not (0 <= i < min(len(slews), len(constrained)) and 0 <= j < min(len(loads), len(related))):
            raise FlowError(f"entry ({i}, {j}) is off the table grid")
        found.append(Entry((i, j), slews[i] * unit_t, loads[j] * unit_c, constrained[i] * unit_t,
                           related[j] * unit_t, loads[0] * unit_c))
    return found


def arcs_of(description):
    """The clocked arc and the constraint arc that the tables belong to."""
    if len(description.arcs) != 1 or len(description.constraints) != 1:
        raise FlowError(f"{description.name}: aged runs are built for a cell with one clocked arc and one "
                        f"constraint arc")
    return description.arcs[0], description.constraints[0]


def measure(folder, bench, description, points, predicted, tables=TABLES):
    """Job for the pool: the given tables at each entry with the bench's shifts.

    predicted maps each entry's index to {constraint table: predicted aged value in s}, which places the first
    captures of its search. tables chooses the tables; a constraint table not named is not searched. Returns
    {"values": {index: {table: s}}, "delay_runs", "constraint_transients", "captures"}."""
    arc, check = arcs_of(description)
    delays = any(table in DELAY_TABLES for table in tables)
    constraints = any(table in CONSTRAINT_TABLES for table in tables)
    if not delays and not constraints:
        raise FlowError(f"tables {tables!r} name no table of an aged run")
    values, transients, captures = {}, 0, 0
    for entry in points:
        found = {}
        if delays:
            try:
                edges = delay.measure(folder, bench.at(entry.slew), arc, entry.slew, entry.load)
            except delay.NotSettled:
                edges = delay.measure(folder, bench.at(entry.slew), arc, entry.slew, entry.load, STRETCH)
            found.update({"cell_rise": edges["rise"].delay, "cell_fall": edges["fall"].delay,
                          "rise_transition": edges["rise"].slew, "fall_transition": edges["fall"].slew})
        if constraints:
            guesses = predicted[entry.index]
            wanted = [(kind, edge) for kind, edge in constraint.TABLES if f"{kind}_{edge}" in tables]
            starts = {(kind, edge): [guesses[f"{kind}_{edge}"] - START_HALF, guesses[f"{kind}_{edge}"] + START_HALF]
                      for kind, edge in wanted}
            searches, relaxed, rounds = constraint.search_entry(
                folder, bench.at_constraint(entry.constrained, entry.related), check, entry.constrained,
                entry.related, entry.constraint_load, starts, title="aged", tables=wanted, aged=True)
            for (kind, edge), search in searches.items():
                found[f"{kind}_{edge}"] = search.value
            transients += rounds
            captures += sum(search.steps for search in searches.values()) + len(relaxed)
        values[entry.index] = found
    return {"values": values, "delay_runs": len(points) if delays else 0, "constraint_transients": transients,
            "captures": captures}
