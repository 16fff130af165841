"""Trim DAC step from the trip points of every code."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from olepad import discbench, stimulus
from olepad.discbench import RAMP_RATE, RAMP_START, SpiceError, note, ramp_threshold
from olepad.trip import CODES, TARGET_MV, TripError, rate_check, trim_table
from olepad.waveform import WaveformError

RATE_CHECK_CODE = 16
# ngspice processes that ramp the codes, each a run of neighbouring codes. They run side by
# side, since a planted fault reruns this bench alone at the end of the run; each part ramps
# its first two codes in full and each later code from its own last two trips.
PROCESSES = 4
PART_CODES = -(-CODES // PROCESSES)
PARTS = tuple(range(start, min(start + PART_CODES, CODES)) for start in range(0, CODES, PART_CODES))


def hold_baseline(session, params=None):
    """CSA output at the ramp start, with the ramp held off."""
    waves = session.transient(RAMP_START, "baseline.txt", params)
    return float(waves["v(out)"][-1])


def ramp_codes(session, codes, vbase, vddd):
    """Thresholds of a run of codes, each ramp starting near the trip that its last two predict."""
    trips = []
    for code in codes:
        expected = None
        if len(trips) >= 2:
            expected = 2 * trips[-1] - trips[-2]
        threshold, _, _ = ramp_threshold(session, code, vbase, vddd, expected=expected,
                                         file=f"trip_{code:02d}.txt")
        trips.append(threshold)
        note(f"code {code}: {threshold * 1e3:.3f} mV")
    return trips


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = stimulus.supply("vddd")
    started = time.process_time()
    text = discbench.deck("trim DAC trip points")
    sessions = [discbench.Session(folder / f"part{index}", text) for index in range(len(PARTS))]
    try:
        # Find the hold baseline at mid code
        vbase = hold_baseline(sessions[0], discbench.code_params(RATE_CHECK_CODE))
        note(f"hold baseline {vbase:.4f} V")

        # Ramp every code, the parts at once
        with ThreadPoolExecutor(len(PARTS)) as pool:
            parts = list(pool.map(lambda pair: ramp_codes(pair[0], pair[1], vbase, vddd),
                                  zip(sessions, PARTS)))
        trips = [trip for part in parts for trip in part]
        table = trim_table(trips)

        # Repeat mid code at twice the rate
        fast, _, _ = ramp_threshold(sessions[0], RATE_CHECK_CODE, vbase, vddd,
                                    expected=trips[RATE_CHECK_CODE], rate=2 * RAMP_RATE,
                                    file="trip_fast.txt")
        error = rate_check(trips[RATE_CHECK_CODE], fast, table["lsb"])
    finally:
        for session in sessions:
            session.close()

    print(f"baseline_v = {vbase:.5f}")
    print(f"lsb_mv = {table['lsb'] * 1e3:.4f}")
    print(f"centre_mv = {table['centre'] * 1e3:.4f}")
    print(f"max_step_mv = {table['max_step'] * 1e3:.4f}")
    print(f"range_below_mv = {(TARGET_MV * 1e-3 - trips[0]) * 1e3:.4f}")
    print(f"range_above_mv = {(trips[-1] - TARGET_MV * 1e-3) * 1e3:.4f}")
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
