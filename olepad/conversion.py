"""Conversions read from the channel's digital outputs."""

import numpy as np

from olepad.waveform import WaveformError, crossing

EDGE_TOLERANCE = 0.1

CODE_BITS = [f"v(code{bit})" for bit in range(8)]


def strobes(time, valid, threshold):
    """Rising and falling times of each valid strobe."""
    rises, falls = [], []
    after = time[0]
    while True:
        rise = crossing(time, valid, threshold, rising=True, after=after)
        if rise is None:
            break
        fall = crossing(time, valid, threshold, rising=False, after=rise)
        if fall is None:
            raise WaveformError(f"valid strobe at {rise:.4g} s never ends")
        rises.append(rise)
        falls.append(fall)
        after = fall
    return list(zip(rises, falls))


def code_at(waves, moment, threshold):
    """The output code read at one moment."""
    time = waves["time"]
    code = 0
    for bit, name in enumerate(CODE_BITS):
        if name not in waves:
            raise WaveformError(f"no {name} in the waveform")
        code |= int(np.interp(moment, time, waves[name]) > threshold) << bit
    return code


def conversions(waves, vddd, start=None, stop=None):
    """Each conversion between start and stop as (strobe time, code)."""
    time = waves["time"]
    threshold = vddd / 2
    found = []
    for rise, fall in strobes(time, waves["v(valid)"], threshold):
        if start is not None and rise < start:
            continue
        if stop is not None and rise > stop:
            continue
        found.append((rise, code_at(waves, 0.5 * (rise + fall), threshold)))
    return found


def busy_cycles(waves, vddd, period, start, stop=None):
    """Whole clock cycles of the first busy interval after start.

    Busy starts and ends on clock edges, so its length is a count of cycles; a length
    more than a tenth of a cycle from a whole count is an error, not a count.
    """
    time = waves["time"]
    rise = crossing(time, waves["v(busy)"], vddd / 2, rising=True, after=start)
    if rise is None or (stop is not None and rise > stop):
        raise WaveformError(f"no busy interval after {start:.4g} s")
    fall = crossing(time, waves["v(busy)"], vddd / 2, rising=False, after=rise)
    if fall is None:
        raise WaveformError(f"busy interval at {rise:.4g} s never ends")
    cycles = (fall - rise) / period
    if abs(cycles - round(cycles)) > EDGE_TOLERANCE:
        raise WaveformError(f"busy interval at {rise:.4g} s lasts {cycles:.3f} cycles")
    return round(cycles)
