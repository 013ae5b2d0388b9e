"""Setup and hold by bisection on the data edge, against the clock edge that captures or closes.

Offsets carry Liberty's sign, so a larger offset is the more relaxed one for setup (data earlier) and for hold
(data later). The four tables of one entry are searched together, and every round of the searches is one
transient holding one capture for each offset still wanted. The values found are then checked under the cell's
other ordinary histories.
"""

import math

from .. import FlowError, spice
from .capture import (OPERATING_POINT, Capture, Transient, glitch_limit, histories, judge, needs_relaxed, read,
                      relaxed_edge)
from .search import DOUBLINGS, EXTRA, OPEN_HALF_WIDTH, RESOLUTION, ROUNDS, Crossing, Search, start

TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
# the specification's bound on a value against direct transistor-level runs: 5 % or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12


def search_entry(folder, bench, arc, constrained_slew, related_slew, load, starts, title="constraint",
                 tables=TABLES, resolution=RESOLUTION, aged=False, history="stored", relaxed=None):
    """{(kind, edge): Search} for one entry, the searches of all tables run together, with the relaxed delays
    and the rounds taken.

    starts maps (kind, edge) to the starting bracket of a Search, or with aged to the first offsets of a
    Crossing. Every round is one transient, or under the open history one run for each capture, which judges
    its push-out against the relaxed delays given. Raises FlowError naming the entry when a run fails or a
    bracket never closes."""
    entry = (f"{bench.cell.name} {arc.pin} against {arc.related} constrained {constrained_slew * 1e12:g} ps "
             f"related {related_slew * 1e12:g} ps")
    if history != "stored":
        entry += f" ({history})"
    searches = {}
    for kind, edge in tables:
        name = f"{entry} {kind} {edge}"
        if aged:
            searches[(kind, edge)] = Crossing(name, starts[(kind, edge)], resolution)
        else:
            low, high = starts[(kind, edge)]
            searches[(kind, edge)] = Search(name, low, high, resolution)
    relaxed = dict(relaxed or {})
    wanted_relaxed = sorted({relaxed_edge(arc, kind, edge) for kind, edge in tables if needs_relaxed(arc, kind, edge)})
    if history == "open" and not set(wanted_relaxed) <= set(relaxed):
        raise FlowError(f"{entry}: a search from the operating point needs the relaxed delays given")
    rounds = 0
    if aged:
        limit = ROUNDS
    else:
        widest = max(high - low for low, high in starts.values())
        limit = 2 + DOUBLINGS + math.ceil(math.log2(widest * 2 ** DOUBLINGS / resolution)) + EXTRA + 8
    while not all(search.done for search in searches.values()):
        rounds += 1
        if rounds > limit:
            raise FlowError(f"{entry}: searches still open after {limit} rounds")
        wanted = [(key, offset) for key, search in searches.items() for offset in search.wanted()]
        if history == "open":
            outcomes = {}
            for key, offset in wanted:
                outcomes.update(run_captures(folder, bench, arc, constrained_slew, related_slew, load, title,
                                             history, [(key, offset)], relaxed, entry))
        else:
            outcomes = run_captures(folder, bench, arc, constrained_slew, related_slew, load, title, history,
                                    wanted, relaxed, entry, [edge for edge in wanted_relaxed if edge not in relaxed])
        for (key, offset), outcome in outcomes.items():
            searches[key].record(offset, outcome)
    return searches, relaxed, rounds


# an open run's errors on which the next of ngspice's settings is tried: no operating point, or a transient that
# stopped after it was found
RETRIED = ("op failed", "operating point", "Timestep too small")


def run_deck(transient, title, folder):
    """The run of a transient. One from the operating point tries each of ngspice's settings in turn while the
    point is not found or the run stops on too small a step, and raises the last error when every one fails."""
    if transient.history != "open":
        return spice.run(transient.deck(title), folder, transient.bench.osdi)
    for settings in OPERATING_POINT:
        try:
            return spice.run(transient.deck(title, settings), folder, transient.bench.osdi)
        except FlowError as error:
            if not any(text in str(error) for text in RETRIED):
                raise
            failed = error
    raise failed


def run_captures(folder, bench, arc, constrained_slew, related_slew, load, title, history, wanted, relaxed, entry,
                 relaxed_wanted=()):
    """{(table, offset): Outcome} of one transient holding the relaxed captures asked for, which fill relaxed,
    and then one capture for each (table, offset) wanted."""
    transient = Transient(bench, arc, constrained_slew, related_slew, load, history)
    for edge in relaxed_wanted:
        transient.add(Capture("setup", edge, transient.relaxed_offset()))
    for (kind, edge), offset in wanted:
        transient.add(Capture(kind, edge, offset))
    result = run_deck(transient, title, folder)
    measured = read(transient, result, entry)
    for number, edge in enumerate(relaxed_wanted):
        stayed, delay, _ = measured[number]
        if not stayed or delay is None or delay <= 0:
            raise FlowError(f"{entry}: the relaxed {edge} capture did not switch; see {result.deck}")
        relaxed[edge] = delay
    outcomes = {}
    for number, ((kind, edge), offset) in enumerate(wanted, len(relaxed_wanted)):
        reference = relaxed.get(relaxed_edge(arc, kind, edge)) if needs_relaxed(arc, kind, edge) else None
        outcomes[((kind, edge), offset)] = judge(measured[number], reference, bench.vdd, glitch_limit(bench, arc))
    return outcomes


def bound(value):
    return max(BOUND_SHARE * abs(value), BOUND_FLOOR)


def check_histories(folder, bench, arc, constrained_slew, related_slew, load, values, relaxed, title="constraint"):
    """{(kind, edge): (value, history)} from the values searched under the slot's own history.

    Each value is checked under every other ordinary history of the cell by one capture at the value relaxed by
    the bound. Where that capture fails, the table is searched again under that history from there, and the
    larger of the values is taken, so every value is at most the bound short of the worst history's."""
    entry = (f"{bench.cell.name} {arc.pin} against {arc.related} constrained {constrained_slew * 1e12:g} ps "
             f"related {related_slew * 1e12:g} ps")
    found = {table: (value, "stored") for table, value in values.items()}
    for history in histories(arc):
        checks = [(table, value + bound(value)) for table, value in values.items()]
        outcomes = {}
        groups = [[check] for check in checks] if history == "open" else [checks]
        for group in groups:
            outcomes.update(run_captures(folder, bench, arc, constrained_slew, related_slew, load, title, history,
                                         group, relaxed, f"{entry} ({history} check)"))
        failing = [table for table, offset in checks if not outcomes[(table, offset)].passed]
        if not failing:
            continue
        starts = {table: (offset, offset + OPEN_HALF_WIDTH) for table, offset in checks if table in failing}
        searches, _, _ = search_entry(folder, bench, arc, constrained_slew, related_slew, load, starts, title,
                                      tables=failing, history=history, relaxed=relaxed)
        for table in failing:
            if searches[table].value > found[table][0]:
                found[table] = (searches[table].value, history)
    return found


def measure(folder, bench, arc, constrained_slew, related_slew, load, predictions):
    """Job for the pool: {(kind, edge): value in s} of one entry, with the value searched under the slot's own
    history, the history each value was taken under, and the round and capture counts.

    predictions maps each table to predict's (value, how) for this entry, which starts its bracket."""
    bench = bench.at_constraint(constrained_slew, related_slew)
    starts = {table: start(predictions.get(table)) for table in TABLES}
    searches, relaxed, rounds = search_entry(folder, bench, arc, constrained_slew, related_slew, load, starts)
    searched = {table: search.value for table, search in searches.items()}
    found = check_histories(folder, bench, arc, constrained_slew, related_slew, load, searched, relaxed)
    return {"values": {table: value for table, (value, _) in found.items()}, "searched": searched,
            "histories": {table: history for table, (_, history) in found.items()},
            "rounds": rounds, "captures": sum(search.steps for search in searches.values()) + len(relaxed)}
