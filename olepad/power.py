"""Idle analog power of the channel."""

import os
import sys
from pathlib import Path

import numpy as np

from olepad import channeldeck, conversion, stimulus
from olepad.channel import Bench, ChannelError, refs_for, release_cycles, startup
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, crossing

IDLE_CYCLES = 128
# Cycles from the fall of enable to the disabled window, past the logic's synchroniser
DISABLE_CYCLES = 8
SAVED = ["i(vdda)", "v(xch.hit_raw)", "v(iref)"]


class PowerError(ValueError):
    pass


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop, from the source's current.

    ngspice gives a source that delivers power a negative current. The mean is weighted by
    time, since the transient's steps are uneven.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise PowerError("supply current is empty or its vectors differ in length")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PowerError(f"the window {start:.4g} to {stop:.4g} s is not inside the run "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(moments, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(moments))
    return -charge / (stop - start) * vdd


def excursions(time, signal, threshold, start, stop):
    """Rising crossings of a threshold between start and stop."""
    found, after = [], start
    while True:
        moment = crossing(time, signal, threshold, rising=True, after=after)
        if moment is None or moment > stop:
            return found
        found.append(moment)
        after = moment


def check_quiet(waves, vdd, vddd, start, stop, label):
    """Fail unless a window holds no disc excursion, no strobe and exactly its periodic resets."""
    time = waves["time"]
    hits = excursions(time, waves["v(xch.hit_raw)"], vdd / 2, start, stop)
    strobes = conversion.conversions(waves, vddd, start, stop)
    resets = [cycle for cycle in release_cycles(waves, vddd) if start < rising_edge(cycle) < stop]
    print(f"{label} window {start * 1e6:.2f} to {stop * 1e6:.2f} us, {len(resets)} periodic resets",
          file=sys.stderr)
    if hits or strobes:
        raise PowerError(f"the {label} channel was not quiet: {len(hits)} disc excursions, "
                         f"{len(strobes)} valid strobes")
    if len(resets) != IDLE_CYCLES // 64:
        raise PowerError(f"{len(resets)} periodic resets in the {label} window, "
                         f"expected {IDLE_CYCLES // 64}")


def headroom(time, vdd, iref, start, stop):
    """Least voltage left between vdda and iref for the source that feeds it."""
    time, iref = np.asarray(time, dtype=float), np.asarray(iref, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise PowerError("no iref sample in the idle window")
    return float(vdd - iref[inside].max())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder)
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")

    # Set the references from the hold baseline
    baseline, release = bench.baseline()
    refs = refs_for(baseline)
    print(f"hold baseline {baseline:.4f} V, start-up reset released at edge {release}",
          file=sys.stderr)

    # Idle for two periodic-reset periods after start-up, then disabled for two more
    start = rising_edge(release + 2)
    stop = start + IDLE_CYCLES * stimulus.PERIOD
    disable = stop + stimulus.PERIOD
    disabled_start = rising_edge(stimulus.next_edge(disable) + DISABLE_CYCLES)
    disabled_stop = disabled_start + IDLE_CYCLES * stimulus.PERIOD
    changes = startup()
    changes["enable"] = changes["enable"] + [(disable, 0)]
    text = channeldeck.deck(folder, "idle", refs, disabled_stop + stimulus.PERIOD, saved=SAVED, **changes)
    waves = channeldeck.simulate(folder, "idle", text)
    time = waves["time"]

    # Check that the channel stayed quiet in both windows
    check_quiet(waves, vdd, vddd, start, stop, "idle")
    check_quiet(waves, vdd, vddd, disabled_start, disabled_stop, "disabled")

    power = mean_power(time, waves["i(vdda)"], vdd, start, stop)
    disabled = mean_power(time, waves["i(vdda)"], vdd, disabled_start, disabled_stop)
    print(f"idle_uw = {power * 1e6:.4g}")
    print(f"idle_ua = {power / vdd * 1e6:.4g}")
    print(f"disabled_uw = {disabled * 1e6:.4g}")
    print(f"iref_headroom_v = {headroom(time, vdd, waves['v(iref)'], start, stop):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, ChannelError, WaveformError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
