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


def hit_cycles(waves, vddd, period, after, stop=None, guard=2e-9):
    """Clock cycles from the disc's hit to the end of its conversion's soft reset step.

    The count starts at the rising clock edge where the second synchroniser flop takes the
    hit, the second edge after v(hit) crosses vddd/2, and ends where v(xch.soft) falls at the
    end of the conversion's reset. A hit within guard of a clock edge fails, because the
    waveform cannot tell which edge took it.
    """
    for name in ("time", "v(hit)", "v(clk)", "v(xch.soft)"):
        if name not in waves:
            raise WaveformError(f"no {name} in the waveform")
    time = waves["time"]
    threshold = vddd / 2

    # Find the hit and the two synchroniser edges after it
    fired = crossing(time, waves["v(hit)"], threshold, rising=True, after=after)
    if fired is None or (stop is not None and fired > stop):
        raise WaveformError(f"the disc never fires after {after:.4g} s")
    edges = []
    moment = fired - guard
    while len(edges) < 2:
        edge = crossing(time, waves["v(clk)"], threshold, rising=True, after=moment)
        if edge is None:
            raise WaveformError(f"the waveform ends {len(edges)} clock edges after the hit")
        edges.append(edge)
        moment = edge
    if edges[0] < fired + guard:
        raise WaveformError(f"the hit at {fired:.4g} s lies within {guard * 1e9:g} ns of a clock edge")

    # Find the conversion's soft step, which starts after the sampling edge
    soft = waves["v(xch.soft)"]
    if np.interp(fired, time, soft) > threshold:
        raise WaveformError(f"the soft step is already on at the hit at {fired:.4g} s")
    rise = crossing(time, soft, threshold, rising=True, after=edges[1])
    if rise is None:
        raise WaveformError(f"no reset after the hit at {fired:.4g} s")
    fall = crossing(time, soft, threshold, rising=False, after=rise)
    if fall is None:
        raise WaveformError(f"the soft step at {rise:.4g} s never ends")
    cycles = (fall - edges[1]) / period
    if abs(cycles - round(cycles)) > EDGE_TOLERANCE:
        raise WaveformError(f"the soft step ends {cycles:.3f} cycles after the hit's second edge")
    return round(cycles)
