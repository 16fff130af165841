"""Trim DAC step from the trip points of every code."""

import os
import sys
import time
from pathlib import Path

from olepad import discbench, stimulus
from olepad.discbench import RAMP_RATE, RAMP_START, SpiceError, note
from olepad.trip import CODES, TARGET_MV, TripError, ramp_trip, rate_check, trim_table
from olepad.waveform import WaveformError

RATE_CHECK_CODE = 16


def hold_baseline(session, params=None):
    """CSA output at the ramp start, with the ramp held off."""
    waves = session.transient(RAMP_START, "baseline.txt", params)
    return float(waves["v(out)"][-1])


def trip(session, code, vbase, vddd, rate=RAMP_RATE, file=None):
    """Threshold above the baseline, in V, of one code from one vthr ramp."""
    params = dict(discbench.code_params(code), vbase=vbase, rate=rate)
    waves = session.transient(discbench.ramp_stop(rate), file or f"trip_{code:02d}.txt", params,
                              until=f"v(hit) > {vddd / 2:g}")
    scale = next(iter(waves.values()))
    return ramp_trip(scale, waves["v(out)"], waves["v(vthr)"], waves["v(hit)"], vddd,
                     vthr_set=vbase + TARGET_MV * 1e-3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = stimulus.supply("vddd")
    started = time.process_time()
    session = discbench.Session(folder, discbench.deck("trim DAC trip points"))
    try:
        # Find the hold baseline at mid code
        vbase = hold_baseline(session, discbench.code_params(RATE_CHECK_CODE))
        note(f"hold baseline {vbase:.4f} V")

        # Ramp every code
        trips = []
        for code in range(CODES):
            trips.append(trip(session, code, vbase, vddd))
            note(f"code {code}: {trips[-1] * 1e3:.3f} mV")
        table = trim_table(trips)

        # Repeat mid code at twice the rate
        fast = trip(session, RATE_CHECK_CODE, vbase, vddd, 2 * RAMP_RATE, "trip_fast.txt")
        error = rate_check(trips[RATE_CHECK_CODE], fast, table["lsb"])
    finally:
        session.close()

    print(f"baseline_v = {vbase:.5f}")
    print(f"lsb_mv = {table['lsb'] * 1e3:.4f}")
    print(f"centre_mv = {table['centre'] * 1e3:.4f}")
    print(f"max_step_mv = {table['max_step'] * 1e3:.4f}")
    print(f"range_low_mv = {trips[0] * 1e3:.4f}")
    print(f"range_high_mv = {trips[-1] * 1e3:.4f}")
    print(f"rate_error_lsb = {error:.4f}")
    for code, value in enumerate(trips):
        print(f"trip_{code:02d}_mv = {value * 1e3:.4f}")
    note(f"{time.process_time() - started + child_seconds():.1f} s of CPU")


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (TripError, WaveformError, SpiceError) as error:
        print(f"trim_lsb: {error}", file=sys.stderr)
        sys.exit(1)
