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


def test_by_corner_spans_each_corner():
    lines = results.by_corner(CASES / "disc", CASES / "disc.toml")
    assert lines[0].startswith("| Row | Unit | tt | ss_cold | ff_hot |")
    assert lines[2] == "| Disc alone, 20 mV step |  | 14.2 | 21.3 | 12.1 to 13 | extracted disc |"


def test_by_corner_garbled_value_fails(tmp_path):
    run = tmp_path / "disc"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "disc.spice").write_text("")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlatency,tt,fast,ns,extracted\n")
    with pytest.raises(results.ResultsError):
        results.by_corner(run, CASES / "disc.toml")


def test_datasheet_block_replaced(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{results.DATASHEET_START} written by make -->\nold\n{results.DATASHEET_END}\n\nTail\n")
    results.write_block(sheet, ["| new |"], "run X")
    text = sheet.read_text()
    assert "old" not in text and "| new |" in text and "Run: run X." in text
    assert text.startswith("# Sheet") and text.endswith("Tail\n")


def test_datasheet_without_block_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    with pytest.raises(results.ResultsError):
        results.write_block(sheet, ["| new |"], "run X")


def test_model_and_logic_rows_name_their_source():
    config = {"benches": [{"name": "logic"}, {"name": "model", "cell": ["csa", "bias"]}], "cells": ["csa", "bias"]}
    logic = results.netlist_of({"figure": "logic.failures"}, config, {"csa"}, {"bias"})
    model = results.netlist_of({"figure": "model.code_error_lsb"}, config, {"csa"}, {"bias"})
    assert logic == "control logic and model"
    assert model == "model against extracted csa; schematic bias"


def trim_values(tmp_path, records):
    run = tmp_path / "olepad"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},mV,extracted\n" for row, where, value in records))
    return run


def test_trim_margin_takes_the_least_reach_and_largest_error(tmp_path):
    run = trim_values(tmp_path, [
        ("trim_range_below", "tt", 42.0), ("trim_range_below", "ss_cold", 41.0),
        ("trim_range_above", "ff_hot", 43.0), ("untrimmed_spread", '"ss_cold vdd=1.62, sigma of 2 samples"', 10.25),
        ("untrimmed_spread", '"ff_hot vdd=1.62, sigma of 2 samples"', 8.2),
        ("untrimmed_error", "ss_cold vdd=1.62 sample 1", 12.0), ("untrimmed_error", "ss_cold vdd=1.62 sample 2", -30.5),
        ("untrimmed_error", "ff_hot vdd=1.62 sample 1", 20.0)])
    text = results.trim_margin(run)
    assert "41 mV" in text and "4.00 sigma at ss_cold and 5.00 sigma at ff_hot" in text
    assert "largest untrimmed error of the 3 samples is -30.5 mV (row untrimmed_error)." in text


def test_trim_margin_names_an_error_beyond_the_reach(tmp_path):
    run = trim_values(tmp_path, [
        ("trim_range_below", "ss_cold", 41.0), ("trim_range_above", "ss_cold", 43.0),
        ("untrimmed_spread", '"ss_cold vdd=1.62, sigma of 2 samples"', 14.0),
        ("untrimmed_error", "ss_cold vdd=1.62 sample 1", -48.6), ("untrimmed_error", "ss_cold vdd=1.62 sample 2", 3.0)])
    assert results.trim_margin(run).endswith("is -48.6 mV (row untrimmed_error), beyond that reach.")


def test_trim_margin_without_its_rows_fails(tmp_path):
    run = trim_values(tmp_path, [("trim_range_below", "tt", 42.0), ("untrimmed_spread", "ss_cold", 10.0)])
    with pytest.raises(results.ResultsError):
        results.trim_margin(run)
