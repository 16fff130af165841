"""Tests of the trip extractor and the trim search steps."""

from pathlib import Path

import numpy as np
import pytest

from olepad import coredeck, discbench, stimulus, trim_search
from olepad.trip import TripError, ramp_trip, rate_check, trim_table
from olepad.trim_search import SearchError, best_code, local_lsb, mismatch_switch, next_code
from olepad.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDDD = 1.8


def ramp(flip, start_level=0.51, inp=0.45, rate=5e3, drift=0.0, step=10e-9):
    """vthr falls from start_level at 1 us; hit rises once vthr is below flip."""
    time = np.arange(0, 1e-6 + (start_level - 0.3) / rate, step)
    vthr = np.where(time < 1e-6, start_level, start_level - rate * (time - 1e-6))
    disc_input = inp + drift * np.clip((time - 1e-6) / (time[-1] - 1e-6), 0, 1)
    hit = np.where(vthr - (disc_input - inp) < flip, VDDD, 0.0)
    return time, disc_input, vthr, hit


def test_ramp_trip_of_known_flip():
    print("ramp flipping 13 mV under the baseline")
    threshold = ramp_trip(*ramp(flip=0.437), VDDD)
    assert threshold == pytest.approx(0.033, abs=0.1e-3)


def test_ramp_trip_below_the_baseline():
    print("ramp flipping 30 mV over the baseline")
    threshold = ramp_trip(*ramp(flip=0.48), VDDD)
    assert threshold == pytest.approx(-0.010, abs=0.1e-3)


def test_ramp_trip_against_a_given_vthr_set():
    threshold = ramp_trip(*ramp(flip=0.437), VDDD, vthr_set=0.475)
    assert threshold == pytest.approx(0.038, abs=0.1e-3)


def test_ramp_trip_adds_back_input_drift():
    print("ramp with the input drifting 2 mV up")
    threshold = ramp_trip(*ramp(flip=0.437, drift=2e-3), VDDD)
    assert threshold == pytest.approx(0.033, abs=0.1e-3)


def test_ramp_trip_fails_when_hit_starts_high():
    print("code-0 trip above the ramp start must fail")
    with pytest.raises(TripError, match="already high"):
        ramp_trip(*ramp(flip=0.52), VDDD)


def test_ramp_trip_fails_without_a_rising_edge():
    time, inp, vthr, hit = ramp(flip=0.437)
    with pytest.raises(TripError, match="never rises"):
        ramp_trip(time, inp, vthr, np.zeros_like(hit), VDDD)
    with pytest.raises(TripError):
        ramp_trip(time, inp, vthr, VDDD - hit, VDDD)


def test_ramp_trip_fails_on_short_or_unequal_vectors():
    time, inp, vthr, hit = ramp(flip=0.437)
    with pytest.raises(TripError):
        ramp_trip(time[:2], inp[:2], vthr[:2], hit[:2], VDDD)
    with pytest.raises(TripError):
        ramp_trip(time, inp[:-1], vthr, hit, VDDD)


def test_ramp_file_of_known_flip():
    waves = read_wrdata(CASES / "ramp_trip.txt")
    threshold = ramp_trip(waves["time"], waves["v(out)"], waves["v(vthr)"], waves["v(hit)"], VDDD)
    assert threshold == pytest.approx(0.033, abs=0.5e-3)


@pytest.mark.parametrize("name", ["ramp_truncated.txt", "ramp_garbled.txt", "ramp_missing.txt"])
def test_bad_ramp_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_trim_table_of_known_step():
    trips = -0.040 + 2.8e-3 * np.arange(32)
    table = trim_table(trips)
    assert table["lsb"] == pytest.approx(2.8e-3)
    assert table["centre"] == pytest.approx(-0.040 + 15.5 * 2.8e-3)


@pytest.mark.parametrize("wide", [3, 27])
def test_trim_table_picks_the_largest_step(wide):
    steps = np.full(31, 2.8e-3)
    steps[wide] = 4.1e-3
    steps[30 - wide] = 2.0e-3
    table = trim_table(np.concatenate([[0.0], np.cumsum(steps)]))
    assert table["max_step"] == pytest.approx(4.1e-3)


def test_trim_table_fails_when_falling_short_or_garbled():
    with pytest.raises(TripError):
        trim_table(-2.8e-3 * np.arange(32))
    with pytest.raises(TripError):
        trim_table(2.8e-3 * np.arange(31))
    trips = 2.8e-3 * np.arange(32)
    trips[5] = np.nan
    with pytest.raises(TripError):
        trim_table(trips)


@pytest.mark.parametrize("slow, fast", [(0.0200, 0.0204), (0.0204, 0.0200)])
def test_rate_check_in_both_orders(slow, fast):
    assert rate_check(slow, fast, 2.8e-3) == pytest.approx(0.4e-3 / 2.8e-3)
    with pytest.raises(TripError):
        rate_check(slow, slow + 0.7e-3 * (1 if fast > slow else -1), 2.8e-3)


def test_search_steps_down_then_halves():
    print("mid code 5 mV over the target")
    trips = {16: 0.025}
    assert next_code(trips, 2.8e-3) == 14
    trips[14] = 0.0192
    assert next_code(trips, 2.8e-3) == 15
    trips[15] = 0.0221
    assert next_code(trips, 2.8e-3) is None
    assert next_code({16: 0.025, 10: 0.0087}, 2.8e-3) == 13


def test_search_stops_at_the_range_ends():
    assert next_code({16: 0.002, 31: 0.016}, 2.8e-3) is None
    assert next_code({16: 0.050, 0: 0.021}, 2.8e-3) is None


def test_search_step_and_choice():
    trips = {16: 0.0212, 15: 0.0184}
    assert local_lsb(trips) == pytest.approx(2.8e-3)
    assert best_code(trips) == 16
    assert best_code({15: 0.0212, 16: 0.0184}) == 15
    with pytest.raises(SearchError):
        local_lsb({16: 0.020, 15: 0.023})
    with pytest.raises(SearchError):
        local_lsb({16: 0.020})


def test_search_wanders_no_further_than_its_ramps(monkeypatch):
    monkeypatch.setattr(trim_search, "MAX_RAMPS", 2)
    search = trim_search.Search(session=None, vddd=VDDD, vnominal=0.45)
    search.ramps = 2
    with pytest.raises(SearchError, match="2 ramps"):
        search.ramp(16, None)


def test_mismatch_switch_from_header():
    assert mismatch_switch(CASES / "header_sample.spice") == 1
    with pytest.raises(SearchError):
        mismatch_switch(CASES / "header_unswitched.spice")


def test_rate_check_tolerance_is_absolute():
    assert rate_check(0.0200, 0.02045, 2.1e-3) == pytest.approx(0.45e-3 / 2.1e-3)
    with pytest.raises(TripError):
        rate_check(0.0200, 0.0206, 4.0e-3)


def test_simplify_keeps_edges_and_drops_flat_runs():
    time = np.linspace(0, 1e-6, 1001)
    level = np.where(time < 0.5e-6, 0.0, 1.8) + np.where(np.abs(time - 0.2e-6) < 1e-9, 5e-3, 0.0)
    points = coredeck.simplify(time, level, tolerance=20e-3)
    # The 5 mV blip goes, the step stays, and the ends are kept
    assert points[0] == (0.0, 0.0) and points[-1] == pytest.approx((1e-6, 1.8))
    assert len(points) == 4
    rebuilt = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert np.max(np.abs(rebuilt - level)) <= 20e-3 + 1e-12


def test_reset_starts_skip_the_settle_count():
    period = stimulus.PERIOD
    time = np.arange(0, 120 * period, period / 20)
    # Wide pulses every third cycle for 27 cycles, then resets after holds of 4 and 64 cycles
    cycles = list(range(0, 27, 3)) + [31, 95]
    wide = np.zeros_like(time)
    for cycle in cycles:
        wide[(time >= cycle * period) & (time < cycle * period + period / 2)] = VDDD
    starts = coredeck.reset_starts(time, wide, VDDD)
    assert starts == pytest.approx([31 * period, 95 * period], abs=period / 20)


def test_quiet_start_up_passes_and_a_hit_after_arm_fails():
    time = np.linspace(0, 10e-6, 1001)
    arm = np.where(time > 4e-6, VDDD, 0.0)
    hit = np.where((time > 1e-6) & (time < 2e-6), VDDD, 0.0)
    trim_search.quiet({"time": time, "v(arm)": arm, "v(hit)": hit}, VDDD)
    late = np.where(time > 6e-6, VDDD, 0.0)
    with pytest.raises(SearchError, match="fired"):
        trim_search.quiet({"time": time, "v(arm)": arm, "v(hit)": late}, VDDD)
    with pytest.raises(SearchError, match="arm"):
        trim_search.quiet({"time": time, "v(arm)": 0 * arm, "v(hit)": hit}, VDDD)
