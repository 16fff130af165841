"""Hits at the edge that decides a periodic reset and in a reset's soft step."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from olepad import channeldeck, conversion, stimulus
from olepad.channel import (CHARGE_AFTER_EDGE, ELECTRONS, JOBS, Bench, ChannelError, Plan,
                            read_conversions, refs_for, startup)
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, crossing

BEFORE_DECIDING_EDGE = 50e-9
EARLY_CYCLES = 3
INTO_SOFT_STEP = (5e-9, 50e-9)
# A charge drained under the threshold in a soft step, and the hit that must not see it
RESIDUE_ELECTRONS = 11000
RESIDUE_INTO_STEP = 5e-9
RESIDUE_TOLERANCE = 2e-9
# The soft-step hit's repeated reset opens its wide switch three cycles after the first,
# and the residue's own repeated reset releases seven cycles after that
RESIDUE_CASE = "soft_50ns"
REPEAT_OPENS = 3
RESIDUE_HIT_EDGE = 11
RESIDUE_WATCH = 27
# Cycles to watch after the periodic reset is due, and after a soft-step hit
PERIODIC_WATCH = 70
AFTER_WATCH = 18
OPTIONS = ("reltol=1e-4",)


class SequenceError(ValueError):
    pass


def deciding_edge(time, wide, vddd, after):
    """Index of the rising edge that decided the first wide reset step after a moment.

    The decision is latched at the falling edge that follows its rising edge, and the wide
    switch then closes for the high half of the next cycle.
    """
    closed = crossing(time, wide, vddd / 2, rising=True, after=after)
    if closed is None:
        raise SequenceError(f"no reset after {after:.4g} s")
    index = int(round((closed - stimulus.FIRST_EDGE) / stimulus.PERIOD))
    if abs(closed - rising_edge(index)) > 0.15 * stimulus.PERIOD:
        raise SequenceError(f"the wide step at {closed:.4g} s does not start at a rising edge")
    return index - 1


def soft_step(time, wide, vddd, after):
    """When the wide switch opens, starting the soft step, after a moment."""
    opened = crossing(time, wide, vddd / 2, rising=False, after=after)
    if opened is None:
        raise SequenceError(f"the wide switch never opens after {after:.4g} s")
    return opened


def strobes_after(waves, vddd, start, stop):
    """Codes strobed between start and stop."""
    return [code for _, code in conversion.conversions(waves, vddd, start, stop)]


def into_soft_step(time, wide, soft, vddd, moment):
    """How long before a moment the wide switch last opened, or None outside a soft step."""
    opened = crossing(time, wide, vddd / 2, rising=False, after=moment - stimulus.PERIOD)
    if opened is None or opened > moment:
        return None
    if np.interp(moment, time, soft) < vddd / 2:
        return None
    return moment - opened


def residue_lsb(codes, quiet):
    """Code error of the one hit after a residue, or None unless exactly one strobe came."""
    if len(codes) != 1 or quiet is None:
        return None
    return abs(codes[0] - quiet)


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

    # Place the second hits, and one a few cycles earlier that converts after as long a hold
    def fired_before(index):
        return rising_edge(index) - BEFORE_DECIDING_EDGE - quiet["fire_delay"]

    cases = {"before_reset": (fired_before(edge), rising_edge(edge) - stimulus.PERIOD,
                              rising_edge(edge + AFTER_WATCH)),
             "early": (fired_before(edge - EARLY_CYCLES), rising_edge(edge - EARLY_CYCLES) - stimulus.PERIOD,
                       rising_edge(edge - EARLY_CYCLES + AFTER_WATCH))}
    for delay in INTO_SOFT_STEP:
        cases[f"soft_{delay * 1e9:.0f}ns"] = (soft_start + delay, soft_start,
                                             soft_start + AFTER_WATCH * stimulus.PERIOD)

    # Append to one soft-step run an 11,000 e- charge 5 ns into its repeated reset's soft
    # step, then a hit at the quiet hit's phase and hold time
    opens = int(round((soft_start - stimulus.FIRST_EDGE) / stimulus.PERIOD - 0.5))
    residue = soft_start + REPEAT_OPENS * stimulus.PERIOD + RESIDUE_INTO_STEP
    residue_hit = rising_edge(opens + RESIDUE_HIT_EDGE) + CHARGE_AFTER_EDGE
    residue_stop = rising_edge(opens + RESIDUE_WATCH)
    extra = {RESIDUE_CASE: [(residue, RESIDUE_ELECTRONS), (residue_hit, ELECTRONS)]}

    def one(name):
        moment, start, stop = cases[name]
        charges = [first, (moment, ELECTRONS)] + extra.get(name, [])
        end = residue_stop if name in extra else stop
        waves = run(name, plan, charges, end + stimulus.PERIOD)
        result = {"codes": strobes_after(waves, vddd, start, stop)}
        if name in extra:
            time = waves["time"]
            result["into"] = into_soft_step(time, waves["v(xch.rst)"], waves["v(xch.soft)"], vddd,
                                            residue)
            result["residue_codes"] = strobes_after(waves, vddd, residue, residue_stop)
        return name, result

    # signoff starts this bench after those of the specification's own rows, near the end of
    # the run, so its cases run side by side rather than one after another
    with ThreadPoolExecutor(max(JOBS, len(cases))) as pool:
        runs = dict(pool.map(one, cases))
    found = {name: result["codes"] for name, result in runs.items()}

    # Count the conversions and print their codes
    print(f"quiet_code = {quiet['code']}")
    early, codes = found["early"], found["before_reset"]
    print(f"early codes: {' '.join(str(code) for code in early) or 'none'}", file=sys.stderr)
    print(f"hits_before_reset = {len(codes)}")
    print(f"before reset codes: {' '.join(str(code) for code in codes) or 'none'}", file=sys.stderr)
    if codes:
        print(f"before_reset_code = {codes[0]}")
    if len(early) == 1:
        print(f"early_code = {early[0]}")
        if codes:
            print(f"before_reset_error_lsb = {max(abs(code - early[0]) for code in codes)}")
    else:
        print(f"the hit {EARLY_CYCLES} cycles before the reset gave {len(early)} conversions, "
              "so the code of the one before the reset is not judged", file=sys.stderr)
    total = 0
    for delay in INTO_SOFT_STEP:
        name = f"soft_{delay * 1e9:.0f}ns"
        total += len(found[name])
        print(f"{name}_strobes = {len(found[name])}")
        print(f"{name} codes: {' '.join(str(code) for code in found[name]) or 'none'}", file=sys.stderr)
    print(f"soft_step_conversions = {total}")

    # Judge the hit after the residue only if the charge landed where it was aimed
    after = runs[RESIDUE_CASE]
    codes = after["residue_codes"]
    print(f"after the {RESIDUE_ELECTRONS} e- residue: {' '.join(str(code) for code in codes) or 'none'}",
          file=sys.stderr)
    if after["into"] is None or abs(after["into"] - RESIDUE_INTO_STEP) > RESIDUE_TOLERANCE:
        into = "outside a soft step" if after["into"] is None else f"{after['into'] * 1e9:.1f} ns into a soft step"
        print(f"the {RESIDUE_ELECTRONS} e- charge landed {into}, so soft_step_residue_lsb is not measured",
              file=sys.stderr)
        return
    print(f"residue_into_step_ns = {after['into'] * 1e9:.1f}")
    error = residue_lsb(codes, quiet["code"])
    if error is None:
        print(f"{len(codes)} strobes after the residue where one is due, "
              "so soft_step_residue_lsb is not measured", file=sys.stderr)
        return
    print(f"residue_code = {codes[0]}")
    print(f"soft_step_residue_lsb = {error}")


if __name__ == "__main__":
    try:
        main()
    except (SequenceError, ChannelError, WaveformError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        sys.exit(1)
