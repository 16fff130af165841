"""Noise figures of the CSA."""

import numpy as np

from olepad.waveform import WaveformError, crossing

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


class NoiseError(ValueError):
    pass


def integrate(frequency, density, low, high):
    """RMS value of a noise density (unit/rtHz) between low and high, trapezoids on power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.size != density.size:
        raise NoiseError("noise spectrum is empty or its vectors differ in length")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise NoiseError(f"spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("noise density is negative or not finite")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = density[band] ** 2
    return float(np.sqrt(np.sum(np.diff(frequency[band]) * (power[1:] + power[:-1]) / 2)))


def decay_tau(time, signal, start, baseline, upper=0.6, lower=0.2):
    """Time constant of the return of `signal` to `baseline` after the largest excursion past start.

    Taken between the crossings of `upper` and `lower` of that excursion, on either sign.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.size != signal.size:
        raise WaveformError("waveform is empty or its vectors differ in length")
    after = np.nonzero(time >= start)[0]
    if after.size < 3:
        raise WaveformError(f"waveform ends before {start:.3g} s")
    excess = signal - baseline
    peak_index = after[np.argmax(np.abs(excess[after]))]
    peak = excess[peak_index]
    if peak == 0:
        raise WaveformError("no excursion after the start")
    normalised = excess / peak
    first = crossing(time, normalised, upper, rising=False, after=time[peak_index])
    second = crossing(time, normalised, lower, rising=False, after=time[peak_index])
    if first is None or second is None:
        raise WaveformError(f"the excursion does not fall to {lower:.0%} of its peak "
                            f"before {time[-1]:.3g} s")
    return (second - first) / np.log(upper / lower)


def reset_charge(weak, wide, soft_time, tau):
    """Charge left on the input node after the soft step, from both steps' rms charges."""
    if tau <= 0:
        raise NoiseError(f"soft step time constant {tau:.3g} s is not positive")
    return float(np.sqrt(weak ** 2 + (wide ** 2 - weak ** 2) * np.exp(-2 * soft_time / tau)))


def ktc_electrons(capacitance, temperature_c):
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) * capacitance) / ELECTRON)
