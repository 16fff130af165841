"""Conversions with the analog and digital supplies apart."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from olepad import channel, channeldeck, conversion, stimulus
from olepad.waveform import WaveformError

# Analog and digital supplies of each case; None keeps the corner's
CASES = {"nominal": (None, None), "analog_low": (1.62, 1.98), "analog_high": (1.98, 1.62)}


class SplitError(ValueError):
    pass


def code_shift(codes, reference="nominal"):
    """Worst absolute change of the pedestal-subtracted code against the reference case.

    codes maps each case to its pedestal-subtracted code. A case with no code fails.
    """
    missing = [case for case, code in codes.items() if code is None]
    if missing:
        raise SplitError(f"no conversion in {', '.join(sorted(missing))}")
    if reference not in codes:
        raise SplitError(f"no {reference} case to compare with")
    others = [case for case in codes if case != reference]
    if not others:
        raise SplitError("no case to compare with the reference")
    return max(abs(codes[case] - codes[reference]) for case in others)


def plan_for(release):
    """A pedestal and a 15,000 e- hit after the start-up reset, nothing else."""
    plan = channel.Plan(release)
    plan.pedestal("pedestal", channel.EARLIEST_PEDESTAL)
    plan.hit("signal", channel.ELECTRONS)
    return plan


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = channel.Bench(folder)

    # Set the references from the nominal channel, once, as a chip's test does
    baseline, release = bench.baseline()
    refs = channel.refs_for(baseline)
    print(f"baseline_v = {baseline:.5f}")
    plan = plan_for(release)

    # Run every case with the same references
    def one(case):
        vdda, vddd = CASES[case]
        vddd = bench.vddd if vddd is None else vddd
        text = channeldeck.deck(folder, case, refs, plan.stop, charge=plan.charge, ext=plan.ext,
                                initial_gain=channel.NOMINAL_GAIN, vdda=vdda, vddd=vddd,
                                **channel.startup())
        waves = channeldeck.simulate(folder, case, text)
        results = channel.read_conversions(waves, plan, vddd)
        signal = results["signal"]
        if signal["strobes"] != 1:
            raise SplitError(f"{case}: {signal['strobes']} conversions of the 15,000 e- hit")
        window = plan.windows[-1]
        cycles = conversion.hit_cycles(waves, vddd, stimulus.PERIOD, window["charge"], window["stop"])
        return case, (channel.difference(signal, results["pedestal"]), results["pedestal"]["code"],
                      signal["strobes"], cycles)

    with ThreadPoolExecutor(channel.JOBS) as pool:
        found = dict(pool.map(one, CASES))

    codes = {}
    for case, (code, pedestal, strobes, cycles) in found.items():
        codes[case] = code
        channel.report(f"pedestal_code_{case}", pedestal)
        channel.report(f"code_15k_{case}", code)
        print(f"hits_15k_{case} = {strobes}")
        print(f"cycles_{case} = {cycles}")
    print(f"code_shift_lsb = {code_shift(codes)}")


if __name__ == "__main__":
    try:
        main()
    except (SplitError, channel.ChannelError, WaveformError) as error:
        print(f"split_supply: {error}", file=sys.stderr)
        sys.exit(1)
