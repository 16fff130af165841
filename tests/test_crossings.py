"""Crossings report"""

from pathlib import Path

import pytest

from olepad import crossings

CASES = Path(__file__).parent / "cases"
CORNERS = [{"name": "slow_cold", "process": "ss", "temp": 0, "vdd": 1.62},
           {"name": "fast_hot_low_supply", "process": "ff", "temp": 85, "vdd": 1.62}]


def test_rows_met_and_missed():
    rows = crossings.parse((CASES / "crossings_sim.txt").read_text())
    assert [row["row"] for row in rows] == ["sar_wrong_decisions", "sar_decision_ns", "csa_bias_drift"]
    assert [row["verdict"] for row in rows] == ["missed", "met", "met"]
    assert rows[0]["worst"] == "2 decisions (at most 0)"
    assert rows[0]["corner"] == "fast_hot_low_supply"
    assert rows[0]["spread"] == "2 values from 0 to 2, 1 outside"
    assert rows[2]["corner"] == "slow_cold temp=85"


def test_garbled_row_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("row sar_decision_ns 1.365 ns\n")


def test_missing_corner_and_log_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "LOGS", tmp_path)
    text = (CASES / "crossings_sim.txt").read_text()
    (tmp_path / "sar.log").write_text(text)
    (tmp_path / "latency.log").write_text(text.replace("sar slow_cold", "sar elsewhere"))
    found = {bench: (rows, error) for bench, rows, error in crossings.results(["sar", "latency", "noise"],
                                                                             ["slow_cold", "fast_hot_low_supply"])}
    assert found["sar"][1] == ""
    assert found["latency"][0] is None
    assert found["noise"] == (None, "no log")
    out = tmp_path / "crossings.rst"
    assert crossings.write(list(zip(["sar", "noise"], [found["sar"][0], None], ["", "no log"])), CORNERS, out) == 2
    assert "no log" in out.read_text()
