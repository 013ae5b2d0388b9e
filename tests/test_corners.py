import copy

import pytest

from ilex import FlowError
from ilex.ageing import corners
from ilex.ageing.mean import ARCS


def record(corner, shift, change, cases=("held 0", "held 1")):
    devices = {"M0": {"shift_mv": shift, "polarity": "n", "nfin": 2},
               "M12": {"shift_mv": 2 * shift, "polarity": "p", "nfin": 2}}
    return {
        "cell": "DFFHQNx1_ASAP7_75t_R", "corner": corner,
        "configurations": {"gated-idle": {"cases": {
            case: {"devices": copy.deepcopy(devices),
                   "aged_minus_fresh_ps": {arc: change + number for number, arc in enumerate(ARCS)}}
            for case in cases}}},
        "reference": {"delay_entry": {"slew_ps": 20, "load_ff": 2.88},
                      "constraint_entry": {"constrained_ps": 20, "related_ps": 20, "load_ff": 0.72},
                      "fresh_ps": {arc: 50 + change + number for number, arc in enumerate(ARCS)}},
    }


def rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("| M") or line.startswith("| cell_rise")]


def test_every_corner_in_its_own_column():
    text = corners.compare({"tt": record("tt", 5.0, 1.0), "ss": record("ss", 7.5, 3.0)}, "a test")
    m0, m12, cell_rise = rows(text)
    # held 0 at tt, ss, then held 1 at tt, ss
    assert m0 == ["M0", "5.00", "7.50", "5.00", "7.50"]
    assert m12 == ["M12", "10.00", "15.00", "10.00", "15.00"]
    # fresh at tt, ss, then aged - fresh per held value and corner
    assert cell_rise == ["cell_rise", "51.000", "53.000", "+1.000", "+3.000", "+1.000", "+3.000"]
    assert "tt delays and slews at 20 ps and 2.88 fF" in text


def test_corner_order_follows_the_records():
    text = corners.compare({"ss": record("ss", 7.5, 3.0), "tt": record("tt", 5.0, 1.0)}, "a test")
    assert rows(text)[0] == ["M0", "7.50", "5.00", "7.50", "5.00"]


def test_one_corner_is_refused():
    with pytest.raises(FlowError, match="two corners or more"):
        corners.compare({"tt": record("tt", 5.0, 1.0)}, "a test")


@pytest.mark.parametrize("spoil, message", [
    (lambda found: found.update(cell="DFFHQNx3_ASAP7_75t_R"), "differ in their cell"),
    (lambda found: found.update(corner="tt"), "is that of 'tt'"),
    (lambda found: found["configurations"]["gated-idle"]["cases"].pop("held 1"), "cases of gated-idle"),
    (lambda found: found["configurations"]["gated-idle"]["cases"]["held 0"]["devices"].pop("M12"),
     "devices of gated-idle"),
    (lambda found: found["configurations"]["gated-idle"]["cases"]["held 1"]["aged_minus_fresh_ps"].update(
        hold_fall=None), "not a number"),
    (lambda found: found["reference"]["fresh_ps"].update(cell_fall="nan ps"), "not a number"),
])
def test_records_that_do_not_match(spoil, message):
    ss = record("ss", 7.5, 3.0)
    spoil(ss)
    with pytest.raises(FlowError, match=message):
        corners.compare({"tt": record("tt", 5.0, 1.0), "ss": ss}, "a test")
