"""Tests of the channel bench's readers and choosers."""

import numpy as np
import pytest

from olepad import calibration, conversion
from olepad.channel import (OVERLOAD_ELECTRONS, OVERLOAD_GAP, Plan, overload_after, read_conversions, recovery_error,
                            refs_for)
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, read_wrdata

VDDD = 1.8


def strobe_waves(codes, period=200e-9):
    """Valid strobes of one period each, holding a code, a period apart."""
    time = np.arange(0, (2 * len(codes) + 2) * period, 1e-9)
    waves = {"time": time, "v(valid)": np.zeros_like(time)}
    for bit in range(8):
        waves[f"v(code{bit})"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        window = (time >= (2 * index + 1) * period) & (time < (2 * index + 2) * period)
        waves["v(valid)"][window] = VDDD
        for bit in range(8):
            if code >> bit & 1:
                waves[f"v(code{bit})"][time >= (2 * index + 1) * period - 20e-9] = VDDD
                waves[f"v(code{bit})"][time >= (2 * index + 2) * period + 20e-9] = 0
    return waves


def test_conversions_read_codes_in_order():
    print("reading three strobes")
    found = conversion.conversions(strobe_waves([31, 200, 1]), VDDD)
    assert [code for _, code in found] == [31, 200, 1]
    assert found[0][0] == pytest.approx(200e-9, abs=2e-9)


def test_unfinished_strobe_fails():
    waves = strobe_waves([5])
    waves["v(valid)"][-300:] = VDDD
    with pytest.raises(WaveformError):
        conversion.conversions(waves, VDDD)


def test_truncated_and_garbled_waveforms_fail():
    for name in ("truncated_waves.txt", "garbled_waves.txt", "missing_waves.txt"):
        print(f"reading {name}")
        with pytest.raises(WaveformError):
            read_wrdata(f"tests/cases/{name}")


def test_gain_nearest_target():
    readings = {0: (30, 80), 1: (30, 71), 2: (30, 66), 3: (31, 62)}
    assert calibration.choose_gain(readings) == 1


def test_clipped_readings_never_chosen_in_either_order():
    high_first = {0: (30, 255), 1: (30, 75)}
    high_last = {0: (30, 75), 1: (30, 255)}
    assert calibration.choose_gain(high_first) == 1
    assert calibration.choose_gain(high_last) == 0
    assert calibration.choose_gain({0: (0, 40), 1: (30, 60)}) == 1


def test_all_clipped_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_gain({gain: (30, 255) for gain in range(8)})
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_gain({})


def test_recovery_takes_the_worse_pair_in_either_order():
    assert recovery_error((30, 60), (31, 57)) == 3
    assert recovery_error((30, 60), (27, 61)) == 3
    assert recovery_error((30, 60), (30, 60)) == 0
    assert recovery_error((30, 60), (None, 60)) is None


def test_references_follow_the_baseline():
    refs = refs_for(0.45)
    assert refs["vthr"] == pytest.approx(0.470)
    assert refs["vped"] == pytest.approx(0.410)
    assert refs["vrefh"] - refs["vped"] == pytest.approx(0.512)


def test_plan_windows_follow_each_other():
    plan = Plan(14)
    plan.hit("full_scale", 118000)
    plan.pedestal("pedestal", 3)
    plan.hit("signal", 15000)
    windows = plan.windows
    for earlier, later in zip(windows, windows[1:]):
        assert later["start"] >= earlier["stop"]
    assert windows[0]["charge"] == pytest.approx(100e-9 + 18 * 200e-9 + 5e-9)
    assert len(plan.ext) == 2


def test_plan_waits_for_the_repeated_reset_after_a_large_hit():
    large, small = Plan(14), Plan(14)
    large.hit("full_scale", 118000)
    small.hit("signal", 15000)
    assert large.release - small.release == 2


def test_gain_changes_inside_the_wide_step_of_each_reset():
    print("a 20,000 e- hit just after edge 30 is released at edge 43, its wide step in cycle 42")
    plan = Plan(14)
    plan.pedestal("pedestal", 3)
    plan.hit("calibration", 20000)
    assert plan.windows[-1]["charge"] == pytest.approx(rising_edge(30) + 5e-9)
    plan.set_gain(5)
    moment, code = plan.gain[0]
    assert code == 5
    assert rising_edge(42) < moment < rising_edge(42) + 100e-9


def test_hit_after_an_overload_lands_thirty_cycles_after_it():
    plan = Plan(14)
    plan.hit("overload", OVERLOAD_ELECTRONS)
    plan.hit("after_overload", 15000, after=overload_after())
    first, second = (window["charge"] for window in plan.windows)
    assert (second - first) / 200e-9 == pytest.approx(OVERLOAD_GAP)
    assert plan.windows[1]["start"] == plan.windows[0]["stop"]


def test_hit_reads_the_strobe_after_its_charge():
    print("a conversion with no charge, then the hit's own, in one window")
    waves = strobe_waves([29, 45])
    waves["v(hit)"] = np.zeros_like(waves["time"])
    waves["v(xch.smpt)"] = np.zeros_like(waves["time"])
    waves["v(hit)"][(waves["time"] > 500e-9) & (waves["time"] < 520e-9)] = VDDD
    plan = Plan(0)
    plan.windows.append({"label": "after_overload", "start": 0.0, "stop": 1.5e-6, "charge": 450e-9, "edge": 2})
    entry = read_conversions(waves, plan, VDDD)["after_overload"]
    assert (entry["code"], entry["strobes"]) == (45, 2)
