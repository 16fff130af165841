"""Tests of the reset test's log reader."""

from pathlib import Path

import pytest

from olepad import reset

CASES = Path(__file__).parent / "cases"


def test_unknown_outputs_are_counted_once_each():
    print("code unknown in two cases and busy floating in one")
    found = reset.unknown_outputs((CASES / "reset_unknown.log").read_text(), cases=2)
    assert sorted(found) == ["busy", "code"]
    assert found["busy"] == [("case1", 3200000, 0, "z")]
    assert len(found["code"]) == 3


def test_a_clean_log_has_no_unknown_output():
    log = "case0: inputs xxxx in reset, 0000 after, clock unknown\nchecked 1 cases, 28 samples\n"
    assert reset.unknown_outputs(log, cases=1) == {}


def test_a_run_cut_short_fails():
    print("no summary line, and a summary with too few cases")
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs((CASES / "reset_truncated.log").read_text(), cases=2)
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs((CASES / "reset_unknown.log").read_text(), cases=33)


def test_a_garbled_report_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs((CASES / "reset_garbled.log").read_text(), cases=1)
