"""Crossings report parser"""

from pathlib import Path

import pytest

from olepad import crossings

CASES = Path(__file__).parent / "cases"


def test_rows_met_and_missed():
    rows = crossings.parse((CASES / "crossings_sim.txt").read_text())
    assert [row[0] for row in rows] == ["sar_wrong_decisions", "sar_decision_ns", "sar_offset_mv"]
    assert [row[1] for row in rows] == ["missed", "met", "met"]
    assert rows[0][2] == "2 decisions (at most 0)"


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        crossings.parse("row sar_decision_ns 1.365 ns\n")


def test_count_of_misses(tmp_path):
    rows = crossings.parse((CASES / "crossings_sim.txt").read_text())
    corner = {"name": "fast_hot_low_supply", "process": "ff", "temp": 85, "vdd": 1.62}
    results = [("sar", "fast_hot_low_supply", rows, ""), ("latency", "fast_hot_low_supply", None, "no row printed")]
    out = tmp_path / "crossings.rst"
    assert crossings.write(results, [corner], out) == 2
    assert "no row printed" in out.read_text()
