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
    assert config["surrogate"]["curve_share"] == 0.05 and config["montecarlo"]["samples"] == 50


def test_study_config_shares_the_record_with_ci():
    # the study run makes the training record that CI fits from, so both must design and fit it alike
    ci = flowconfig.load(ROOT / "configs" / "ci.toml")
    study = flowconfig.load(ROOT / "configs" / "study.toml")
    for group in ("kit", "corner", "simulation", "surrogate"):
        assert ci[group] == study[group], group
    assert study["montecarlo"]["entries"] == [[1, 5], [5, 1]] and len(study["direct"]["tables"]) == 8

    # CI writes the libraries of gated-idle and leaves out what the study leaves out of them
    assert ci["views"]["left_out"].get("gated-idle") == study["views"]["left_out"].get("gated-idle")
    assert set(ci["quantile_rank"]["configurations"]) < set(study["quantile_rank"]["configurations"])


@pytest.mark.parametrize("share", ["0.999", "0.001"])
def test_share_just_inside(tmp_path, share):
    config = flowconfig.load(write(tmp_path, TEXT.replace("curve_share = 0.05", f"curve_share = {share}")))
    assert config["surrogate"]["curve_share"] == float(share)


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
    ("[steps.tt.DFFHQNx1_ASAP7_75t_R]", "[steps.sf.DFFHQNx1_ASAP7_75t_R]", r"\[steps.sf\] is not a table of a corner"),
    ("[steps.tt.DFFHQNx1_ASAP7_75t_R]", "[steps.tt.DFFHQNx1_nokit]", "DFFHQNx1_nokit is not a described cell"),
    ("[steps.tt.DFFHQNx1_ASAP7_75t_R]", "[steps.tt.DFFHQNx1_ASAP7_75t_R]\nreltol = 1e-4",
     r"\[steps.tt.DFFHQNx1_ASAP7_75t_R\]: unknown key reltol"),
    ("workers = 0", "workers = -1", "workers must be a count"),
    ("workers = 0", "workers = true", "workers must be a count"),
    ("side_slew_ps = 20.0", "side_slew_ps = inf", "side_slew_ps must be a positive number"),
    ("side_slew_ps = 20.0", "side_slew_ps = true", "side_slew_ps must be a positive number"),
    ("\nmax_step_ps = [[5, 1], [40, 1], [320, 1]]", "\nmax_step_ps = [[5, 1], [40, nan]]", "max_step_ps must be a list"),
    ('corners = ["tt"]', 'corners = ["tt", "nokit"]', "corner nokit has no"),
    ('cells = ["DFFHQNx1_ASAP7_75t_R"]', 'cells = ["DFFHQNx1_nokit"]',
     "cell DFFHQNx1_nokit has no cell description; described cells: DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R, "
     "DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, ICGx2_ASAP7_75t_R, SDFLx1_ASAP7_75t_R"),
    ('cells = ["DFFHQNx1_ASAP7_75t_R"]', "cells = []", "cells must list the cells to run"),
    ('[corner.tt]\nprocess = "TT"', '[corner.tt]\nprocess = "TT"\nvdd = 0.7', r"\[corner.tt\]: unknown key vdd"),
    ('process = "SS"\nsettle = 1.75', 'process = "SS"', r"\[corner.ss\]: missing key settle"),
    ('process = "SS"\nsettle = 1.75', 'process = "SS"\nsettle = 0.99', r"\[corner.ss\]: settle must be a number of at least 1"),
    ('process = "SS"\nsettle = 1.75', 'process = "SS"\nsettle = "1.75"', r"\[corner.ss\]: settle must be a number"),
    ('name = "ci"', 'name = "ci', "case.toml"),
    ("curve_share = 0.05", "curve_share = 1.0", "curve_share must be a share between 0 and 1"),
    ("pair_screen = {devices = 12,", "pair_screen = {devices = 1,", "pair_screen devices must be a count of 2"),
    ("pair_screen = {devices = 12,", "old_pairs = {devices = 12,", "unknown key old_pairs"),
    ("constraint = [[0, 0], [6, 6]]}, floor_ps", "constraint = [[0, 0]]}, floor_ps",
     "pair_screen entries must list at least two .* for constraint"),
    ("floor_ps = {delay = 0.036,", "floor_ps = {delay = 0,", "pair_screen floor_ps must be a positive figure"),
    ("count = {delay = 16, constraint = 8}", "count = {delay = 16}", "pair_screen count must give delay and"),
    ("count = {delay = 16, constraint = 8}", "count = {delay = 16, constraint = 0}",
     "pair_screen count must be a count of 1 or more for constraint"),
    ("seed = 12", "seed = -1", "seed must be a whole number"),
    ("rechecks = 2", "rechecks = 0", "rechecks must be a count of 1 or more"),
    ("curve_devices = {delay = 8, constraint = 3}", "curve_devices = {delay = 8, constraint = 0}",
     "curve_devices must give a count"),
    ("check_draws = {delay = 6, constraint = 2}", "check_draws = {delay = 6}", "check_draws must give a count"),
    ("quantiles = [0.99]", "quantiles = [0.99, 0.5]", "quantiles must be a rising list"),
    ("quantiles = [0.99]", "quantiles = [1.0]", "quantiles must be a rising list"),
    ("pair_quantile = 0.99", "pair_quantile = 0.9", "pair_quantile must be one of the quantiles"),
    ("screening_entries = [[0, 0], [6, 6]]", "screening_entries = [[0, 0]]", "screening_entries must list"),
    ("delay_rule_bound_ps = 0.1", "delay_rule_bound_ps = 0", "delay_rule_bound_ps must be a positive figure"),
    ('method = "cpe"', 'method = "mean"', "method must be normal or cpe"),
    ("samples = 50", "samples = 0", "samples must be a count of 1 or more"),
    ("entries = [[5, 1]]", "entries = [5, 1]", "entries must list"),
    ("ks_level = 0.01", "ks_level = 1.0", "ks_level must be a level"),
    ("seed = 70", "seed = 70\nlevel = 2", r"\[montecarlo\]: unknown key level"),
    ('[direct]\nconfiguration = "configs/gated-idle.toml"', '[direct]', r"\[direct\]: missing key configuration"),
    ('methods = ["mean", "normal", "cpe"]', 'methods = ["mean", "mean"]', "methods must list some of"),
    ('methods = ["mean", "normal", "cpe"]', 'methods = ["nokit"]', "methods must list some of"),
    ('[views.left_out]\n', '[views.left_out]\ngated-idle = "cell_rise"\n',
     "left_out must give, per ageing configuration"),
    ('methods = ["normal", "cpe"]', 'methods = ["mean"]', "methods must list normal, cpe or both"),
    ("entry = [5, 1]", "entry = [5]", "entry must be a"),
    ("draws = 3", "draws = 0", "draws must be a count"),
    ('view = "late", table = "setup_fall"}', 'view = "middle", table = "setup_fall"}', "its view late or early"),
    ('view = "late", table = "setup_fall"}', 'view = "late"}', "fault must give configuration"),
    ('configurations = ["configs/gated-idle.toml"]\nmethods = ["normal"', 'configurations = []\nmethods = ["normal"',
     r"\[quantile_rank\]: configurations must list"),
])
def test_bad_config(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(FlowError, match=message):
        flowconfig.load(write(tmp_path, TEXT.replace(old, new)))


def test_missing_config(tmp_path):
    with pytest.raises(FlowError, match="configuration not found"):
        flowconfig.load(tmp_path / "nokit.toml")
