"""Noise integration, decay time and the reset charge."""

import numpy as np
import pytest

from olepad.enc import NoiseError, decay_tau, integrate, ktc_electrons, reset_charge
from olepad.waveform import WaveformError


def test_white_noise_integrates_to_its_bandwidth():
    print("checking a white density over 1 kHz to 1 GHz")
    frequency = np.logspace(3, 9, 601)
    rms = integrate(frequency, np.full_like(frequency, 1e-8), 1e3, 1e9)
    assert rms == pytest.approx(1e-8 * np.sqrt(1e9 - 1e3), rel=1e-3)


def test_single_pole_noise_gives_kt_over_c():
    print("checking kT/C from an RC low-pass")
    resistance, capacitance, temperature = 1e3, 1e-12, 300.0
    frequency = np.logspace(0, 13, 20001)
    density = np.sqrt(4 * 1.380649e-23 * temperature * resistance) / np.abs(
        1 + 2j * np.pi * frequency * resistance * capacitance)
    rms = integrate(frequency, density, 1.0, 1e13)
    assert rms == pytest.approx(np.sqrt(1.380649e-23 * temperature / capacitance), rel=0.01)


def test_band_outside_the_spectrum_fails():
    print("checking that a band past the spectrum fails")
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(NoiseError):
        integrate(frequency, np.ones_like(frequency), 1e3, 1e10)
    with pytest.raises(NoiseError):
        integrate(frequency[:2], np.ones(2), 1e3, 1e4)
    garbled = np.ones_like(frequency)
    garbled[5] = np.nan
    with pytest.raises(NoiseError):
        integrate(frequency, garbled, 1e3, 1e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_of_either_sign(sign):
    print(f"checking a decay of sign {sign} with a 120 ns time constant")
    time = np.linspace(0, 2e-6, 20001)
    start, tau = 0.5e-6, 120e-9
    rise = np.clip((time - start) / 20e-9, 0, 1)
    fall = np.where(time > start + 20e-9, np.exp(-(time - start - 20e-9) / tau), 1.0)
    signal = 0.4 + sign * 0.02 * rise * fall
    assert decay_tau(time, signal, start, 0.4) == pytest.approx(tau, rel=0.01)


def test_slower_decay_reads_longer():
    print("checking that time constants keep their order")
    time = np.linspace(0, 2e-6, 20001)
    short = decay_tau(time, np.exp(-time / 100e-9), 0, 0)
    long = decay_tau(time, np.exp(-time / 300e-9), 0, 0)
    assert short < long
    assert long / short == pytest.approx(3, rel=0.01)


def test_truncated_decay_fails():
    print("checking that a decay cut before it falls fails")
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(WaveformError):
        decay_tau(time, np.exp(-time / 300e-9), 0, 0)
    with pytest.raises(WaveformError):
        decay_tau(time, np.zeros_like(time), 0, 0)


def test_reset_charge_limits():
    print("checking the reset charge at short and long soft steps")
    assert reset_charge(220, 450, 100e-9, 1e-12) == pytest.approx(220, rel=1e-6)
    assert reset_charge(220, 450, 1e-15, 100e-9) == pytest.approx(450, rel=1e-6)
    expected = np.sqrt(220 ** 2 + (450 ** 2 - 220 ** 2) * np.exp(-2))
    assert reset_charge(220, 450, 100e-9, 100e-9) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(NoiseError):
        reset_charge(220, 450, 100e-9, 0)


def test_ktc_of_one_picofarad_at_85_c():
    print("checking sqrt(kT C) for 1 pF at 85 C")
    assert ktc_electrons(1e-12, 85) == pytest.approx(437.4, rel=0.005)
