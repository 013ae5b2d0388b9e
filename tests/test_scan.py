import dataclasses

import pytest

from ilex import FlowError, cells, kit, spice
from ilex.characterise import bench as benches, capture, constraint
from ilex.characterise.search import bracket
from conftest import first_passing, sweep

PS = 1e-12
SLEW = 20e-12
LOAD = 0.72e-15
TT = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"

# one constraint of SE and one of SI of SDFLx1, each the larger of its pin's two conditions at this entry in
# the committed library, swept around the search's value
CASES = {
    "SE setup rise": (cells.SDFLx1.constraints[2], ("setup", "rise")),
    "SI hold rise": (cells.SDFLx1.constraints[5], ("hold", "rise")),
}
SWEEP_STEP = 0.1 * PS
SWEEP_STEPS = 10
AGREEMENT = 0.2 * PS


def make(config, description):
    netlist, paths = benches.netlists(config, description.name)
    header = kit.read_header(kit.expand(TT))
    return benches.make_bench(config, "tt", description, netlist, paths["wrapped"], header).at_constraint(SLEW, SLEW)


def search_and_sweep(folder, bench, arc, table):
    """The bisected value of one table and the sweep's first passing offset around it."""
    searches, _, _ = constraint.search_entry(folder / "search", bench, arc, SLEW, SLEW, LOAD, {table: bracket()},
                                             tables=[table])
    value = searches[table].value
    offsets = [value + step * SWEEP_STEP for step in range(-SWEEP_STEPS, SWEEP_STEPS + 1)]
    outcomes = sweep(folder / "sweep", bench, arc, SLEW, LOAD, [(table, offset) for offset in offsets])
    return value, first_passing({offset: outcome.passed for offset, outcome in zip(offsets, outcomes)})


def test_scan_constraints_against_a_sweep(ci_config, kit_available, tmp_path):
    bench = make(ci_config, cells.SDFLx1)
    jobs = [(search_and_sweep, (bench, arc, table)) for arc, table in CASES.values()]
    results = spice.run_all(jobs, tmp_path / "runs", 2)
    assert [error for _, error, _ in results] == [None] * len(jobs)
    for name, (found, _, _) in zip(CASES, results):
        value, swept = found
        print(f"SDFLx1 {name}: bisected {value / PS:.4f} ps, sweep first passing {swept / PS:.4f} ps")
        assert abs(swept - value) <= AGREEMENT, name


@pytest.mark.parametrize("pulse, stores", [(None, False), (120e-12, True)])
def test_dffhqnx3_capture_pulse(ci_config, kit_available, tmp_path, pulse, stores):
    # the slot's 60 ps initialising pulse is shorter than DFFHQNx3's minimum high pulse and stores nothing
    description = dataclasses.replace(cells.DFFHQNx3, capture_pulse=pulse)
    bench = make(ci_config, description)
    arc = description.constraints[0]
    transient = capture.Transient(bench, arc, SLEW, SLEW, LOAD)
    transient.add(capture.Capture("setup", "fall", transient.relaxed_offset()))
    result = spice.run(transient.deck("pulse"), tmp_path, bench.osdi)
    if stores:
        stayed, delay, _ = capture.read(transient, result, "pulse")[0]
        assert stayed and delay > 0
    else:
        with pytest.raises(FlowError, match="QN was at .* before capture 0"):
            capture.read(transient, result, "pulse")
