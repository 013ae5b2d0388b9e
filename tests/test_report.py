import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ilex import FlowError, report, surrogate
from ilex.ageing import configuration

ROOT = Path(__file__).parent.parent
GATED = ROOT / "configs" / "gated-idle.toml"
CELL = "DFFHQNx1_ASAP7_75t_R"
CASES = ("held 0", "held 1")


# Assumptions

def leaf_keys(table):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from leaf_keys(value)
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for item in value:
                yield from leaf_keys(item)
        else:
            yield key


def test_assumptions_state_every_key_of_gated_idle():
    text = "\n".join(report.assumptions([GATED]))
    for key in leaf_keys(tomllib.loads(GATED.read_text())):
        assert key in text
    assert "### gated-idle" in text
    assert "| density | per nm^2 | 0.0087 | 0.00435 |" in text
    assert "| eta_area | mV nm^2 | 6440 | 6440 |" in text
    assert "| seed | 11 | 12 |" in text
    assert "| ac | 3.8 | 3.8 |" in text
    assert "| ac | 2 | 0 | 0 | 0 | 3.5 | 0 | 0 | 0 |" in text
    assert "repeats = 3653" in text
    assert "| active | 3600 | 0.7 | 105 | 1e+09 | 0.5 | 0.5 | true |" in text
    assert "| gated | 82800 | 0.7 | 105 | 1e+09 | 0.5 | 0.5 | false |" in text
    assert "| stress | cycles | 16 |" in text
    assert "| study | quantile | 0.99865 |" in text
    assert "| study | draws | 100000 |" in text


def test_assumptions_know_the_keys_of_an_ageing_configuration():
    assert set(report.TOP_KEYS) == configuration.KEYS[""]
    assert set(report.DEFECT_UNITS) == configuration.KEYS["defects"]
    assert set(report.KINETIC_KEYS) == configuration.KEYS["kinetics"]
    assert set(report.WORKLOAD_KEYS) == configuration.KEYS["workload"]
    assert set(report.PHASE_UNITS) == configuration.KEYS["phase"]
    assert set(report.STRESS_MEANINGS) == configuration.KEYS["stress"]
    assert set(report.STUDY_MEANINGS) == configuration.KEYS["study"]


def test_assumptions_refuse_an_unknown_key_and_a_missing_file(tmp_path):
    path = tmp_path / "gated-idle.toml"
    path.write_text(GATED.read_text().replace("enable = false", "enable = false\nbody_bias = 0.1"))
    with pytest.raises(FlowError, match="body_bias is not known to the report"):
        report.assumptions([path])
    path.write_text(GATED.read_text().replace("cycles = 16\n", ""))
    with pytest.raises(FlowError, match="missing key cycles"):
        report.assumptions([path])
    with pytest.raises(FlowError, match="not found"):
        report.assumptions([tmp_path / "absent.toml"])


# Shift distributions

def propagated(seed=1, draws=30):
    generator = np.random.default_rng(seed)
    shape = (draws, len(surrogate.TABLES), len(surrogate.UNSEEN_ENTRIES))
    return {f"gated-idle|{case}|{method}": generator.normal(number + 2.0, 1.0, shape)
            for number, case in enumerate(CASES) for method in ("normal", "cpe")}


def mean_tables(case_number):
    return {table: (np.full((7, 7), case_number + 2.0) + index * 0.1).tolist()
            for index, table in enumerate(surrogate.TABLES)}


MEANS = {f"gated-idle|{case}": mean_tables(number) for number, case in enumerate(CASES)}


def test_histogram_is_a_png_with_and_without_samples():
    path = Path("build/report/tt/cell-shifts.png")
    sets = propagated() | {"other|enabled|normal": np.zeros((3, 8, 2))}
    for samples in ({}, {("cell_rise", (5, 1)): [1.5, 2.5, 3.0], ("hold_fall", (5, 1)): [0.2, 0.4]}):
        found = report.histogram(path, sets, MEANS, samples, "cell tt, gated-idle", "gated-idle")
        assert list(found) == [path]
        assert found[path].startswith(b"\x89PNG")


def test_histogram_needs_every_set_of_the_configuration():
    sets = propagated()
    del sets["gated-idle|held 1|cpe"]
    with pytest.raises(FlowError, match=re.escape("no propagated draws of gated-idle|held 1|cpe")):
        report.histogram(Path("shifts.png"), sets, MEANS, {}, "cell tt", "gated-idle")


# The whole report on a tiny build folder

def write_build(build, with_monte_carlo):
    out = build / "propagate" / "tt"
    out.mkdir(parents=True)
    cases = {}
    for number, case in enumerate(CASES):
        tables = mean_tables(number)
        cases[case] = {"mean": {"shift_ps": tables}}
        for method in ("normal", "cpe"):
            cases[case][method] = {"draws": 30, **{tail: {table: (np.array(values) + step).tolist()
                                                         for table, values in tables.items()}
                                                  for tail, step in (("upper_ps", 3), ("lower_ps", -3))}}
    record = {"cell": CELL, "corner": "tt", "tables": list(surrogate.TABLES),
              "unseen_entries": [list(entry) for entry in surrogate.UNSEEN_ENTRIES],
              "configurations": {"gated-idle": {"quantile": 0.99865, "cases": cases}}}
    (out / f"{CELL}.json").write_text(json.dumps(record))
    np.savez(out / f"{CELL}-unseen.npz", **propagated())
    if with_monte_carlo:
        runs = [{"run": f"{sample:03d} {CASES[sample]}", "entry": [5, 1], "table": table, "fresh_ps": 50.0,
                 "simulated_ps": 52.0 + sample, "predicted_ps": 52.1 + sample}
                for sample in range(2) for table in surrogate.TABLES]
        folder = build / "montecarlo" / "tt"
        folder.mkdir(parents=True)
        (folder / f"{CELL}.json").write_text(json.dumps({
            "cell": CELL, "corner": "tt", "configuration": "gated-idle", "method": "cpe", "samples": 2,
            "entries": [[5, 1]], "runs": runs}))


@pytest.mark.parametrize("with_monte_carlo", [False, True])
def test_run_writes_the_report(tmp_path, with_monte_carlo):
    build = tmp_path / "build"
    write_build(build, with_monte_carlo)
    config = {"build": str(build), "path": "configs/ci.toml", "montecarlo": {"configuration": str(GATED)}}
    path = report.run(config, "tt", CELL, [GATED])
    assert path == build / "report" / "tt" / f"{CELL}.md"
    assert (build / "report" / "tt" / f"{CELL}-shifts.png").read_bytes().startswith(b"\x89PNG")

    text = path.read_text()
    assert text.startswith("Generated by `python -m ilex report --config configs/ci.toml`")
    for table in surrogate.TABLES:
        assert f"| {table} | (1, 5) | held 0 |" in text and f"| {table} | (5, 1) | held 1 |" in text
    assert "| cell_rise | (1, 5) | held 1 | 3.000 | 0.000 | 6.000 | 0.000 | 6.000 |" in text
    assert f"![Shift distributions of gated-idle]({CELL}-shifts.png)" in text
    assert "## Assumptions" in text and "| density | per nm^2 | 0.0087 | 0.00435 |" in text
    missing = "No Monte Carlo run was found"
    if with_monte_carlo:
        assert missing not in text
        assert "2 cpe samples of gated-idle were simulated in ngspice at (5, 1)" in text
        assert "cpe at 1 - q, held 0 (not written)" in text and "(not written)" in text.split("## Distributions")[0]
        # the samples' shifts are 2 and 3 ps, given in both orders of the two samples
        assert "| hold_fall | (5, 1) |" in text and "| 2 | 2.000 | 3.000 |" in text
    else:
        assert f"{missing} at {build / 'montecarlo' / 'tt' / f'{CELL}.json'}, so the panels carry no samples." in text


@pytest.mark.parametrize("samples", [[3.0, 2.0, 2.5], [2.0, 3.0, 2.5]])
def test_tail_table_takes_the_least_and_greatest_sample_in_either_order(samples):
    cases = {case: {"cpe": {"lower_ps": {table: np.full((7, 7), -1.5 - number).tolist()
                                         for table in surrogate.TABLES}}} for number, case in enumerate(CASES)}
    lines = report._tail_table({"cases": cases}, "cpe", {("cell_fall", (5, 1)): samples})
    assert lines[2] == "| cell_fall | (5, 1) | -1.500 | -2.500 | 3 | 2.000 | 3.000 |"
