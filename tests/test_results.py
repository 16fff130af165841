"""Results tables"""

from pathlib import Path

import pytest

from olepad import results

CASES = Path(__file__).parent / "cases" / "results"


def test_section_names_verdict_area_and_netlist():
    lines = results.section("disc", CASES / "disc", CASES / "disc.toml")
    assert "ended PASS." in lines[2]
    assert "(disc.area_um2) is 5100.7 um2" in lines[3]
    assert lines[5].endswith(" Netlist |")
    assert lines[7].endswith("| extracted disc |")


def test_unknown_row_fails(tmp_path):
    config = tmp_path / "disc.toml"
    config.write_text((CASES / "disc.toml").read_text().replace("Disc alone, 20 mV step", "Something else"))
    with pytest.raises(results.ResultsError):
        results.section("disc", CASES / "disc", config)


def test_missing_run_fails():
    with pytest.raises(results.ResultsError):
        results.section("csa", CASES / "csa", CASES / "disc.toml")
