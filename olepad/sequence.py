"""Hits at the edge that decides a periodic reset and in a reset's soft step."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from olepad import channeldeck, conversion, stimulus
from olepad.channel import (ELECTRONS, JOBS, Bench, ChannelError, Plan, read_conversions, refs_for,
                            startup)
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, crossing

BEFORE_DECIDING_EDGE = 50e-9
INTO_SOFT_STEP = (5e-9, 50e-9)
# Cycles to watch after the periodic reset is due, and after a soft-step hit
PERIODIC_WATCH = 70
AFTER_WATCH = 18
OPTIONS = ("reltol=1e-4",)


class SequenceError(ValueError):
    pass


def deciding_edge(time, wide, vddd, after):
    """Index of the rising edge that decided the first wide reset step after a moment.

    The wide switch closes at the falling edge that follows its deciding edge.
    """
    closed = crossing(time, wide, vddd / 2, rising=True, after=after)
    if closed is None:
        raise SequenceError(f"no reset after {after:.4g} s")
    index = int((closed - stimulus.FIRST_EDGE) // stimulus.PERIOD)
    if not 0.4 < (closed - rising_edge(index)) / stimulus.PERIOD < 0.7:
        raise SequenceError(f"the wide step at {closed:.4g} s does not start at a falling edge")
    return index


def soft_step(time, wide, vddd, after):
    """When the wide switch opens, starting the soft step, after a moment."""
    opened = crossing(time, wide, vddd / 2, rising=False, after=after)
    if opened is None:
        raise SequenceError(f"the wide switch never opens after {after:.4g} s")
    return opened


def strobes_after(waves, vddd, start, stop):
    """Codes strobed between start and stop."""
    return [code for _, code in conversion.conversions(waves, vddd, start, stop)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder)
    vddd = stimulus.supply("vddd")

    def run(name, plan, charge, stop):
        text = channeldeck.deck(folder, name, refs, stop, charge=charge, options=OPTIONS,
                                **startup())
        return channeldeck.simulate(folder, name, text)

    # Set the references from the hold baseline
    baseline, release = bench.baseline()
    refs = refs_for(baseline)
    print(f"hold baseline {baseline:.4f} V, start-up reset released at edge {release}",
          file=sys.stderr)

    # Convert one quiet hit and wait for the next periodic reset
    plan = Plan(release)
    plan.hit("quiet", ELECTRONS)
    first = plan.charge[0]
    waves = run("quiet", plan, plan.charge, rising_edge(plan.release + PERIODIC_WATCH))
    quiet = read_conversions(waves, plan, vddd)["quiet"]
    if quiet["code"] is None or quiet["strobes"] != 1:
        raise SequenceError(f"the quiet hit gave {quiet['strobes']} conversions")
    time, wide = waves["time"], waves["v(xch.rst)"]
    strobe = conversion.conversions(waves, vddd)[0][0]
    soft_start = soft_step(time, wide, vddd, strobe)
    if not 0.3 < (soft_start - strobe) / stimulus.PERIOD < 0.7:
        raise SequenceError(f"the reset after the quiet conversion opens {soft_start - strobe:.3g} s "
                            "after its strobe, not half a cycle")
    edge = deciding_edge(time, wide, vddd, soft_start + 2 * stimulus.PERIOD)
    print(f"quiet code {quiet['code']}, disc fires {quiet['fire_delay'] * 1e9:.1f} ns after the charge, "
          f"soft step from {soft_start * 1e6:.4f} us, periodic reset decided at edge {edge}",
          file=sys.stderr)

    # Place the second hits
    cases = {"before_reset": (rising_edge(edge) - BEFORE_DECIDING_EDGE - quiet["fire_delay"],
                              rising_edge(edge) - stimulus.PERIOD,
                              rising_edge(edge + AFTER_WATCH))}
    for delay in INTO_SOFT_STEP:
        cases[f"soft_{delay * 1e9:.0f}ns"] = (soft_start + delay, soft_start,
                                             soft_start + AFTER_WATCH * stimulus.PERIOD)

    def one(name):
        moment, start, stop = cases[name]
        waves = run(name, plan, [first, (moment, ELECTRONS)], stop + stimulus.PERIOD)
        return name, strobes_after(waves, vddd, start, stop)

    with ThreadPoolExecutor(min(JOBS, 2)) as pool:
        found = dict(pool.map(one, cases))

    # Count the conversions and print their codes
    print(f"quiet_code = {quiet['code']}")
    codes = found["before_reset"]
    print(f"hits_before_reset = {len(codes)}")
    print(f"before_reset_codes = {' '.join(str(code) for code in codes) or 'none'}", file=sys.stderr)
    if codes:
        print(f"before_reset_code = {codes[0]}")
        print(f"before_reset_error_lsb = {max(abs(code - quiet['code']) for code in codes)}")
    total = 0
    for delay in INTO_SOFT_STEP:
        name = f"soft_{delay * 1e9:.0f}ns"
        total += len(found[name])
        print(f"{name}_strobes = {len(found[name])}")
        print(f"{name} codes: {' '.join(str(code) for code in found[name]) or 'none'}", file=sys.stderr)
    print(f"soft_step_conversions = {total}")


if __name__ == "__main__":
    try:
        main()
    except (SequenceError, ChannelError, WaveformError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        sys.exit(1)
