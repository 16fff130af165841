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


def test_ports_are_read_in_order_with_their_widths():
    found = reset.ports((CASES / "reset_header.sv").read_text())
    assert found == [("input", 1, "clk"), ("input", 1, "rst_n"), ("input", 3, "mode"),
                     ("input", 1, "hit"), ("output", 1, "csa_settle"), ("output", 8, "code")]
    print("four data input bits give 2 * 16 + 1 cases")
    assert reset.case_count(found) == 33


def test_the_harness_drives_every_input_and_checks_every_output():
    text = reset.harness(reset.ports((CASES / "reset_header.sv").read_text()))
    assert "localparam int INPUTS = 4;" in text
    assert "{mode, hit} = value;" in text
    assert 'look(label, "csa_settle", csa_settle, 1);' in text
    assert 'look(label, "code", code, 8);' in text
    assert "clk}" not in text and "rst_n}" not in text


def test_an_unreadable_or_incomplete_header_fails():
    with pytest.raises(reset.ResetError):
        reset.ports((CASES / "reset_header_garbled.sv").read_text())
    text = (CASES / "reset_header.sv").read_text().replace("rst_n", "reset_n")
    with pytest.raises(reset.ResetError):
        reset.ports(text)
    with pytest.raises(reset.ResetError):
        reset.ports("module other (\n    input logic clk\n);\n")
