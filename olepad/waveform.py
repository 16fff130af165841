"""Waveform files written by ngspice."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a file from `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(time, signal, level, rising=True, after=None):
    """First time that `signal` crosses `level` in the given direction, linearly interpolated."""
    time = np.asarray(time)
    signal = np.asarray(signal) - level
    start = 0 if after is None else int(np.searchsorted(time, after))
    before, later = signal[start:-1], signal[start + 1:]
    if rising:
        hits = np.nonzero((before < 0) & (later >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (later <= 0))[0]
    if hits.size == 0:
        return None
    index = start + hits[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def require_stop(waves, stop):
    """Fail a waveform that ends before its stop time."""
    time = waves.get("time")
    if time is None or len(time) < 2:
        raise WaveformError("the waveform has no time scale")
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"the waveform ends at {time[-1] * 1e6:.3f} us, before its stop time "
                            f"{stop * 1e6:.3f} us")
