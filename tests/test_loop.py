"""Loop gain and phase margin."""

import numpy as np
import pytest

from olepad.loop import LoopError, loop_file, phase_margin, tian
from olepad.waveform import WaveformError

FREQUENCY = np.logspace(3, 10, 701)


def two_pole(frequency, dc_gain=1000.0, first=1e4, second=1e7):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(frequency, forward, output_impedance, load_impedance):
    """Probe quantities of a loop whose driver is -forward * v(load) behind output_impedance."""
    # 1 V in the probe: v(load) = v(driver) + 1
    current = 1 / (output_impedance + load_impedance * (1 + forward))
    load_voltage = current * load_impedance
    driver_voltage = load_voltage - 1
    # 1 A into the load node, probe shorted
    node = 1 / (1 / load_impedance + (1 + forward) / output_impedance)
    probe_current = node * (1 + forward) / output_impedance
    return driver_voltage, load_voltage, probe_current


def test_tian_recovers_the_loaded_loop_gain():
    print("checking Tian's combination against a loaded two-pole loop")
    forward = two_pole(FREQUENCY)
    output_impedance = 50e3 * np.ones_like(FREQUENCY)
    load_impedance = 1 / (2j * np.pi * FREQUENCY * 1e-12)
    expected = forward * load_impedance / (load_impedance + output_impedance)
    gain = tian(*probe_runs(FREQUENCY, forward, output_impedance, load_impedance))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    print("checking the phase margin of a two-pole loop")
    gain = two_pole(FREQUENCY)
    margin, crossing = phase_margin(FREQUENCY, gain)
    # Find the crossing on a fine grid
    frequency = np.logspace(5, 8, 300001)
    magnitude = np.abs(two_pole(frequency))
    index = np.nonzero(magnitude < 1)[0][0]
    expected = 180 + np.degrees(np.angle(two_pole(frequency[index])))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(frequency[index], rel=0.01)
    assert 50 < margin < 60


def test_phase_margin_orders_its_poles():
    print("checking that a lower second pole gives a lower margin")
    low, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=3e6))
    high, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=3e7))
    assert low < high


def test_positive_feedback_fails():
    print("checking that an inverted loop fails")
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_without_crossing_fails():
    print("checking that a loop that never crosses unity fails")
    with pytest.raises(LoopError):
        phase_margin(FREQUENCY[:200], two_pole(FREQUENCY[:200]))


def test_truncated_and_garbled_files_fail(tmp_path):
    print("checking that truncated and garbled probe files fail")
    header = "frequency driver_re driver_im load_re load_im current_re current_im\n"
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(header + "1e3 1 0 1 0\n")
    with pytest.raises(WaveformError):
        loop_file(truncated)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(header + "1e3 1 0 1 0 0.5 0\n1e4 x 0 1 0 0.5 0\n")
    with pytest.raises(WaveformError):
        loop_file(garbled)
    with pytest.raises(WaveformError):
        loop_file(tmp_path / "missing.txt")
