import re

import pytest

from ilex import FlowError, kit, spice

LOG = """
delay_rise          =  6.438460e-11 targ=  5.2e-10 trig=  4.5e-10
slew_rise           =  3.811660e-11 targ=  1.0e-10 trig=  1.0e-10
Error: measure  slew_fall  trig(TARG) : out of interval
 .meas tran slew_fall trig v(qn) val=0.63 fall=1 td=1e-09 targ v(qn) val=0.07 fall=1 td=1e-09 failed!
after_fall          =  nan
"""


def test_measures():
    values, failed = spice.measures(LOG)
    assert values == {"delay_rise": 6.43846e-11, "slew_rise": 3.81166e-11}
    assert set(failed) == {"slew_fall", "after_fall"}
    assert spice.errors(LOG) == []


def test_result_get():
    values, failed = spice.measures(LOG)
    result = spice.Result("deck.sp", LOG, values, failed)
    assert result.get("DELAY_RISE") == 6.43846e-11
    with pytest.raises(FlowError, match="measure slew_fall failed in deck.sp"):
        result.get("slew_fall")
    with pytest.raises(FlowError, match="measure absent failed"):
        result.get("absent")


def test_errors():
    log = "Note: fine\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nError: unknown subckt: x1\n"
    assert len(spice.errors(log)) == 2


def test_render_placeholders():
    values = {"title": "t", "models": "m", "netlist": "n", "temp": "25", "options": "", "vdd": "0.7",
              "sources": "", "ports": "", "cell": "c", "shifts": "", "output": "y", "load": "1f",
              "step": "1p", "stop": "1n", "max_step": "1p", "measures": ""}
    assert "* t\n" in spice.render("delay.sp", values)
    with pytest.raises(FlowError, match=r"\['load'\] have no value"):
        spice.render("delay.sp", {key: value for key, value in values.items() if key != "load"})
    with pytest.raises(FlowError, match=r"values \['extra'\] have no placeholder"):
        spice.render("delay.sp", dict(values, extra="x"))


def filled(template):
    """Every placeholder of a template and of the common bench part, each filled with its own name."""
    text = (spice.DECKS / "bench.sp").read_text() + (spice.DECKS / template).read_text()
    return {name: f"<{name}>" for name in re.findall(r"@(\w+)@", text)}


@pytest.mark.parametrize("template", ["delay.sp", "capacitance.sp", "constraint.sp", "stress.sp"])
def test_render_common_opening(template):
    values = filled(template)
    opening = spice.render("bench.sp", {name: values[name] for name in filled("bench.sp")})
    deck = spice.render(template, values)
    assert deck.startswith(opening)
    assert deck.splitlines()[0] == "* <title>"
    assert "#start" not in deck


def test_render_composed_refusals():
    values = filled("stress.sp")
    with pytest.raises(FlowError, match=r"stress.sp: placeholders \['vdd'\] have no value"):
        spice.render("stress.sp", {key: value for key, value in values.items() if key != "vdd"})
    with pytest.raises(FlowError, match=r"values \['load'\] have no placeholder"):
        spice.render("stress.sp", dict(values, load="1f"))


def test_render_missing_common_part(tmp_path, monkeypatch):
    (tmp_path / "odd.sp").write_text("#start nothere.sp\n.end\n")
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    with pytest.raises(FlowError, match="deck odd.sp: common part nothere.sp not found"):
        spice.render("odd.sp", {})


def test_ngspice_error(tmp_path, kit_available):
    deck = f"""* a deck that names a model the kit does not have
.include "{kit.expand('$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm')}"
vdd vdd 0 0.7
N1 y vdd 0 0 nokit_rvt l=2e-08 nfin=1
.tran 1p 10p
.end
"""
    with pytest.raises(FlowError, match="ngspice failed on .*deck.sp"):
        spice.run(deck, tmp_path, kit.expand("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
    assert (tmp_path / "deck.log").exists()


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match="ngspice not found on PATH"):
        spice.run("* empty\n.end\n", tmp_path, "none.osdi")


def fails_on_odd(folder, number):
    if number % 2:
        raise FlowError(f"odd {number} in {folder}")
    return number * 10


def test_run_all_keeps_going(tmp_path):
    results = spice.run_all([(fails_on_odd, (n,)) for n in range(4)], tmp_path / "runs", 2)
    assert [value for value, _, _ in results] == [0, None, 20, None]
    assert "odd 1 in" in results[1][1] and "failed/1" in results[1][1]
    assert results[0][1] is None
