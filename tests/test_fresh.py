import concurrent.futures
import types

from ilex.characterise import constraint, fresh

TABLES = constraint.TABLES


def fake_grid(size=3):
    bench = types.SimpleNamespace(cell=types.SimpleNamespace(name="CELL"))
    arc = types.SimpleNamespace(pin="D")
    grid = fresh.Grid(bench, arc, [5e-12 * (n + 1) for n in range(size)], [5e-12 * (n + 1) for n in range(size)], 1e-15)
    return grid


def entry_value(number):
    return {"values": {table: number * 1e-12 for table in TABLES}, "rounds": 1, "captures": 1}


def test_predecessors_lead_to_the_seed():
    shape = (7, 7)
    assert constraint.predecessors((3, 3), shape) == []
    assert constraint.predecessors((3, 4), shape) == [(3, 3)]
    assert sorted(constraint.predecessors((4, 4), shape)) == [(3, 4), (4, 3)]
    assert sorted(constraint.predecessors((0, 6), shape)) == [(0, 5), (1, 6)]


def test_grid_waves_start_from_the_seed(monkeypatch):
    monkeypatch.setattr(constraint, "SEED", (1, 1))
    grid = fake_grid()
    first = grid.ready()
    assert [entry for entry, _ in first] == [(1, 1)]
    assert grid.ready() == []
    grid.finish((1, 1), (entry_value(4), None, 1.0))
    second = dict(grid.ready())
    assert sorted(second) == [(0, 1), (1, 0), (1, 2), (2, 1)]
    for entry in second:
        grid.finish(entry, (entry_value(sum(entry)), None, 1.0))
    # a corner's bracket spans both of its neighbours, whatever their order
    corners = dict(grid.ready())
    neighbours = corners[(2, 2)][1][-1]
    assert sorted(neighbours[("setup", "rise")]) == [3e-12, 3e-12]
    neighbours = corners[(0, 2)][1][-1]
    assert sorted(neighbours[("hold", "fall")]) == [1e-12, 3e-12]


def test_failed_neighbour_stops_the_entries_behind_it(monkeypatch):
    monkeypatch.setattr(constraint, "SEED", (1, 1))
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
    monkeypatch.setattr(constraint, "SEED", (1, 1))
    monkeypatch.setattr(constraint, "measure", lambda folder, *arguments: entry_value(1))
    grid = fake_grid()
    pool = ImmediatePool()
    results = fresh.schedule(pool, 2, [grid], [(double, (n,)) for n in range(5)])
    assert [value for value, _, _ in results] == [0, 2, 4, 6, 8]
    assert len(grid.entries) == 9 and not grid.errors
    # the seed entry goes ahead of the independent jobs
    assert pool.order[0] == "<lambda>"
