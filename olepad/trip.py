"""Discriminator trip points from vthr ramps."""

import numpy as np

from olepad.waveform import crossing

CODES = 32
TARGET_MV = 20.0
# Design step of the threshold trim
DESIGN_LSB = 2.8e-3
# A fifth of the design step, so a slip that shrinks the step is still measured
RATE_TOLERANCE = 0.2 * DESIGN_LSB


class TripError(ValueError):
    pass


def ramp_trip(time, inp, vthr, hit, vddd, vthr_set=None, target=TARGET_MV * 1e-3):
    """Threshold vthr_set - vthr_flip, in V, from one falling vthr ramp.

    The baseline is the disc input where the ramp starts. Without vthr_set, vthr_set is
    the baseline plus `target`. A drift of the input during the ramp is added back, so
    that the threshold is the one at the baseline.
    """
    time, inp, vthr, hit = (np.asarray(array, dtype=float) for array in (time, inp, vthr, hit))
    if not (time.size == inp.size == vthr.size == hit.size) or time.size < 3:
        raise TripError("ramp waveform is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise TripError("ramp waveform time does not increase")

    # Find the ramp start
    falling = np.nonzero(vthr < vthr[0] - 0.5e-3)[0]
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
    drift = np.interp(flip_time, time, inp) - inp[start]
    if vthr_set is None:
        vthr_set = inp[start] + target
    return vthr_set - vthr_flip + drift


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
    """Difference of two ramp rates in LSB; raises beyond the tolerance in volts."""
    if abs(fast - slow) > RATE_TOLERANCE:
        raise TripError(f"ramp rates disagree by {abs(fast - slow) * 1e3:.2f} mV")
    return abs(fast - slow) / lsb
