"""Results tables"""

from pathlib import Path

import pytest

from olepad import results

CASES = Path(__file__).parent / "cases" / "results"


def test_section_names_verdict_and_area():
    lines = results.section("disc", CASES / "disc")
    assert "ended PASS." in lines[2]
    assert "(disc.area_um2) is 5100.7 um2" in lines[3]
    assert any("met on the extracted layout" in line for line in lines)


def test_missing_run_fails():
    with pytest.raises(results.ResultsError):
        results.section("csa", CASES / "csa")
