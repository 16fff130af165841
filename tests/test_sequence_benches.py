"""Tests of the start-up, power and sequence benches' extractors."""

import numpy as np
import pytest

from olepad import power, sequence, startup
from olepad.stimulus import PERIOD, rising_edge
from olepad.waveform import WaveformError

VDD = 1.8


def test_mean_power_of_a_constant_current():
    print("10 uA for 1 us at 1.8 V")
    time = np.linspace(0, 1e-6, 11)
    current = np.full_like(time, -10e-6)
    assert power.mean_power(time, current, VDD, 0.1e-6, 0.9e-6) == pytest.approx(18e-6, rel=1e-6)


def test_mean_power_weights_uneven_steps():
    print("a 100 uA pulse for a tenth of the window, densely sampled")
    coarse = np.linspace(0, 10e-6, 11)
    dense = np.linspace(2e-6, 3.1e-6, 200)
    time = np.unique(np.concatenate((coarse, dense)))
    current = np.where((time >= 2e-6 + 1e-9) & (time <= 3e-6 - 1e-9), -100e-6, -10e-6)
    found = power.mean_power(time, current, VDD, 0, 10e-6)
    assert found == pytest.approx(VDD * (10e-6 + 0.1 * 90e-6), rel=0.02)


def test_mean_power_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(power.PowerError):
        power.mean_power(time, -np.ones_like(time), VDD, 0.5e-6, 2e-6)
    with pytest.raises(power.PowerError):
        power.mean_power(time[:1], time[:1], VDD, 0, 1e-7)


def pulse(time, starts, width, level=VDD):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = level
    return signal


def test_excursions_and_strobes_are_counted():
    time = np.arange(0, 4e-6, 1e-9)
    waves = {"time": time, "v(xch.hit_raw)": pulse(time, [1e-6], 15e-9),
             "v(valid)": pulse(time, [2e-6, 3e-6], PERIOD), "v(xch.arm)": pulse(time, [1.5e-6], 3e-6)}
    hits, strobes, armed = startup.count(waves, VDD, VDD)
    assert hits == [pytest.approx(1e-6, abs=2e-9)]
    assert len(strobes) == 2
    assert armed == pytest.approx(1.5e-6, abs=2e-9)


def test_startup_plans_cover_every_phase_and_trim():
    plans = startup.plans()
    assert len(plans) == 2 * startup.PHASES * len(startup.TRIMS)
    assert len({name for name, *_ in plans}) == len(plans)
    moments = sorted({changes[0][0] % PERIOD for _, _, rst_n, enable, _ in plans
                      for changes in (rst_n, enable) if changes[0][0] > rising_edge(startup.FIRST_CHANGE)})
    assert np.diff(moments) == pytest.approx([PERIOD / startup.PHASES] * (startup.PHASES - 1))


def test_trim_ends_move_vthr_both_ways():
    low, high = startup.refs_for_trim(0.5, 0), startup.refs_for_trim(0.5, 31)
    assert low["vthr"] == pytest.approx(0.52 + 15.5 * 2.8e-3)
    assert high["vthr"] == pytest.approx(0.52 - 15.5 * 2.8e-3)
    assert low["vped"] == high["vped"] == pytest.approx(0.46)


def wide_waves(closes):
    time = np.arange(0, 20e-6, 1e-9)
    return time, pulse(time, closes, PERIOD / 2)


def test_deciding_edge_and_soft_step_known_answer():
    print("a wide step in the high half of cycle 41")
    time, wide = wide_waves([rising_edge(41) + 1e-9])
    assert sequence.deciding_edge(time, wide, VDD, rising_edge(30)) == 40
    assert sequence.soft_step(time, wide, VDD, rising_edge(30)) == pytest.approx(
        rising_edge(41) + PERIOD / 2 + 1e-9, abs=2e-9)


def test_reset_at_a_falling_edge_or_missing_fails():
    time, wide = wide_waves([rising_edge(40) + PERIOD / 2])
    with pytest.raises(sequence.SequenceError):
        sequence.deciding_edge(time, wide, VDD, rising_edge(30))
    with pytest.raises(sequence.SequenceError):
        sequence.deciding_edge(time, wide, VDD, rising_edge(45))
    with pytest.raises(sequence.SequenceError):
        sequence.soft_step(time, wide, VDD, rising_edge(45))


def test_unfinished_strobe_fails():
    time = np.arange(0, 2e-6, 1e-9)
    waves = {"time": time, "v(valid)": pulse(time, [1.5e-6], 1e-6)}
    for bit in range(8):
        waves[f"v(code{bit})"] = np.zeros_like(time)
    with pytest.raises(WaveformError):
        sequence.strobes_after(waves, VDD, 0, 2e-6)


def test_residue_charge_is_placed_in_the_soft_step():
    print("a charge 5 ns into the soft step, one in hold and one in the wide step")
    time, wide = wide_waves([rising_edge(41)])
    soft = pulse(time, [rising_edge(41)], PERIOD)
    opened = rising_edge(41) + PERIOD / 2
    assert sequence.into_soft_step(time, wide, soft, VDD, opened + 5e-9) == pytest.approx(5e-9, abs=1e-9)
    assert sequence.into_soft_step(time, wide, soft, VDD, opened + 60e-9) == pytest.approx(60e-9, abs=1e-9)
    assert sequence.into_soft_step(time, wide, soft, VDD, rising_edge(42) + 5e-9) is None
    assert sequence.into_soft_step(time, wide, soft, VDD, rising_edge(41) + 20e-9) is None


def test_residue_error_needs_exactly_one_strobe():
    print("codes above and below the quiet code, none, two, and no quiet code")
    assert sequence.residue_lsb([53], 49) == 4
    assert sequence.residue_lsb([47], 49) == 2
    assert sequence.residue_lsb([], 49) is None
    assert sequence.residue_lsb([49, 60], 49) is None
    assert sequence.residue_lsb([49], None) is None
