import concurrent.futures
import types

import pytest

from ilex.characterise import constraint, fresh, search

TABLES = constraint.TABLES


def fake_grid(size=3):
    bench = types.SimpleNamespace(cell=types.SimpleNamespace(name="CELL"))
    arc = types.SimpleNamespace(pin="D")
    grid = fresh.Grid(bench, arc, [5e-12 * (n + 1) for n in range(size)], [5e-12 * (n + 1) for n in range(size)], 1e-15)
    return grid


def entry_value(number, taken=None):
    """A finished entry whose searched values are all number ps, and whose written values are taken ps where
    given, as after a failed check under another history."""
    values = {table: (number if taken is None else taken) * 1e-12 for table in TABLES}
    return {"values": values, "searched": {table: number * 1e-12 for table in TABLES},
            "histories": {table: "stored" if taken is None else "open" for table in TABLES}, "rounds": 1,
            "captures": 1}


def test_needed_entries_lie_nearer_the_seed():
    shape = (7, 7)
    assert search.needed((3, 3), shape) == (None, [])
    assert search.needed((3, 4), shape) == ("seed", [(3, 3)])
    assert search.needed((4, 4), shape) == ("plane", [(3, 4), (4, 3), (3, 3)])
    assert search.needed((0, 6), shape) == ("plane", [(1, 6), (0, 5), (1, 5)])
    # two steps out, the parabola's third point is past the seed
    assert search.needed((5, 3), shape) == ("parabola", [(4, 3), (3, 3), (2, 3)])
    assert search.needed((3, 0), shape) == ("parabola", [(3, 1), (3, 2), (3, 3)])
    # a seed on the edge leaves no third point for the entry two steps out
    assert search.needed((3, 2), shape, seed=(3, 0)) == ("line", [(3, 1), (3, 0)])


def test_grid_waves_start_from_the_seed(monkeypatch):
    monkeypatch.setattr(search, "SEED", (1, 1))
    grid = fake_grid()
    first = grid.ready()
    assert [entry for entry, _ in first] == [(1, 1)]
    assert first[0][1][1][-1][("setup", "rise")] is None
    assert grid.ready() == []
    grid.finish((1, 1), (entry_value(4, taken=7), None, 1.0))
    second = dict(grid.ready())
    assert sorted(second) == [(0, 1), (1, 0), (1, 2), (2, 1)]
    # the ring next to the seed starts at the seed's value searched under the slot's own history
    assert all(job[1][-1][("setup", "rise")] == (4e-12, "seed") for job in second.values())
    for entry in second:
        grid.finish(entry, (entry_value(sum(entry)), None, 1.0))
    # a corner starts at the plane through its square: (2, 2) from 3 + 3 - 4, (0, 2) from 1 + 3 - 4
    corners = dict(grid.ready())
    assert sorted(corners) == [(0, 0), (0, 2), (2, 0), (2, 2)]
    value, how = corners[(2, 2)][1][-1][("setup", "rise")]
    assert how == "plane" and value == pytest.approx(2e-12)
    value, how = corners[(0, 2)][1][-1][("hold", "fall")]
    assert how == "plane" and value == pytest.approx(0.0)


def test_entry_waits_for_the_far_side_of_its_parabola():
    # (5, 3) reads (2, 3) past the seed, so it does not start before (2, 3) is done, whichever finished first
    grid = fake_grid(7)
    assert [entry for entry, _ in grid.ready()] == [(3, 3)]
    grid.finish((3, 3), (entry_value(0), None, 1.0))
    ring = dict(grid.ready())
    assert sorted(ring) == [(2, 3), (3, 2), (3, 4), (4, 3)]
    for entry in ((4, 3), (3, 2), (3, 4)):
        grid.finish(entry, (entry_value(entry[0]), None, 1.0))
    assert (5, 3) not in dict(grid.ready())
    grid.finish((2, 3), (entry_value(2), None, 1.0))
    value, how = dict(grid.ready())[(5, 3)][1][-1][("setup", "rise")]
    # the parabola through 4 at (4, 3), 0 at (3, 3) and 2 at (2, 3)
    assert how == "parabola" and value == pytest.approx((3 * 4 - 3 * 0 + 2) * 1e-12)


def test_failed_neighbour_stops_the_entries_behind_it(monkeypatch):
    monkeypatch.setattr(search, "SEED", (1, 1))
    grid = fake_grid()
    grid.ready()
    grid.finish((1, 1), (None, "CELL D entry (1, 1): bracket never closes", 1.0))
    assert grid.ready() == []
    assert len(grid.errors) == 9 and "never closes" in grid.errors[0]
    assert all("not run" in error for error in grid.errors[1:])


class ImmediatePool:
    def __init__(self):
        self.order = []

    def submit(self, function, arguments):
        self.order.append(function.__name__)
        future = concurrent.futures.Future()
        future.set_result((function(None, *arguments), None, 0.5))
        return future


def double(folder, number):
    return 2 * number


def test_schedule_returns_the_jobs_in_order(monkeypatch):
    monkeypatch.setattr(search, "SEED", (1, 1))
    monkeypatch.setattr(constraint, "measure", lambda folder, *arguments: entry_value(1))
    grid = fake_grid()
    pool = ImmediatePool()
    results = fresh.schedule(pool, 2, [grid], [(double, (n,)) for n in range(5)])
    assert [value for value, _, _ in results] == [0, 2, 4, 6, 8]
    assert len(grid.entries) == 9 and not grid.errors
    # the seed entry goes ahead of the independent jobs
    assert pool.order[0] == "<lambda>"
