"""Discriminator trip points from vthr ramps."""

import os
import sys
from pathlib import Path

import numpy as np

from olepad.waveform import WaveformError, crossing, read_wrdata

CODES = 32
TARGET_MV = 20.0
RATE_TOLERANCE_LSB = 0.2


class TripError(ValueError):
    pass


def ramp_trip(time, inp, vthr, hit, vddd, target=TARGET_MV * 1e-3):
    """Threshold above the baseline, in V, from one falling vthr ramp.

    The baseline is inp where the ramp starts, and vthr_set is the baseline plus `target`.
    """
    time, inp, vthr, hit = (np.asarray(array, dtype=float) for array in (time, inp, vthr, hit))
    if not (time.size == inp.size == vthr.size == hit.size) or time.size < 3:
        raise TripError("ramp waveform is empty or its vectors differ in length")

    # Find the ramp start
    falling = np.nonzero(vthr < vthr.max() - 0.5e-3)[0]
    if falling.size == 0:
        raise TripError("vthr never falls")
    start = max(falling[0] - 1, 0)
    if hit[start] >= vddd / 2:
        raise TripError(f"hit is already high at the ramp start ({hit[start]:.3f} V)")

    # Take vthr where hit crosses vddd/2
    flip_time = crossing(time, hit, vddd / 2, rising=True, after=time[start])
    if flip_time is None:
        raise TripError(f"hit never rises: the trip lies below the ramp end ({vthr[-1]:.4f} V)")
    vthr_flip = np.interp(flip_time, time, vthr)
    baseline = inp[start]
    return baseline + target - vthr_flip


def trip_file(path, vddd):
    """Threshold above the baseline, in V, from a wrdata file of v(inp), v(vthr), v(hit)."""
    data = read_wrdata(path)
    names = {name.lower(): name for name in data}
    try:
        columns = [data[names[key]] for key in ("v(inp)", "v(vthr)", "v(hit)")]
    except KeyError as missing:
        raise TripError(f"{path}: no vector {missing}") from None
    time = next(iter(data.values()))
    return ramp_trip(time, *columns, vddd)


def trim_table(trips):
    """Mean step, centre and largest step of a table of 32 trip points (any unit)."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (CODES,) or not np.all(np.isfinite(trips)):
        raise TripError(f"expected {CODES} finite trip points, got shape {trips.shape}")
    lsb = (trips[-1] - trips[0]) / (CODES - 1)
    if lsb <= 0:
        raise TripError(f"trip points do not rise with the code (mean step {lsb:.4g})")
    steps = np.diff(trips)
    return {"lsb": lsb, "centre": (trips[0] + trips[-1]) / 2, "max_step": steps[np.argmax(np.abs(steps))]}


def rate_check(slow, fast, lsb):
    """Difference of two ramp rates in LSB; raises beyond the tolerance."""
    error = abs(fast - slow) / lsb
    if error > RATE_TOLERANCE_LSB:
        raise TripError(f"ramp rates disagree by {error:.2f} LSB")
    return error


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8")))
    print(f"reading trip ramps in {folder}, vddd {vddd} V", file=sys.stderr)

    # Extract every code
    trips = []
    for code in range(CODES):
        trips.append(trip_file(folder / f"trip_{code}.txt", vddd))
        print(f"code {code}: {trips[-1] * 1e3:.3f} mV", file=sys.stderr)
    table = trim_table(trips)

    # Check the ramp rate
    fast = trip_file(folder / "trip_16_fast.txt", vddd)
    error = rate_check(trips[16], fast, table["lsb"])

    print(f"lsb_mv = {table['lsb'] * 1e3:.4f}")
    print(f"centre_mv = {table['centre'] * 1e3:.4f}")
    print(f"max_step_mv = {table['max_step'] * 1e3:.4f}")
    print(f"rate_error_lsb = {error:.4f}")
    for code, trip in enumerate(trips):
        print(f"trip_{code:02d}_mv = {trip * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (TripError, WaveformError) as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
