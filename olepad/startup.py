"""False triggers at power-on and at enable."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from olepad import channeldeck, conversion, stimulus
from olepad.channel import JOBS, Bench, ChannelError, refs_for
from olepad.stimulus import rising_edge
from olepad.trip import DESIGN_LSB
from olepad.waveform import WaveformError, crossing

RAMP = 0.2e-6
PHASES = 8
TRIMS = (0, 31)
FIRST_CHANGE = 3
LATER_CHANGE = 5
# Cycles watched after the last input change, past the arm that follows the settling reset
WATCH_CYCLES = 26
SAVED = ["v(xch.hit_raw)"]
TRIM_CENTRE = 15.5


class StartupError(ValueError):
    pass


def plans():
    """Each run: (name, trim, rst_n changes, enable changes, stop)."""
    found = []
    for trim in TRIMS:
        for phase in range(PHASES):
            offset = phase * stimulus.PERIOD / PHASES

            # enable rises with the logic running
            enable = rising_edge(LATER_CHANGE) + offset
            found.append((f"run_trim{trim}_enable{phase}", trim, [(rising_edge(FIRST_CHANGE), 1)],
                          [(enable, 1)], enable + WATCH_CYCLES * stimulus.PERIOD))

            # enable rises while rst_n holds the logic, which is released later
            release = rising_edge(LATER_CHANGE) + offset
            found.append((f"reset_trim{trim}_release{phase}", trim, [(release, 1)],
                          [(rising_edge(FIRST_CHANGE), 1)], release + WATCH_CYCLES * stimulus.PERIOD))
    return found


def refs_for_trim(baseline, trim):
    """References with vthr moved by the trim code's design offset.

    Code 0 lowers the trip point by 15.5 steps, so the threshold is kept about 20 mV
    above the baseline at both ends of the trim range.
    """
    refs = refs_for(baseline)
    refs["vthr"] += (TRIM_CENTRE - trim) * DESIGN_LSB
    return refs


def excursions(time, signal, threshold):
    """Times at which a signal rises through a threshold."""
    found, after = [], time[0]
    while True:
        moment = crossing(time, signal, threshold, rising=True, after=after)
        if moment is None:
            return found
        found.append(moment)
        after = moment


def count(waves, vdd, vddd):
    """Raw disc excursions, valid strobes and the arm time of one run."""
    time = waves["time"]
    hits = excursions(time, waves["v(xch.hit_raw)"], vdd / 2)
    strobes = conversion.strobes(time, waves["v(valid)"], vddd / 2)
    armed = crossing(time, waves["v(xch.arm)"], vddd / 2, rising=True)
    return hits, strobes, armed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")

    # Set the references from the hold baseline
    baseline, _ = Bench(folder).baseline()
    print(f"hold baseline {baseline:.4f} V", file=sys.stderr)

    def one(plan):
        name, trim, rst_n, enable, stop = plan
        text = channeldeck.deck(folder, name, refs_for_trim(baseline, trim), stop, rst_n=rst_n, enable=enable, trim=trim,
                                ramp=RAMP, saved=SAVED)
        waves = channeldeck.simulate(folder, name, text)
        return name, count(waves, vdd, vddd), stop

    # Run every phase, reset order and trim extreme, two at a time
    with ThreadPoolExecutor(min(JOBS, 2)) as pool:
        results = list(pool.map(one, plans()))

    # Count every excursion and strobe, and check that each run reached arm
    false_triggers = 0
    for name, (hits, strobes, armed), stop in results:
        false_triggers += len(hits) + len(strobes)
        print(f"{name}: {len(hits)} disc excursions, {len(strobes)} valid strobes, armed at "
              f"{'never' if armed is None else f'{armed * 1e6:.3f} us'}", file=sys.stderr)
        if armed is None or armed > stop - 2 * stimulus.PERIOD:
            raise StartupError(f"{name} ends before the disc has been armed for two cycles")
    print(f"startup_runs = {len(results)}")
    print(f"false_triggers = {false_triggers}")


if __name__ == "__main__":
    try:
        main()
    except (StartupError, ChannelError, WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
