"""False triggers at power-on and at enable."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from olepad import channeldeck, conversion, stimulus
from olepad.channel import CHARGE_AFTER_EDGE, CONVERSION_CYCLES, ELECTRONS, JOBS, Bench, ChannelError, refs_for
from olepad.stimulus import rising_edge
from olepad.trip import DESIGN_LSB
from olepad.waveform import WaveformError, crossing, require_stop

RAMP = 0.2e-6
TRIMS = (0, 31)
FIRST_CHANGE = 3
LATER_CHANGE = 5
# The logic takes rst_n and enable only at rising clock edges, so one offset on each side
# of an edge stands for every phase of the clock
EDGE_OFFSETS = {"before": -10e-9, "after": 10e-9}
# Cycles watched after the last input change, past the arm that follows the settling reset
WATCH_CYCLES = 40
HIT_EDGE = LATER_CHANGE + WATCH_CYCLES
SAVED = ["v(xch.hit_raw)"]
TRIM_CENTRE = 15.5
REFERENCE_TRIM = 16
# Hold baseline window before the closing hit, and how far a started channel may sit from it
HOLD_WINDOW = 2 * stimulus.PERIOD
BASELINE_TOLERANCE = 5e-3
CODE_TOLERANCE = 1


class StartupError(ValueError):
    pass


def plans(phases=None):
    """Each run: (name, trim, rst_n changes, enable changes).

    By default the later change lands on each side of a clock edge. With `phases`, it lands
    at that many evenly spaced phases of the clock instead, for the sweep outside CI.
    """
    offsets = EDGE_OFFSETS
    if phases:
        offsets = {f"phase{phase}": phase * stimulus.PERIOD / phases for phase in range(phases)}
    found = []
    for trim in TRIMS:
        for side, offset in offsets.items():
            change = rising_edge(LATER_CHANGE) + offset

            # enable rises with the logic running
            found.append((f"run_trim{trim}_enable_{side}", trim, [(rising_edge(FIRST_CHANGE), 1)],
                          [(change, 1)]))

            # enable rises while rst_n holds the logic, which is released later
            found.append((f"reset_trim{trim}_release_{side}", trim, [(change, 1)],
                          [(rising_edge(FIRST_CHANGE), 1)]))
    return found


def hit_time():
    """The closing 15,000 e- charge, just after a rising edge past the watch window."""
    return rising_edge(HIT_EDGE) + CHARGE_AFTER_EDGE


def stop_time():
    """End of every run: the closing conversion and its reset, with two cycles to spare."""
    return rising_edge(HIT_EDGE + CONVERSION_CYCLES + 2)


def refs_for_trim(baseline, trim):
    """References with vthr moved by the trim code's design offset.

    Code 0 lowers the trip point by 15.5 steps, so the threshold is kept about 20 mV
    above the baseline at both ends of the trim range.
    """
    refs = refs_for(baseline)
    refs["vthr"] += (TRIM_CENTRE - trim) * DESIGN_LSB
    return refs


def excursions(time, signal, threshold, before=None):
    """Times at which a signal rises through a threshold, up to `before`."""
    found, after = [], time[0]
    while True:
        moment = crossing(time, signal, threshold, rising=True, after=after)
        if moment is None or (before is not None and moment >= before):
            return found
        found.append(moment)
        after = moment


def hold_level(waves, moment):
    """Mean CSA output over the hold window that ends at `moment`."""
    time = waves["time"]
    window = (time >= moment - HOLD_WINDOW) & (time < moment)
    if not window.any():
        raise StartupError(f"no samples in the hold window before {moment * 1e6:.3f} us")
    return float(np.mean(waves["v(xch.out)"][window]))


def judge(waves, vdd, vddd, stop, charge, reference):
    """False triggers of one start-up run, after checking that the channel started.

    reference holds the quiet run's hold baseline and code. The run must reach its stop
    time, arm the disc two cycles before the closing charge, hold `out` within 5 mV of the
    quiet baseline before it, and convert it exactly once within 1 LSB of the quiet code.
    Disc excursions and strobes before the charge are false triggers.
    """
    require_stop(waves, stop)
    time = waves["time"]
    armed = crossing(time, waves["v(xch.arm)"], vddd / 2, rising=True)
    if armed is None or armed > charge - 2 * stimulus.PERIOD:
        raise StartupError("the disc was not armed two cycles before the closing charge")

    level = hold_level(waves, charge)
    if abs(level - reference["baseline"]) > BASELINE_TOLERANCE:
        raise StartupError(f"out holds at {level:.4f} V before the closing charge, against "
                           f"{reference['baseline']:.4f} V quiet")

    hits = excursions(time, waves["v(xch.hit_raw)"], vdd / 2, before=charge)
    early = [rise for rise, _ in conversion.strobes(time, waves["v(valid)"], vddd / 2) if rise < charge]
    closing = conversion.conversions(waves, vddd, start=charge)
    if len(closing) != 1:
        raise StartupError(f"the closing charge gave {len(closing)} valid strobes, not one")
    code = closing[0][1]
    if abs(code - reference["code"]) > CODE_TOLERANCE:
        raise StartupError(f"the closing charge reads {code}, against {reference['code']} quiet")
    return {"hits": len(hits), "strobes": len(early), "armed": armed, "level": level, "code": code}


def quiet_reference(waves, vddd, stop, charge):
    """Hold baseline and code of the quiet run."""
    require_stop(waves, stop)
    found = conversion.conversions(waves, vddd, start=charge)
    if len(found) != 1:
        raise StartupError(f"the quiet run gave {len(found)} valid strobes for its charge, not one")
    return {"baseline": hold_level(waves, charge), "code": found[0][1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, help="sweep the later change over this many clock phases")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    stop, charge = stop_time(), hit_time()

    # Set the references from the hold baseline
    baseline, _ = Bench(folder).baseline()
    print(f"hold baseline {baseline:.4f} V", file=sys.stderr)

    def simulate(name, trim, rst_n, enable, ramp):
        text = channeldeck.deck(folder, name, refs_for_trim(baseline, trim), stop, charge=[(charge, ELECTRONS)],
                                rst_n=rst_n, enable=enable, trim=trim, ramp=ramp, saved=SAVED)
        return channeldeck.simulate(folder, name, text)

    # Convert the closing charge in a quiet run, with the supplies already up
    quiet = quiet_reference(simulate("quiet", REFERENCE_TRIM, [(rising_edge(FIRST_CHANGE), 1)],
                                     [(rising_edge(LATER_CHANGE) + EDGE_OFFSETS["after"], 1)], 0),
                            vddd, stop, charge)
    print(f"quiet run: baseline {quiet['baseline']:.4f} V, code {quiet['code']}", file=sys.stderr)

    def one(plan):
        name, trim, rst_n, enable = plan
        return name, simulate(name, trim, rst_n, enable, RAMP)

    # Run each trim end, reset order and edge side
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(one, plans(args.phases)))

    # Count every excursion and strobe before the closing charge
    false_triggers = 0
    for name, waves in results:
        found = judge(waves, vdd, vddd, stop, charge, quiet)
        false_triggers += found["hits"] + found["strobes"]
        print(f"{name}: {found['hits']} disc excursions, {found['strobes']} valid strobes, armed at "
              f"{found['armed'] * 1e6:.3f} us, out {found['level']:.4f} V, closing code {found['code']}",
              file=sys.stderr)
    print(f"startup_runs = {len(results)}")
    print(f"false_triggers = {false_triggers}")


if __name__ == "__main__":
    try:
        main()
    except (StartupError, ChannelError, WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
