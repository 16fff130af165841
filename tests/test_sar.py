"""Tests of the SAR bench's extractors."""

import numpy as np
import pytest

from olepad import sar
from olepad.waveform import WaveformError, read_wrdata

VDD = 1.8
PERIOD = sar.PERIOD


def exact_decisions(value):
    return [int(value >= trial) for trial in sar.trials(int(np.floor(value)))]


def test_trials_follow_the_code():
    print("trial codes of 100, 0 and 255")
    assert sar.trials(100) == [128, 64, 96, 112, 104, 100, 102, 101]
    assert sar.trials(0) == [128, 64, 32, 16, 8, 4, 2, 1]
    assert sar.trials(255) == [128, 192, 224, 240, 248, 252, 254, 255]
    with pytest.raises(sar.SarError):
        sar.trials(256)


def test_cases_straddle_each_level():
    found = dict(sar.cases(levels=(101,)))
    assert found == {101.25: 101, 100.75: 100}


def test_exact_decisions_are_right_and_one_flip_is_found():
    inputs = [101.25, 100.75, 127.75]
    taken = [exact_decisions(value) for value in inputs]
    assert sar.wrong_decisions(inputs, taken) == []
    assert [sar.code_of(value, row) for value, row in zip(inputs, taken)] == [101, 100, 127]

    # flip the quarter-LSB decision of each input, in both directions
    taken[0][-1] = 0
    taken[2][0] = 1
    assert sar.wrong_decisions(inputs, taken) == [(101.25, 101, 0), (127.75, 128, 1)]


def ramp_waves(threshold, rising=True, steps=40, span=4e-3):
    """A comparator whose top plate ramps past vcm + threshold, clocked once a period."""
    time = np.arange(0, (steps + 1) * PERIOD, 1e-9)
    start, stop = (-span, span) if rising else (span, -span)
    top = 0.8 + np.interp(time, [0, time[-1]], [start, stop])
    clocks = [PERIOD / 2 + index * PERIOD for index in range(steps)]
    decision = np.zeros_like(time)
    for clock in clocks:
        keep = np.interp(clock - 2e-9, time, top) - 0.8 < threshold
        decision[(time >= clock + 2e-9) & (time < clock + PERIOD + 2e-9)] = VDD * keep
    waves = {"time": time, "v(top)": top, "v(vcm)": np.full_like(time, 0.8), "v(q)": decision}
    return waves, clocks


@pytest.mark.parametrize("threshold", [1.3e-3, -0.7e-3])
def test_ramp_threshold_known_answer(threshold):
    print(f"ramp through a threshold of {threshold * 1e3} mV")
    for rising in (True, False):
        waves, clocks = ramp_waves(threshold, rising)
        found = sar.ramp_threshold(waves, clocks, "v(top)", "v(vcm)", "v(q)", VDD)
        assert found == pytest.approx(threshold, abs=0.15e-3)


def test_ramp_that_never_flips_fails():
    waves, clocks = ramp_waves(10e-3)
    with pytest.raises(sar.SarError):
        sar.ramp_threshold(waves, clocks, "v(top)", "v(vcm)", "v(q)", VDD)


def test_ramp_that_flips_back_far_away_fails():
    waves, clocks = ramp_waves(1e-3)
    waves["v(q)"][waves["time"] > clocks[-3]] = VDD
    with pytest.raises(sar.SarError):
        sar.ramp_threshold(waves, clocks, "v(top)", "v(vcm)", "v(q)", VDD)


def test_small_dither_gives_its_middle():
    waves, clocks = ramp_waves(0.5e-3)
    time = waves["time"]
    step = (clocks[1] - clocks[0]) * 8e-3 / time[-1]
    index = int(np.searchsorted(clocks, clocks[0] + (0.5e-3 + 4e-3) / step * (clocks[1] - clocks[0])))
    waves["v(q)"][(time >= clocks[index] + 2e-9) & (time < clocks[index] + PERIOD + 2e-9)] = VDD
    found = sar.ramp_threshold(waves, clocks, "v(top)", "v(vcm)", "v(q)", VDD)
    assert found == pytest.approx(0.5e-3 + step, abs=0.15e-3)


def settling_waves(tau, step=0.1):
    """The top plate steps by `step` at every bit edge and settles with time constant tau."""
    samples = sar.schedule(1)
    time = np.arange(0, samples[0] + (sar.BITS + 1) * PERIOD, 0.05e-9)
    top = np.full_like(time, 0.8)
    for index in range(sar.BITS):
        edge = samples[0] + index * PERIOD
        later = time >= edge
        top[later] += step * (1 - np.exp(-(time[later] - edge) / tau)) * (-1) ** index
    return {"time": time, "v(top)": top}, samples


def test_settling_time_of_an_exponential():
    print("settling of 0.1 V steps with tau 5 ns to 0.5 mV")
    waves, samples = settling_waves(5e-9)
    times = sar.settling_times(waves, samples, 0.5e-3)
    assert max(times) == pytest.approx(5e-9 * np.log(0.1 / 0.5e-3) - sar.EDGE / 2, abs=0.3e-9)
    slower, _ = settling_waves(10e-9)
    assert max(sar.settling_times(slower, samples, 0.5e-3)) > 1.8 * max(times)


def decision_waves(delays, vddd=VDD):
    """Comparator clock pulses with latch outputs that rise after the given delays."""
    samples = sar.schedule(1)
    time = np.arange(0, samples[0] + (sar.BITS + 1) * PERIOD, 0.05e-9)
    clock = np.zeros_like(time)
    outputs = {"v(xcmp.sn)": np.zeros_like(time), "v(xcmp.sp)": np.zeros_like(time)}
    for step, delay in enumerate(delays):
        rise = samples[0] + step * PERIOD + PERIOD / 2
        high = (time >= rise) & (time < rise + PERIOD / 2)
        clock[high] = vddd
        side = "v(xcmp.sn)" if step % 2 else "v(xcmp.sp)"
        outputs[side][(time >= rise + delay) & (time < rise + PERIOD / 2)] = VDD
    return {"time": time, "v(cmp_clk)": clock, **outputs}, samples


def test_decision_delays_known_answer():
    delays = [1e-9, 2e-9, 0.5e-9, 7e-9, 1e-9, 1e-9, 3e-9, 1e-9]
    waves, samples = decision_waves(delays)
    found = sar.decision_delays(waves, samples, VDD, VDD)
    assert found == pytest.approx(delays, abs=0.1e-9)


def test_missing_decision_fails():
    waves, samples = decision_waves([1e-9] * 8)
    waves["v(xcmp.sn)"][:] = 0
    with pytest.raises(WaveformError):
        sar.decision_delays(waves, samples, VDD, VDD)


def test_truncated_waveform_fails():
    print("reading decisions from a waveform that stops early")
    waves = read_wrdata("tests/cases/sar_short_waves.txt")
    with pytest.raises(WaveformError):
        sar.decisions(waves, sar.schedule(1), VDD)
    for name in ("truncated_waves.txt", "garbled_waves.txt"):
        with pytest.raises(WaveformError):
            read_wrdata(f"tests/cases/{name}")
