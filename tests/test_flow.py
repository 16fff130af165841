"""Tests of the flow report readers."""

from pathlib import Path

import pytest

from olepad import flow

CASES = Path(__file__).parent / "cases"


def test_corner_slacks_keep_corner_and_sign():
    print("fast hold is the only negative slack")
    found = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert found[("slow", "setup")] == pytest.approx(58.34)
    assert found[("slow", "hold")] == pytest.approx(0.79)
    assert found[("fast", "setup")] == pytest.approx(59.4127)
    assert found[("fast", "hold")] == pytest.approx(-0.1082)


def test_a_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks((CASES / "flow_corners_short.rpt").read_text())


def test_a_garbled_corner_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("corner slow setup slack MET paths 2\n")


def test_derate_is_the_lesser_side():
    print("4 % early and 5 % late, then 6 % early and 5 % late")
    assert flow.derate_pct((CASES / "flow_final.sdc").read_text()) == pytest.approx(4.0)
    text = "set_timing_derate -early 0.94\nset_timing_derate -late 1.05\n"
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_a_one_sided_or_qualified_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n")


def test_metrics_are_read_as_counts():
    path = CASES / "flow_route.json"
    assert flow.metric(path, "detailedroute__route__drc_errors") == 2
    with pytest.raises(flow.FlowError):
        flow.metric(path, "detailedroute__antenna__violating__pins")
    with pytest.raises(flow.FlowError):
        flow.metric(path, "detailedroute__flow__errors__count")
    with pytest.raises(flow.FlowError):
        flow.metric(CASES / "no_such.json", "detailedroute__route__drc_errors")


def test_drc_markers_are_counted_and_a_cut_report_fails():
    assert flow.drc_count(CASES / "flow_drc.lyrdb") == 2
    with pytest.raises(flow.FlowError):
        flow.drc_count(CASES / "flow_drc_truncated.lyrdb")


def test_the_drc_deck_is_copied_on_one_thread(tmp_path):
    print("one thread setting is replaced, none or two fail")
    deck = tmp_path / "home" / flow.DRC_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("deep\nthreads(4)\nverbose(true)\n")
    copy = flow.single_thread_deck(tmp_path / "home", tmp_path)
    assert copy.read_text() == "deep\nthreads(1)\nverbose(true)\n"
    for text in ("deep\n", "threads(4)\nthreads(2)\n"):
        deck.write_text(text)
        with pytest.raises(flow.FlowError):
            flow.single_thread_deck(tmp_path / "home", tmp_path)
