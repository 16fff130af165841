"""Tests of the latency extractor."""

import numpy as np
import pytest

from olepad.latency import (LatencyError, charge_scale, check_overdrive, latency, settling_tau,
                            stage_swing)

VDDD = 1.8


def rise(tau=80e-9, delay=25e-9, start=1e-6, step=1e-9):
    """CSA-like rise of 40 mV from 0.45 V, vthr 20 mV up, hit `delay` after the crossing."""
    time = np.arange(0, start + 1e-6, step)
    inp = 0.45 + 0.04 * np.clip(1 - np.exp(-(time - start) / tau), 0, None)
    vthr = np.full_like(time, 0.47)
    cross = start + tau * np.log(2)
    hit = np.where(time >= cross + delay, VDDD, 0.0)
    return time, inp, vthr, hit


def test_latency_of_known_delay():
    print("hit 25 ns after the crossing")
    assert latency(*rise(), VDDD, after=0.9e-6) == pytest.approx(25e-9, abs=1.5e-9)


def test_latency_independent_of_the_rise():
    assert latency(*rise(tau=150e-9, delay=40e-9), VDDD) == pytest.approx(40e-9, abs=1.5e-9)


def test_latency_fails_when_hit_leads_the_input():
    time, inp, vthr, hit = rise()
    early = np.where(time >= 1.02e-6, VDDD, 0.0)
    with pytest.raises(LatencyError, match="before"):
        latency(time, inp, vthr, early, VDDD)


def test_latency_fails_when_hit_starts_high_or_never_rises():
    time, inp, vthr, hit = rise()
    with pytest.raises(LatencyError):
        latency(time, inp, vthr, np.full_like(hit, VDDD), VDDD)
    with pytest.raises(LatencyError):
        latency(time, inp, vthr, np.zeros_like(hit), VDDD)
    with pytest.raises(LatencyError):
        latency(time, inp, vthr + 0.05, hit, VDDD)


def test_latency_fails_on_truncated_waveform():
    time, inp, vthr, hit = rise()
    short = time < 1.03e-6
    with pytest.raises(LatencyError):
        latency(time[short], inp[short], vthr[short], hit[short], VDDD)
    with pytest.raises(LatencyError):
        latency(time, inp[:-5], vthr, hit, VDDD)


@pytest.mark.parametrize("tau", [40e-9, 150e-9])
def test_settling_tau_of_known_rise(tau):
    time, inp, _, _ = rise(tau=tau)
    assert settling_tau(time, inp, 1e-6, 2e-6) == pytest.approx(tau, rel=0.02)


def test_settling_tau_fails_on_flat_or_short_input():
    time, inp, _, _ = rise()
    with pytest.raises(LatencyError):
        settling_tau(time, np.full_like(inp, 0.45), 1e-6, 2e-6)
    with pytest.raises(LatencyError):
        settling_tau(time, inp, 1e-6, 1.005e-6)


def test_stage_swing_takes_the_larger_node():
    time = np.linspace(0, 2e-6, 2001)
    small = 0.5 + 0.02 * (time > 1e-6)
    large = 0.6 - 0.07 * (time > 1.2e-6)
    assert stage_swing(time, [small, large], 0.9e-6, 2e-6) == pytest.approx(0.07)
    assert stage_swing(time, [large, small], 0.9e-6, 2e-6) == pytest.approx(0.07)
    with pytest.raises(LatencyError):
        stage_swing(time, [small], 3e-6, 4e-6)


@pytest.mark.parametrize("overdrive", [18.1e-3, 20.0e-3, 21.9e-3])
def test_overdrive_within_two_millivolts_passes(overdrive):
    print(f"overdrive {overdrive * 1e3:.1f} mV")
    assert check_overdrive(overdrive) == overdrive


@pytest.mark.parametrize("overdrive", [17.8e-3, 22.2e-3, 10e-3, 40e-3, float("nan")])
def test_overdrive_off_target_fails(overdrive):
    print(f"overdrive {overdrive * 1e3:.1f} mV")
    with pytest.raises(LatencyError):
        check_overdrive(overdrive)


def test_charge_scale_brings_the_step_to_twice_the_overdrive():
    print("steps of 34 and 44 mV")
    assert charge_scale(34e-3) == pytest.approx(40 / 34)
    assert charge_scale(44e-3) == pytest.approx(40 / 44)
    assert 34e-3 * charge_scale(34e-3) == pytest.approx(40e-3)


@pytest.mark.parametrize("step", [0.0, -40e-3, float("nan"), 10e-3, 200e-3])
def test_charge_scale_fails_on_a_step_it_cannot_use(step):
    with pytest.raises(LatencyError):
        charge_scale(step)
