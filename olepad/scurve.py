"""S-curve fits and threshold searches of the model's disc."""

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erf

LOW_SHARE = 0.1
HIGH_SHARE = 0.9


class ScanError(ValueError):
    pass


def s_curve(charge, middle, sigma):
    return 0.5 * (1 + erf((np.asarray(charge) - middle) / (np.sqrt(2) * sigma)))


def fit(charges, shares):
    """Middle and sigma of a rising S-curve, in the unit of the charges.

    The scan must start under LOW_SHARE and end over HIGH_SHARE, so that it spans the
    whole transition.
    """
    charges = np.asarray(charges, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if charges.shape != shares.shape or charges.size < 5:
        raise ScanError(f"{charges.size} charges against {shares.size} shares")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(shares))):
        raise ScanError("the scan holds a non-finite value")
    if np.any(np.diff(charges) <= 0):
        raise ScanError("the charges do not rise")
    if shares.min() < 0 or shares.max() > 1:
        raise ScanError("a share lies outside 0 to 1")
    if shares[0] > LOW_SHARE or shares[-1] < HIGH_SHARE:
        raise ScanError(f"the scan runs from {shares[0]:.2f} to {shares[-1]:.2f} and misses the transition")

    # Start from the interpolated crossings of 16, 50 and 84 %
    rising = np.maximum.accumulate(shares)
    crossing = np.interp([0.16, 0.5, 0.84], rising + 1e-9 * np.arange(rising.size), charges)
    guess = (crossing[1], max((crossing[2] - crossing[0]) / 2, np.diff(charges).min()))
    try:
        (middle, sigma), _ = curve_fit(s_curve, charges, shares, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise ScanError(f"the S-curve does not fit: {error}") from None
    if not charges[0] < middle < charges[-1] or sigma <= 0:
        raise ScanError(f"fit out of range: middle {middle:.4g}, sigma {sigma:.4g}")
    return float(middle), float(sigma)


def threshold(fires, low, high, iterations=12):
    """Charge at which `fires(charge)` turns true, by halving between low and high."""
    if fires(low):
        raise ScanError(f"the disc already fires at {low:.6g}")
    if not fires(high):
        raise ScanError(f"the disc never fires up to {high:.6g}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
