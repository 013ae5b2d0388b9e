import pytest

from ilex import FlowError, config as flowconfig
from conftest import ROOT

TEXT = (ROOT / "configs" / "ci.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def test_ci_config():
    config = flowconfig.load(ROOT / "configs" / "ci.toml")
    assert config["cells"] == ["DFFHQNx1_ASAP7_75t_R"] and config["corners"] == ["tt"]
    assert config["surrogate"]["share"] == 0.05 and config["montecarlo"]["samples"] == 50


@pytest.mark.parametrize("share", ["0.999", "0.001"])
def test_share_just_inside(tmp_path, share):
    config = flowconfig.load(write(tmp_path, TEXT.replace("share = 0.05", f"share = {share}")))
    assert config["surrogate"]["share"] == float(share)


@pytest.mark.parametrize("old, new, message", [
    ("workers = 0", "workers = 0\nthreads = 2", "unknown key threads"),
    ("reltol = 1e-4", "", "missing key reltol"),
    ("abstol = 1e-10", "abstol = 0", "abstol must be a positive number"),
    ("\nmax_step_ps = [[5, 1], [40, 1], [320, 1]]", "\nmax_step_ps = [[5, -1]]", "max_step_ps must be a list"),
    ("\nmax_step_ps = [[5, 1], [40, 1], [320, 1]]", "\nmax_step_ps = 1", "max_step_ps must be a list"),
    ("\nmax_step_ps = [[5, 1], [40, 1], [320, 1]]", "\nmax_step_ps = [[5, 1], [5, 2]]", "names a slew twice"),
    ("constraint_max_step_ps = [[5, 1.5], [40, 3], [320, 1.5]]", "constraint_max_step_ps = [[5, 0]]",
     "constraint_max_step_ps must be a list"),
    ("constraint_max_step_ps = [[5, 1.5], [40, 3], [320, 1.5]]", "", "missing key constraint_max_step_ps"),
    ("workers = 0", "workers = -1", "workers must be a count"),
    ("workers = 0", "workers = true", "workers must be a count"),
    ("side_slew_ps = 20.0", "side_slew_ps = inf", "side_slew_ps must be a positive number"),
    ("side_slew_ps = 20.0", "side_slew_ps = true", "side_slew_ps must be a positive number"),
    ("\nmax_step_ps = [[5, 1], [40, 1], [320, 1]]", "\nmax_step_ps = [[5, 1], [40, nan]]", "max_step_ps must be a list"),
    ('corners = ["tt"]', 'corners = ["tt", "nokit"]', "corner nokit has no"),
    ('cells = ["DFFHQNx1_ASAP7_75t_R"]', 'cells = ["DFFHQNx1_nokit"]',
     "cell DFFHQNx1_nokit has no cell description; described cells: DFFHQNx1_ASAP7_75t_R, ICGx2_ASAP7_75t_R"),
    ('cells = ["DFFHQNx1_ASAP7_75t_R"]', "cells = []", "cells must list the cells to run"),
    ('[corner.tt]\nprocess = "TT"', '[corner.tt]\nprocess = "TT"\nvdd = 0.7', r"\[corner.tt\]: unknown key vdd"),
    ('name = "ci"', 'name = "ci', "case.toml"),
    ("share = 0.05", "share = 1.0", "share must be a share between 0 and 1"),
    ("share = 0.05", "share = 0", "share must be a share between 0 and 1"),
    ("tail_share = 0.2", "", "missing key tail_share"),
    ("seed = 12", "seed = -1", "seed must be a whole number"),
    ('method = "cpe"', 'method = "mean"', "method must be normal or cpe"),
    ("samples = 50", "samples = 0", "samples must be a count of 1 or more"),
    ("seed = 60", "seed = 60\nentries = 2", r"\[montecarlo\]: unknown key entries"),
])
def test_bad_config(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(FlowError, match=message):
        flowconfig.load(write(tmp_path, TEXT.replace(old, new)))


def test_missing_config(tmp_path):
    with pytest.raises(FlowError, match="configuration not found"):
        flowconfig.load(tmp_path / "nokit.toml")
