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


def code_bits(time, code, start, width):
    """Output code bits held at `code` from start for width, zero elsewhere."""
    return {f"v(code{bit})": pulse(time, [start], width) * ((code >> bit) & 1) for bit in range(8)}


def started_run(code=30, level=0.45, stop=None, excursions=(), strobes=()):
    """A start-up run: armed at 5 us, out at `level`, the closing charge converted to `code`."""
    stop = startup.stop_time() if stop is None else stop
    charge = startup.hit_time()
    time = np.arange(0, stop + 1e-9, 2e-9)
    strobe = charge + 2.2e-6
    waves = {"time": time, "v(xch.out)": np.full_like(time, level),
             "v(xch.hit_raw)": pulse(time, list(excursions) + [charge + 20e-9], 15e-9),
             "v(valid)": pulse(time, list(strobes) + [strobe], PERIOD),
             "v(xch.arm)": pulse(time, [5e-6], stop)}
    waves.update(code_bits(time, code, strobe - 10e-9, PERIOD + 20e-9))
    return waves


QUIET = {"baseline": 0.45, "code": 30}


def judge(waves):
    return startup.judge(waves, VDD, VDD, startup.stop_time(), startup.hit_time(), QUIET)


def test_started_run_counts_excursions_and_strobes_before_the_charge():
    print("one disc excursion and two strobes at power-on, then the closing charge")
    found = judge(started_run(excursions=[1e-6], strobes=[2e-6, 3e-6]))
    assert (found["hits"], found["strobes"], found["code"]) == (1, 2, 30)
    assert found["armed"] == pytest.approx(5e-6, abs=3e-9)


def test_clean_run_has_no_false_trigger():
    found = judge(started_run(code=31))
    assert found["hits"] == found["strobes"] == 0


def test_dead_run_fails():
    print("sinks off: out at 0 V, the closing charge never converts")
    waves = started_run(level=0.0)
    waves["v(valid)"] = np.zeros_like(waves["time"])
    with pytest.raises(startup.StartupError):
        judge(waves)


def test_run_holding_away_from_the_baseline_fails():
    with pytest.raises(startup.StartupError, match="holds at"):
        judge(started_run(level=0.45 + 6e-3))
    with pytest.raises(startup.StartupError, match="holds at"):
        judge(started_run(level=0.45 - 6e-3))


def test_wrong_closing_code_fails():
    with pytest.raises(startup.StartupError, match="reads"):
        judge(started_run(code=32))
    with pytest.raises(startup.StartupError, match="reads"):
        judge(started_run(code=28))


def test_truncated_run_fails():
    waves = started_run(stop=startup.hit_time() + 1e-6)
    with pytest.raises(WaveformError, match="before its stop time"):
        judge(waves)


def test_startup_plans_cover_trims_orders_and_edge_sides():
    plans = startup.plans()
    assert len(plans) == 2 * len(startup.EDGE_OFFSETS) * len(startup.TRIMS)
    assert len({name for name, *_ in plans}) == len(plans)
    assert {trim for _, trim, _, _ in plans} == set(startup.TRIMS)
    later = rising_edge(startup.LATER_CHANGE)
    moments = sorted({changes[0][0] - later for _, _, rst_n, enable in plans
                      for changes in (rst_n, enable) if changes[0][0] > rising_edge(startup.FIRST_CHANGE)})
    assert moments[0] < 0 < moments[-1]
    orders = {("run" if rst_n[0][0] < enable[0][0] else "reset") for _, _, rst_n, enable in plans}
    assert orders == {"run", "reset"}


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
