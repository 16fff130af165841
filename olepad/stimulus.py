"""Bench stimulus for channel decks."""

import os
from pathlib import Path

ELECTRON = 1.602176634e-19
PERIOD = 200e-9
FIRST_EDGE = 100e-9
PULSE_WIDTH = 20e-9
EDGE = 1e-9


def rising_edge(index):
    """Time of the clock's rising edge number index."""
    return FIRST_EDGE + index * PERIOD


def next_edge(moment):
    """Index of the first rising edge at or after moment."""
    index = 0
    while rising_edge(index) < moment:
        index += 1
    return index


def charge_pwl(pulses):
    """PWL points of 20 ns rectangular charge pulses, each (start, electrons)."""
    points = [(0.0, 0.0)]
    for start, electrons in sorted(pulses):
        current = electrons * ELECTRON / PULSE_WIDTH
        points += [(start, 0.0), (start + EDGE, current),
                   (start + PULSE_WIDTH, current), (start + PULSE_WIDTH + EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def level_pwl(initial, changes, high):
    """PWL points of a logic level with 1 ns edges, changes as (time, level)."""
    points = [(0.0, high * initial)]
    level = initial
    for moment, new in sorted(changes):
        if new == level:
            continue
        points += [(moment, high * level), (moment + EDGE, high * new)]
        level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def bits(value, width):
    """Bits of value, least significant first."""
    return [(value >> bit) & 1 for bit in range(width)]


def signoff_paths():
    """Header and netlist that the sign-off tool provides to a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set: run this bench through signoff")
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path}: missing")
    return header, netlist


def supply(name):
    """A corner value from the sign-off environment, as a float."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise SystemExit(f"SIGNOFF_{name.upper()} is not set")
    return float(value)
