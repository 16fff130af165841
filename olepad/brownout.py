"""Recovery from a dip of both supplies to zero."""

import os
import sys
from pathlib import Path

from olepad import channeldeck, conversion, stimulus
from olepad.channel import (ELECTRONS, NOMINAL_GAIN, Bench, ChannelError, Plan, read_conversions, recovery_error,
                            refs_for, release_cycles, report, sample_time, startup)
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


def settling_faults(waves, plan, vddd, labels, earliest=None):
    """Labelled conversions not sampled 50 cycles after the reset release before them, or
    before `earliest`, each as a message."""
    releases = [rising_edge(cycle) for cycle in release_cycles(waves, vddd)]
    faults = []
    for window in plan.windows:
        if window["label"] not in labels:
            continue
        sample = sample_time(waves, vddd, window["start"])
        if sample is None or sample > window["stop"]:
            faults.append(f"{window['label']}: the top plate never opened")
            continue
        before = [moment for moment in releases if moment < sample]
        if not before:
            faults.append(f"{window['label']}: no reset release before it")
            continue
        cycles = (sample - before[-1]) / stimulus.PERIOD
        print(f"{window['label']}: sampled {cycles:.1f} cycles after a reset release", file=sys.stderr)
        if cycles < SETTLED_CYCLES:
            faults.append(f"{window['label']}: sampled {cycles:.1f} cycles after a reset release, "
                          f"not {SETTLED_CYCLES}")
        if earliest is not None and sample < earliest:
            faults.append(f"{window['label']}: taken before the supplies had been back for "
                          f"{RECOVERY * 1e6:g} us")
    return faults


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

    # Count what spoils the measured pairs: a late or unsettled sample, a missing or extra strobe
    faults = settling_faults(waves, plan, vddd, ("quiet_pedestal", "quiet_signal"))
    faults += settling_faults(waves, plan, vddd, ("dip_pedestal", "dip_signal"), earliest=back + RECOVERY)
    codes = {}
    for label in ("quiet_pedestal", "quiet_signal", "flush", "dip_pedestal", "dip_signal"):
        codes[label] = found[label]["code"]
        print(f"{label}: {found[label]['strobes']} valid strobes, code {codes[label]}", file=sys.stderr)
    for label in ("quiet_pedestal", "quiet_signal"):
        if found[label]["strobes"] != 1:
            faults.append(f"{label}: {found[label]['strobes']} valid strobes, not one")

    # The recovery time may hold strobes, but from its end only the measured pair may strobe
    last = next(window["stop"] for window in plan.windows if window["label"] == "dip_signal")
    late = conversion.conversions(waves, vddd, start=back + RECOVERY, stop=last)
    if len(late) != 2:
        faults.append(f"{len(late)} valid strobes from {RECOVERY * 1e6:g} us after the supplies are back, "
                      "not the measured two")
    for fault in faults:
        print(fault, file=sys.stderr)
    print(f"brownout_faults = {len(faults)}")
    for label in ("quiet_pedestal", "quiet_signal", "dip_pedestal", "dip_signal"):
        report(f"{label}_code", codes[label])
    report("brownout_recovery_lsb", recovery_error((codes["quiet_pedestal"], codes["quiet_signal"]),
                                                   (codes["dip_pedestal"], codes["dip_signal"])))


if __name__ == "__main__":
    try:
        main()
    except (ChannelError, WaveformError) as error:
        print(f"brownout: {error}", file=sys.stderr)
        sys.exit(1)
