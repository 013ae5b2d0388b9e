import pytest

from ilex import FlowError, kit, wrap

CELL = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture
def cell(kit_available):
    return kit.cell_netlist(kit.expand("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"), CELL)


def test_wrapped_signs(cell):
    text = wrap.wrapped(cell)
    # nFET M0: the source lowers the gate it sees; pFET M12: raises it
    assert "Vbti_M0 N_M0_g N_M0_g_bti_M0 dc {1*dvth_m0}" in text
    assert "NM0 VSS N_M0_g_bti_M0 N_M0_s VSS nmos_rvt l=2e-08 nfin=2" in text
    assert "Vbti_M12 N_M12_g N_M12_g_bti_M12 dc {-1*dvth_m12}" in text
    assert text.count("Vbti_") == 24
    assert f".subckt {CELL} VSS VDD CLK D QN dvth_m0=0" in text


def test_plain_has_no_wrapper(cell):
    text = wrap.plain(cell)
    assert "Vbti_" not in text and "NM23 N_M23_d N_M23_g VDD VDD pmos_rvt l=2e-08 nfin=3" in text


def test_instance_parameters(cell):
    words = wrap.instance_parameters(cell, wrap.uniform(cell, "p", 0.05))
    assert words.count("=0.05") == 12 and "dvth_m12=0.05" in words and "dvth_m0" not in words
    with pytest.raises(FlowError, match="no device M99"):
        wrap.instance_parameters(cell, {"M99": 0.01})
    with pytest.raises(FlowError, match="NaN"):
        wrap.instance_parameters(cell, {"M0": float("nan")})
    with pytest.raises(FlowError, match="neither n nor p"):
        wrap.uniform(cell, "x", 0.01)


CARDS = """* models
.model nmos_rvt bsimcmg_va type = 1
+dvtshift= 0               qmfactor= 2.5
.model pmos_rvt bsimcmg_va type = -1
+dvtshift= 0               qmfactor= 0
"""


def test_dvtshift_card():
    text = wrap.model_card_with_dvtshift(CARDS, "pmos_rvt", 0.05)
    assert "+dvtshift= 0.05 " in text.split(".model pmos_rvt")[1]
    assert "+dvtshift= 0 " in text.split(".model pmos_rvt")[0]
    with pytest.raises(FlowError, match="no card nokit_rvt"):
        wrap.model_card_with_dvtshift(CARDS, "nokit_rvt", 0.05)
    with pytest.raises(FlowError, match="0 dvtshift entries"):
        wrap.model_card_with_dvtshift(CARDS.replace("dvtshift", "other"), "pmos_rvt", 0.05)
