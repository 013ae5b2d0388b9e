"""Setup and hold by bisection on the data edge, against the clock edge that captures or closes.

Offsets carry Liberty's sign, so a larger offset is the more relaxed one for setup (data earlier) and for hold
(data later). The four tables of one entry are searched together, and every round of the searches is one
transient holding one capture for each offset still wanted.
"""

import math

from .. import FlowError, spice
from .capture import Capture, Transient, glitch_limit, judge, needs_relaxed, read, relaxed_edge
from .search import DOUBLINGS, EXTRA, RESOLUTION, ROUNDS, Crossing, Search, start

TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def search_entry(folder, bench, arc, constrained_slew, related_slew, load, starts, title="constraint",
                 tables=TABLES, resolution=RESOLUTION, aged=False):
    """{(kind, edge): Search} for one entry, the searches of all tables run together.

    starts maps (kind, edge) to the starting bracket of a Search, or with aged to the first offsets of a
    Crossing. Raises FlowError naming the entry when a run fails or a bracket never closes."""
    entry = (f"{bench.cell.name} {arc.pin} against {arc.related} constrained {constrained_slew * 1e12:g} ps "
             f"related {related_slew * 1e12:g} ps")
    searches = {}
    for kind, edge in tables:
        name = f"{entry} {kind} {edge}"
        if aged:
            searches[(kind, edge)] = Crossing(name, starts[(kind, edge)], resolution)
        else:
            low, high = starts[(kind, edge)]
            searches[(kind, edge)] = Search(name, low, high, resolution)
    relaxed = {}
    wanted_relaxed = sorted({relaxed_edge(arc, kind, edge) for kind, edge in tables if needs_relaxed(arc, kind, edge)})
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
        transient = Transient(bench, arc, constrained_slew, related_slew, load)
        owners = []
        if not relaxed:
            for edge in wanted_relaxed:
                transient.add(Capture("setup", edge, transient.relaxed_offset()))
                owners.append(("relaxed", edge))
        for key, search in searches.items():
            for offset in search.wanted():
                transient.add(Capture(key[0], key[1], offset))
                owners.append((key, offset))
        result = spice.run(transient.deck(title), folder, bench.osdi)
        measured = read(transient, result, entry)
        for number, owner in enumerate(owners):
            if owner[0] == "relaxed":
                stayed, delay, _ = measured[number]
                if not stayed or delay is None or delay <= 0:
                    raise FlowError(f"{entry}: the relaxed {owner[1]} capture did not switch; see {result.deck}")
                relaxed[owner[1]] = delay
        for number, owner in enumerate(owners):
            if owner[0] == "relaxed":
                continue
            (kind, edge), offset = owner
            reference = relaxed.get(relaxed_edge(arc, kind, edge)) if needs_relaxed(arc, kind, edge) else None
            searches[(kind, edge)].record(offset, judge(measured[number], reference, bench.vdd,
                                                        glitch_limit(bench, arc)))
    return searches, relaxed, rounds


def measure(folder, bench, arc, constrained_slew, related_slew, load, predictions):
    """Job for the pool: {(kind, edge): value in s} of one entry, with the round and capture counts.

    predictions maps each table to predict's (value, how) for this entry, which starts its bracket."""
    starts = {table: start(predictions.get(table)) for table in TABLES}
    searches, relaxed, rounds = search_entry(folder, bench.at_constraint(constrained_slew, related_slew), arc,
                                             constrained_slew, related_slew, load, starts)
    return {"values": {table: search.value for table, search in searches.items()},
            "rounds": rounds, "captures": sum(search.steps for search in searches.values()) + len(relaxed)}
