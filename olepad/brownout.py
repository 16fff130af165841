"""Recovery from a dip of both supplies to zero."""

import os
import sys
from pathlib import Path

from olepad import channeldeck, stimulus
from olepad.channel import (ELECTRONS, NOMINAL_GAIN, Bench, ChannelError, Plan, read_conversions, recovery_error,
                            refs_for, release_cycles, sample_time, startup)
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, require_stop

# Cycles from a reset release to the sample of each measured conversion
SETTLED_CYCLES = 50
# Both supplies fall to zero over FALL and return over RISE, starting DIP_START after a
# reset release
DIP_START = 1.0e-6
FALL = 5e-6
RISE = 5e-6
# Measured conversions start this long after the supplies are back
RECOVERY = 20e-6
# A request this long before then places a reset release early enough for the first sample
FLUSH_LEAD = 11e-6
SAVED = ["v(vdda)", "v(vddd)"]


class BrownoutError(RuntimeError):
    pass


def dip(release):
    """Supply points (time, fraction) of a dip that starts after a reset release, and the time
    the supplies are back."""
    start = rising_edge(release) + DIP_START
    back = start + FALL + RISE
    return [(start, 1), (start + FALL, 0), (back, 1)], back


def settled_pair(plan, label):
    """A pedestal and a 15,000 e- hit, each sampled 50 cycles after a reset release."""
    plan.pedestal(f"{label}_pedestal", SETTLED_CYCLES)
    plan.hit(f"{label}_signal", ELECTRONS, after=SETTLED_CYCLES)


def make_plan(release):
    """The quiet pair, the dip, a flush request, then the pair again from 20 us after the
    supplies are back; with the supply points and that time."""
    plan = Plan(release)
    settled_pair(plan, "quiet")
    points, back = dip(plan.release)
    flush = stimulus.next_edge(back + RECOVERY - FLUSH_LEAD)
    plan.pedestal("flush", flush - plan.release + 4)
    settled_pair(plan, "dip")
    return plan, points, back


def check_settled(waves, plan, vddd, labels, earliest=None):
    """Fail unless each labelled conversion samples 50 cycles after the reset release before it."""
    releases = [rising_edge(cycle) for cycle in release_cycles(waves, vddd)]
    for window in plan.windows:
        if window["label"] not in labels:
            continue
        sample = sample_time(waves, vddd, window["start"])
        if sample is None or sample > window["stop"]:
            raise BrownoutError(f"{window['label']}: the top plate never opened")
        before = [moment for moment in releases if moment < sample]
        if not before:
            raise BrownoutError(f"{window['label']}: no reset release before it")
        cycles = (sample - before[-1]) / stimulus.PERIOD
        print(f"{window['label']}: sampled {cycles:.1f} cycles after a reset release", file=sys.stderr)
        if cycles < SETTLED_CYCLES:
            raise BrownoutError(f"{window['label']}: sampled {cycles:.1f} cycles after a reset release, "
                                f"not {SETTLED_CYCLES}")
        if earliest is not None and sample < earliest:
            raise BrownoutError(f"{window['label']}: taken before the supplies had been back for "
                                f"{RECOVERY * 1e6:g} us")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder)
    vddd = bench.vddd

    # Set the references from the hold baseline
    baseline, release = bench.baseline()
    refs = refs_for(baseline)
    print(f"hold baseline {baseline:.4f} V, start-up reset released at edge {release}", file=sys.stderr)

    plan, points, back = make_plan(release)

    # Run the channel through the dip
    text = channeldeck.deck(folder, "dip", refs, plan.stop, charge=plan.charge, ext=plan.ext,
                            initial_gain=NOMINAL_GAIN, supply=points, saved=SAVED, **startup())
    waves = channeldeck.simulate(folder, "dip", text)
    require_stop(waves, plan.stop)
    found = read_conversions(waves, plan, vddd)
    check_settled(waves, plan, vddd, ("quiet_pedestal", "quiet_signal"))
    check_settled(waves, plan, vddd, ("dip_pedestal", "dip_signal"), earliest=back + RECOVERY)

    codes = {}
    for label in ("quiet_pedestal", "quiet_signal", "dip_pedestal", "dip_signal"):
        if found[label]["strobes"] != 1:
            raise BrownoutError(f"{label}: {found[label]['strobes']} valid strobes, not one")
        codes[label] = found[label]["code"]
        print(f"{label}_code = {codes[label]}")
    error = recovery_error((codes["quiet_pedestal"], codes["quiet_signal"]),
                           (codes["dip_pedestal"], codes["dip_signal"]))
    print(f"brownout_recovery_lsb = {error}")


if __name__ == "__main__":
    try:
        main()
    except (BrownoutError, ChannelError, WaveformError) as error:
        print(f"brownout: {error}", file=sys.stderr)
        sys.exit(1)
