"""Tests of the conversion cycle count from the switch controls."""

import numpy as np
import pytest

from olepad.conversion import hit_cycles
from olepad.waveform import WaveformError

VDDD = 1.8
PERIOD = 200e-9
FIRST_EDGE = 100e-9
STEP = 0.2e-9


def edge(index):
    return FIRST_EDGE + index * PERIOD


def sequence(hit_at, cycles=11, stop=6e-6, logic_delay=0.6e-9):
    """A clock, a hit at hit_at, and a soft step over the last half of the given cycle.

    The count starts at the second rising edge after the hit, as the logic's synchroniser
    does, and the wide step (the first half of the reset cycle) has soft high as well.
    """
    time = np.arange(0, stop, STEP)
    clk = np.where(((time - FIRST_EDGE) % PERIOD) < PERIOD / 2, VDDD, 0.0)
    clk[time < FIRST_EDGE] = 0.0
    hit = np.where(time >= hit_at, VDDD, 0.0)
    start = int(np.ceil((hit_at - FIRST_EDGE) / PERIOD)) + 1
    soft_on = edge(start + cycles - 1) + logic_delay
    soft_off = edge(start + cycles) + logic_delay
    soft = np.where((time >= soft_on) & (time < soft_off), VDDD, 0.0)
    return {"time": time, "v(clk)": clk, "v(hit)": hit, "v(xch.soft)": soft}


@pytest.mark.parametrize("cycles", [11, 13])
def test_cycles_of_known_sequence(cycles):
    print(f"a sequence of {cycles} cycles")
    waves = sequence(edge(5) + 5e-9, cycles)
    assert hit_cycles(waves, VDDD, PERIOD, after=edge(4)) == cycles


def test_cycles_do_not_depend_on_where_in_the_cycle_the_hit_lands():
    print("hits early and late in a cycle")
    early = sequence(edge(5) + 5e-9)
    late = sequence(edge(6) - 30e-9)
    assert hit_cycles(early, VDDD, PERIOD, after=edge(4)) == 11
    assert hit_cycles(late, VDDD, PERIOD, after=edge(4)) == 11


def test_cycles_count_from_the_soft_fall_not_its_rise():
    waves = sequence(edge(5) + 5e-9)
    swapped = dict(waves, **{"v(xch.soft)": VDDD - waves["v(xch.soft)"]})
    with pytest.raises(WaveformError):
        hit_cycles(swapped, VDDD, PERIOD, after=edge(4))


def test_cycles_fail_on_a_hit_at_a_clock_edge():
    with pytest.raises(WaveformError, match="clock edge"):
        hit_cycles(sequence(edge(5) + 0.5e-9), VDDD, PERIOD, after=edge(4))


def test_cycles_fail_on_truncated_waveform():
    print("waveform cut before the soft step ends")
    waves = sequence(edge(5) + 5e-9)
    keep = waves["time"] < edge(7 + 11) - 50e-9
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(WaveformError, match="never ends"):
        hit_cycles(short, VDDD, PERIOD, after=edge(4))
    keep = waves["time"] < edge(5) + 150e-9
    shorter = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(WaveformError):
        hit_cycles(shorter, VDDD, PERIOD, after=edge(4))


@pytest.mark.parametrize("name", ["v(hit)", "v(clk)", "v(xch.soft)"])
def test_cycles_fail_on_a_missing_signal(name):
    waves = sequence(edge(5) + 5e-9)
    del waves[name]
    with pytest.raises(WaveformError, match="no v"):
        hit_cycles(waves, VDDD, PERIOD, after=edge(4))


def test_cycles_fail_when_the_disc_never_fires_or_soft_is_already_on():
    waves = sequence(edge(5) + 5e-9)
    with pytest.raises(WaveformError, match="never fires"):
        hit_cycles(dict(waves, **{"v(hit)": np.zeros_like(waves["time"])}), VDDD, PERIOD, after=edge(4))
    with pytest.raises(WaveformError, match="already on"):
        hit_cycles(dict(waves, **{"v(xch.soft)": np.full_like(waves["time"], VDDD)}), VDDD, PERIOD,
                   after=edge(4))


def test_cycles_fail_off_a_whole_count():
    waves = sequence(edge(5) + 5e-9)
    time = waves["time"]
    soft = waves["v(xch.soft)"].copy()
    end = edge(7 + 11) + 0.6e-9
    soft[(time >= end) & (time < end + 60e-9)] = VDDD
    with pytest.raises(WaveformError, match="cycles after"):
        hit_cycles(dict(waves, **{"v(xch.soft)": soft}), VDDD, PERIOD, after=edge(4))
