from pathlib import Path

import pytest

from ilex import FlowError, pending

ROOT = Path(__file__).parent.parent

TEXT = """\
# Unmet figures of the study.

ilex:cell:INVx1_ASAP7_75t_R       not built yet: combinational arcs
  # an indented comment
ilex:surrogate:cell_rise          miss: 0.7 ps worst against 0.02 ps at the unseen entries
other:rule:R3                     waived by the flow team
ilex:signoff:header               tool: signoff reads the header only
"""


def test_rows_of_each_kind_pass():
    expected = [("ilex:cell:INVx1_ASAP7_75t_R", "not built yet: combinational arcs"),
                ("ilex:surrogate:cell_rise", "miss: 0.7 ps worst against 0.02 ps at the unseen entries"),
                ("ilex:signoff:header", "tool: signoff reads the header only")]
    assert pending.rows(TEXT) == expected
    assert pending.check(TEXT) == expected


def test_rows_of_other_keys_are_not_checked():
    assert pending.check("other:rule:R3    no kind at all, not run in CI\n") == []


@pytest.mark.parametrize("reason", [
    "model misses the shift gate",
    "Miss: capital kind",
    "not built yet no colon",
    "built: everything",
])
def test_unknown_kind_fails(reason):
    with pytest.raises(FlowError, match="must start with one of"):
        pending.check(TEXT + f"ilex:surrogate:hold_fall    {reason}\n")


@pytest.mark.parametrize("reason", [
    "miss: the fit is not run in CI",
    "tool: the check is NOT RUN IN ci, because it is slow",
    "not built yet: training is not simulated in CI",
    "miss: the gate is not checked\tin CI",
])
def test_a_check_outside_ci_fails(reason):
    with pytest.raises(FlowError, match="ilex:surrogate:in-ci says that a check is not run in CI"):
        pending.check(TEXT + f"ilex:surrogate:in-ci    {reason}\n")


def test_a_row_that_only_mentions_ci_passes():
    assert pending.check("ilex:ci:runner    tool: signoff's copy in CI reads no moment tables\n")[0][0] == "ilex:ci:runner"


@pytest.mark.parametrize("reason", ["miss: the check is not in CI", "miss: the check runs outside CI",
                                    "miss: the check is skipped in CI"])
def test_other_wordings_of_a_check_outside_ci_fail(reason):
    with pytest.raises(FlowError, match="not run in CI"):
        pending.check(f"ilex:surrogate:x:cell_rise    {reason}\n")


@pytest.mark.parametrize("line", ["ilex:cell:INVx1_ASAP7_75t_R", "ilex:cell:INVx1_ASAP7_75t_R   ", "other:rule:R3"])
def test_a_key_with_no_reason_fails(line):
    with pytest.raises(FlowError, match="line 8: .* has a key but no reason"):
        pending.check(TEXT + line + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        pending.check_file(tmp_path / "pending")


def test_file_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(TEXT)
    assert len(pending.check_file(path)) == 3


def test_committed_pending_passes():
    assert pending.check_file(ROOT / "signoff" / "pending")
