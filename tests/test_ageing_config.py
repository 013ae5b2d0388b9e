import pytest

from ilex import FlowError
from ilex.ageing import configuration
from conftest import ROOT

TEXT = (ROOT / "configs" / "gated-idle.toml").read_text()


def write(tmp_path, text, name="gated-idle"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_both_configurations_load():
    for name in ("ten-year-always-on", "gated-idle"):
        ageing = configuration.load(ROOT / "configs" / f"{name}.toml")
        assert ageing.name == name and ageing.defects["p"].tinv == pytest.approx(1.3)
    gated = configuration.load(ROOT / "configs" / "gated-idle.toml")
    assert [phase.enable for phase in gated.phases] == [True, False]
    assert gated.phases[0].kelvin == pytest.approx(378.15)


@pytest.mark.parametrize("old, new, message", [
    ("seed = 8", "seed = 8\nmargin = 1", r"\[study\]: unknown key margin"),
    ("quantile = 0.99865\n", "", r"\[study\]: missing key quantile"),
    ('name = "active"\nseconds = 3600.0', 'name = "active"\nseconds = -1e-9', r"phases.1\]: seconds is -1e-09"),
    ("density = 0.00435", "density = -1e-12", r"\[defects.n\]: density is -1e-12"),
    ("tinv = 1.3\n\n[defects.n]", "tinv = 0\n\n[defects.n]", r"\[defects.p\]: tinv is 0"),
    ("tinv = 1.3\n\n[defects.n]", "tinv = -1.3\n\n[defects.n]", r"\[defects.p\]: tinv is -1.3"),
    ("clock_duty = 0.5\ndata_activity = 0.5\nenable = true",
     "clock_duty = 1.000000001\ndata_activity = 0.5\nenable = true", r"phases.1\]: clock_duty is 1.000000001, outside"),
    ("clock_duty = 0.5\ndata_activity = 0.5\nenable = false",
     "clock_duty = -1e-9\ndata_activity = 0.5\nenable = false", r"phases.2\]: clock_duty is -1e-09, outside"),
    ("data_activity = 0.5\nenable = false", "data_activity = 1.5\nenable = false", r"data_activity is 1.5, outside"),
    ("eta_area = 6440.0\ntinv = 1.3\n\n[defects.n]", "eta_area = nan\ntinv = 1.3\n\n[defects.n]",
     r"\[defects.p\]: eta_area must be a finite number"),
    ("repeats = 3653", "repeats = 0", r"\[workload\]: repeats must be a whole number"),
    ("[0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0],", "[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],",
     r"cholesky row 4 has a diagonal of 0"),
    ("[2.0, 0.0, 0.0, 0.0, 3.5, 0.0, 0.0, 0.0],", "[2.0, 0.0, 0.0, 0.0, 3.5, 0.1, 0.0, 0.0],",
     r"cholesky row 5 has entries above the diagonal"),
    ("enable = false", 'enable = "no"', "enable must be true or false"),
    ('name = "gated"', 'name = "active"', "phases must have different names"),
    ('name = "gated-idle"', 'name = "nokit"', "name must be the file's own name"),
    ("cycles = 16", "cycles = 16.0", r"\[stress\]: cycles must be a whole number"),
])
def test_bad_configuration(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(FlowError, match=message):
        configuration.load(write(tmp_path, TEXT.replace(old, new, 1)))


@pytest.mark.parametrize("old, new", [
    ('name = "active"\nseconds = 3600.0', 'name = "active"\nseconds = 0.0'),
    ("density = 0.00435", "density = 0.0"),
    ("clock_duty = 0.5\ndata_activity = 0.5\nenable = true", "clock_duty = 1.0\ndata_activity = 0.0\nenable = true"),
    ("clock_duty = 0.5\ndata_activity = 0.5\nenable = false", "clock_duty = 0.0\ndata_activity = 1.0\nenable = false"),
])
def test_limits_themselves_pass(tmp_path, old, new):
    assert old in TEXT
    configuration.load(write(tmp_path, TEXT.replace(old, new, 1)))


def test_missing_or_garbled_file(tmp_path):
    with pytest.raises(FlowError, match="ageing configuration not found"):
        configuration.load(tmp_path / "nokit.toml")
    with pytest.raises(FlowError, match="gated-idle.toml"):
        configuration.load(write(tmp_path, TEXT.replace('name = "gated-idle"', 'name = "gated-idle')))
