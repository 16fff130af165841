"""Hold baseline extractor."""

from pathlib import Path

import pytest

from olepad.baseline import baseline_figures
from olepad.csabench import BenchError
from olepad.waveform import WaveformError

CASE = Path(__file__).parent / "cases" / "baseline_release.txt"
VDD = VDDD = 1.8


def test_known_release():
    print("checking the baseline, the release step and the wide switch delay of a known release")
    figures = baseline_figures(CASE, VDD, VDDD)
    assert figures["hold_baseline_mv"] == pytest.approx(500.0, abs=0.01)
    assert figures["in_wide_mv"] == pytest.approx(480.0, abs=0.01)
    assert figures["in_hold_mv"] == pytest.approx(481.0, abs=0.01)
    assert figures["release_step_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["out_soft_mv"] == pytest.approx(450.0, abs=0.01)
    assert figures["wide_switch_delay_ns"] == pytest.approx(25.0, abs=0.1)


def test_gate_falling_before_its_command_fails(tmp_path):
    print("checking that a wide switch opening before rst falls is refused")
    lines = CASE.read_text().splitlines()
    swapped = lines[:1] + [" ".join(fields[:3] + [fields[4], fields[3]])
                           for fields in map(str.split, lines[1:])]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(BenchError):
        baseline_figures(path, VDD, VDDD)


def test_truncated_and_garbled_runs_fail(tmp_path):
    print("checking that a truncated or garbled run fails")
    lines = CASE.read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(WaveformError):
        baseline_figures(truncated, VDD, VDDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:8] + [lines[8].replace("e-", "x-", 1)] + lines[9:]) + "\n")
    with pytest.raises(WaveformError):
        baseline_figures(garbled, VDD, VDDD)
    with pytest.raises(WaveformError):
        baseline_figures(tmp_path / "missing.txt", VDD, VDDD)
