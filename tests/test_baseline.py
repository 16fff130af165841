"""Hold baseline extractor."""

from pathlib import Path

import pytest

from olepad.baseline import baseline_figures
from olepad.csabench import BenchError, boost_cell
from olepad.waveform import WaveformError

CASE = Path(__file__).parent / "cases" / "baseline_release.txt"
VDD = 1.8


def test_known_release():
    print("checking the baseline, the release step and the boost window of a known release")
    figures = baseline_figures(CASE, VDD)
    assert figures["hold_baseline_mv"] == pytest.approx(500.0, abs=0.01)
    assert figures["in_wide_mv"] == pytest.approx(480.0, abs=0.01)
    assert figures["in_hold_mv"] == pytest.approx(481.0, abs=0.01)
    assert figures["release_step_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["out_soft_mv"] == pytest.approx(450.0, abs=0.01)
    assert figures["boost_ns"] == pytest.approx(60.0, abs=0.1)
    assert figures["boost_to_release_ns"] == pytest.approx(39.5, abs=0.1)


def test_boost_that_never_ends_fails(tmp_path):
    print("checking that a boost window left open is refused")
    lines = CASE.read_text().splitlines()
    stuck = lines[:1] + [" ".join(fields[:3] + ["1.8" if float(fields[0]) > 3.0005e-6 else fields[3]])
                         for fields in map(str.split, lines[1:])]
    path = tmp_path / "stuck.txt"
    path.write_text("\n".join(stuck) + "\n")
    with pytest.raises(BenchError):
        baseline_figures(path, VDD)


def test_truncated_and_garbled_runs_fail(tmp_path):
    print("checking that a truncated or garbled run fails")
    lines = CASE.read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(WaveformError):
        baseline_figures(truncated, VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:8] + [lines[8].replace("e-", "x-", 1)] + lines[9:]) + "\n")
    with pytest.raises(WaveformError):
        baseline_figures(garbled, VDD)
    with pytest.raises(WaveformError):
        baseline_figures(tmp_path / "missing.txt", VDD)


PROBE = """.subckt csa_probe vdda vssa ib in out rst soft g0 g1 g2 probe_gate
XMDLP rdl rst vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMDLN rdx rst vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMR out rst in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends csa_probe
"""


def test_boost_cell_holds_the_window_open():
    print("checking the held-open boost cell")
    text = boost_cell(PROBE)
    assert text.startswith(".subckt csa_boost ")
    assert "XMDLP rdl vssa vdda vdda" in text
    assert "XMDLN boost_delay_open rst vssa" in text
    assert "XMR out rst in vssa" in text
    assert ".ends csa_boost" in text
    with pytest.raises(BenchError):
        boost_cell(PROBE.replace("XMDLN rdx", "XMDLN rdy"))


def test_boost_cell_of_an_extracted_netlist():
    print("checking the held-open boost cell with renumbered devices and swapped ends")
    extracted = (PROBE.replace("XMDLP rdl rst vdda", "X7 vdda rst rdl")
                 .replace("XMDLN rdx rst vssa", "X3 vssa rst rdx"))
    text = boost_cell(extracted)
    assert "X7 vdda vssa rdl vdda" in text
    assert "X3 vssa rst boost_delay_open vssa" in text
    assert "XMR out rst in vssa" in text
