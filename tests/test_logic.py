"""Tests of the logic bench's log reader."""

from pathlib import Path

import pytest

from olepad import logic

CASES = Path(__file__).parent / "cases"


def test_failures_and_totals_are_read():
    print("a lost hit and a hit converted before arm")
    failures, totals = logic.read_log((CASES / "logic_failing.log").read_text(), cases=4440)
    assert failures == [("hit1234_12343.3ns", "0 strobes where one is due"),
                        ("before_arm410_4100.0ns", "1 strobes where none is due")]
    assert totals == {"cases": 4440, "failures": 2, "due": 3146, "none_due": 774, "races": 1,
                      "dead_ns": 600}


def test_a_short_run_fails():
    print("no summary, and a summary with other case counts")
    with pytest.raises(logic.LogicError):
        logic.read_log((CASES / "logic_truncated.log").read_text(), cases=4440)
    with pytest.raises(logic.LogicError):
        logic.read_log((CASES / "logic_failing.log").read_text(), cases=4441)


def test_a_garbled_failure_or_a_miscount_fails():
    with pytest.raises(logic.LogicError):
        logic.read_log((CASES / "logic_garbled.log").read_text(), cases=4440)
    text = (CASES / "logic_failing.log").read_text().replace("2 failures, 3146", "3 failures, 3146")
    with pytest.raises(logic.LogicError):
        logic.read_log(text, cases=4440)
