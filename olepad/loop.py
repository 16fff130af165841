"""Loop gain from a Tian probe."""

import numpy as np

from olepad.waveform import WaveformError, read_wrdata


class LoopError(ValueError):
    pass


def tian(driver_voltage, load_voltage, probe_current):
    """Loop gain T from the two probe runs, Middlebrook's combination.

    driver_voltage and load_voltage are v(driver) and v(load) with 1 V in the probe source,
    which is placed from the driver node to the load node. probe_current is the current
    through that source towards the driver with 1 A injected at the load node.
    """
    driver_voltage, load_voltage, probe_current = (
        np.asarray(array, dtype=complex) for array in (driver_voltage, load_voltage, probe_current))
    voltage_gain = -driver_voltage / load_voltage
    current_gain = probe_current / (1 - probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity-gain frequency of loop gain T.

    T is positive at low frequency for negative feedback. The first crossing of |T| = 1
    from above is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopError("loop gain is empty or its vectors differ in length")
    if not np.all(np.diff(frequency) > 0):
        raise LoopError("frequencies do not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no loop gain to cross")
    if np.real(gain[0]) <= 0:
        raise LoopError("T is not positive at low frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Interpolate on log frequency and log magnitude
    weight = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = np.exp(np.log(frequency[index - 1])
                      + weight * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    angle = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return 180.0 + angle, crossing


def loop_file(path):
    """Frequency and loop gain from a wrdata file of the two probe runs."""
    data = read_wrdata(path)
    names = ("driver_re", "driver_im", "load_re", "load_im", "current_re", "current_im")
    missing = [name for name in names if name not in data]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    frequency = next(iter(data.values()))
    gain = tian(data["driver_re"] + 1j * data["driver_im"],
                data["load_re"] + 1j * data["load_im"],
                data["current_re"] + 1j * data["current_im"])
    return frequency, gain
