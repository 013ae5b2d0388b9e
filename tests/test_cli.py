import os
import re

import pytest

from ilex import FlowError, outputs, spice
from ilex.__main__ import main
from conftest import ROOT

CELL = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The CI configuration with its build folder under tmp_path, run from the project's root."""
    monkeypatch.chdir(ROOT)
    text = (ROOT / "configs" / "ci.toml").read_text()
    assert 'build = "build"' in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace('build = "build"', f'build = "{tmp_path / "build"}"'))
    return path, tmp_path / "build"


def earlier_library(build):
    """A library and record of an earlier run, as the fresh step leaves them."""
    folder = build / "fresh" / "tt"
    folder.mkdir(parents=True)
    files = {folder / f"{CELL}.lib": "library (earlier) {\n}\n", folder / f"{CELL}.json": '{"earlier": 1}\n'}
    for path, text in files.items():
        path.write_text(text)
    return files


def error_lines(text):
    return [line for line in text.split("\n") if line.startswith("error:")]


@pytest.mark.parametrize("step", ["fresh", "ageing", "check-duty"])
def test_unknown_corner_names_the_known_ones(project, capsys, step):
    config, build = project
    assert main([step, "--config", str(config), "--corner", "sf"]) == 1
    errors = error_lines(capsys.readouterr().err)
    assert errors == [f"error: unknown corner sf: {config} has corners ff, ss, tt"]
    assert not build.exists()


@pytest.mark.parametrize("cell, message", [
    ("DFFHQNx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R is in the kit's netlist but has no cell description yet"),
    ("DFFHQNx1_nokit", "DFFHQNx1_nokit is not a cell of the kit's netlist"),
])
def test_unknown_cell_names_the_described_ones(project, kit_available, capsys, cell, message):
    config, build = project
    assert main(["fresh", "--config", str(config), "--cell", cell]) == 1
    errors = error_lines(capsys.readouterr().err)
    assert errors == [f"error: {message}; described cells: DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R, DHLx2_ASAP7_75t_R, "
                      "DLLx1_ASAP7_75t_R, ICGx2_ASAP7_75t_R, SDFLx1_ASAP7_75t_R"]
    assert not build.exists()


def test_ngspice_missing_is_one_error_before_any_run(project, tmp_path, monkeypatch, capsys):
    config, build = project
    files = earlier_library(build)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert main(["fresh", "--config", str(config)]) == 1
    err = capsys.readouterr().err
    assert error_lines(err) == ["error: cannot simulate: ngspice is not on PATH"]
    assert err.count("ngspice") == 1
    assert {path: path.read_text() for path in files} == files
    assert sorted(path.name for path in build.iterdir()) == ["fresh"]


@pytest.mark.parametrize("key, value, message", [
    ("osdi", "$PDK_ROOT/asap7/models/osdi/nokit.osdi", r"OSDI file .*nokit\.osdi not found"),
    ("models", "$PDK_ROOT/asap7/models/ngspice/nokit_{process}.pm", r"model card .*nokit_TT\.pm not found"),
])
def test_missing_kit_file_is_one_error_before_any_run(project, kit_available, capsys, key, value, message):
    config, build = project
    text = config.read_text()
    line = next(line for line in text.split("\n") if line.startswith(f"{key} = "))
    config.write_text(text.replace(line, f'{key} = "{value}"'))
    files = earlier_library(build)
    assert main(["fresh", "--config", str(config)]) == 1
    errors = error_lines(capsys.readouterr().err)
    assert len(errors) == 1 and errors[0].startswith("error: cannot simulate: ")
    assert re.search(message, errors[0])
    assert {path: path.read_text() for path in files} == files


def test_failed_rebuild_keeps_the_earlier_library(project, kit_available, tmp_path, monkeypatch, capsys):
    config, build = project
    files = earlier_library(build)
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho 'Error: every run of this stand-in for ngspice fails'\nexit 1\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    # the stand-in's runs are not ngspice's, so they stay out of CI's ledger
    monkeypatch.delenv("ILEX_CPU_LEDGER", raising=False)
    assert main(["fresh", "--config", str(config), "--workers", "2"]) == 1
    errors = error_lines(capsys.readouterr().err)
    assert len(errors) == 1 and "so no library is written" in errors[0]
    assert {path: path.read_text() for path in files} == files
    failed = (build / "fresh" / "tt" / f"{CELL}.failed").read_text()
    assert "every run of this stand-in for ngspice fails" in failed
    assert not list((build / "fresh" / "tt").glob(".*.partial"))


def test_step_help_describes_the_step(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["fresh", "--help"])
    assert stopped.value.code == 0
    out = " ".join(capsys.readouterr().out.split())
    assert "Characterise each cell fresh at each corner" in out
    assert "flow configuration (default: configs/ci.toml)" in out


def test_unknown_step_fails(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["nokit"])
    assert stopped.value.code == 2


# Files of one run put in place together

def test_publish_puts_every_file_in_place(tmp_path):
    first, second = tmp_path / "a" / "cell.lib", tmp_path / "a" / "cell.json"
    outputs.publish({first: "library\n", second: b"{}\n"})
    assert first.read_text() == "library\n" and second.read_bytes() == b"{}\n"
    assert sorted(path.name for path in first.parent.iterdir()) == ["cell.json", "cell.lib"]


def test_publish_that_fails_moves_nothing(tmp_path):
    first, second = tmp_path / "cell.lib", tmp_path / "cell.json"
    first.write_text("earlier library\n")
    second.write_text("earlier record\n")
    with pytest.raises(TypeError):
        outputs.publish({first: "new library\n", second: None})
    assert first.read_text() == "earlier library\n" and second.read_text() == "earlier record\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.json", "cell.lib"]


# Progress, counted in runs

def test_progress_once_per_wave_and_at_the_last_run(capsys):
    progress = spice.Progress("fresh case tt", 5, 2)
    for _ in range(5):
        progress.step()
    assert capsys.readouterr().out.split("\n") == [
        "fresh case tt: 2 of 5 runs", "fresh case tt: 4 of 5 runs", "fresh case tt: 5 of 5 runs", ""]


def test_progress_without_a_label_is_quiet(capsys):
    progress = spice.Progress(None, 3, 1)
    for _ in range(3):
        progress.step()
    assert capsys.readouterr().out == ""


def twice(folder, number):
    return number * 2


def test_run_all_prints_progress(tmp_path, capfd):
    results = spice.run_all([(twice, (n,)) for n in range(4)], tmp_path / "runs", 2, "case")
    assert [value for value, _, _ in results] == [0, 2, 4, 6]
    assert capfd.readouterr().out.split("\n") == ["case: 2 of 4 runs", "case: 4 of 4 runs", ""]


def test_preflight_names_every_missing_file(tmp_path):
    with pytest.raises(FlowError, match=r"OSDI file .*nokit.osdi not found; model card .*nokit_TT.pm not found"):
        spice.preflight(tmp_path / "nokit.osdi", [tmp_path / "nokit_TT.pm"])


def test_top_help_and_every_step_help_end_cleanly(capsys):
    from ilex.__main__ import STEPS

    for words in [["--help"]] + [[step, "--help"] for step in STEPS]:
        with pytest.raises(SystemExit) as stopped:
            main(words)
        assert stopped.value.code == 0, words
    assert "playback" in capsys.readouterr().out


def test_no_workers_means_the_cpus_this_process_may_run_on(monkeypatch):
    from ilex import spice

    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 64)
    assert spice.workers(0) == 3 and spice.workers(None) == 3 and spice.workers(5) == 5


def test_ageing_at_several_corners_writes_their_comparison(project, monkeypatch, capsys):
    import json

    from ilex.ageing import mean
    from test_corners import record

    config, build = project
    monkeypatch.setattr(spice, "preflight", lambda *arguments: None)

    def characterise(config, ageing, corner, cell):
        path = build / "ageing" / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record(corner, {"tt": 5.0, "ss": 7.5, "ff": 4.0}[corner], 1.0)))
        return path

    monkeypatch.setattr(mean, "characterise", characterise)
    assert main(["ageing", "--config", str(config), "--corner", "ss", "--corner", "tt"]) == 0
    text = (build / "ageing" / f"{CELL}-corners.md").read_text()
    assert "| device | ss mV, held 0 | tt mV, held 0 |" in text and "| M0 | 7.50 | 5.00 | 7.50 | 5.00 |" in text

    # one corner writes no comparison, and a failed corner none either
    (build / "ageing" / f"{CELL}-corners.md").unlink()
    assert main(["ageing", "--config", str(config), "--corner", "tt"]) == 0
    monkeypatch.setattr(mean, "characterise", lambda config, ageing, corner, cell: (_ for _ in ()).throw(
        FlowError(f"{corner} failed")) if corner == "ff" else characterise(config, ageing, corner, cell))
    assert main(["ageing", "--config", str(config), "--corner", "tt", "--corner", "ff"]) == 1
    assert not (build / "ageing" / f"{CELL}-corners.md").exists()
