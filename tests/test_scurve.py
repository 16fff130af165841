"""Tests of the S-curve fit and the threshold search."""

import numpy as np
import pytest

from olepad.scurve import ScanError, fit, s_curve, threshold


def test_fit_of_known_curve():
    print("S-curve of middle 5,000 e- and sigma 300 e-")
    charges = np.arange(3500, 6501, 100.0)
    middle, sigma = fit(charges, s_curve(charges, 5000, 300))
    assert middle == pytest.approx(5000, abs=1)
    assert sigma == pytest.approx(300, rel=0.01)


def test_fit_of_counted_curve():
    print("S-curve counted from 200 fixed-seed draws a level")
    generator = np.random.default_rng(3)
    charges = np.arange(3500, 6501, 100.0)
    shares = [np.mean(charge + generator.normal(0, 300, 200) > 5000) for charge in charges]
    middle, sigma = fit(charges, shares)
    assert middle == pytest.approx(5000, abs=40)
    assert sigma == pytest.approx(300, rel=0.15)


def test_scans_that_miss_the_transition_fail():
    print("a scan that stops half way, a falling scan and a garbled one")
    charges = np.arange(3500, 6501, 100.0)
    shares = s_curve(charges, 5000, 300)
    with pytest.raises(ScanError):
        fit(charges[:15], shares[:15])
    with pytest.raises(ScanError):
        fit(charges, shares[::-1])
    with pytest.raises(ScanError):
        fit(charges[::-1], shares[::-1])
    garbled = shares.copy()
    garbled[10] = np.nan
    with pytest.raises(ScanError):
        fit(charges, garbled)
    with pytest.raises(ScanError):
        fit(charges, shares * 2)


def test_threshold_search():
    print("halving to a step at 5,123 e-, and searches that cannot start")
    found = threshold(lambda charge: charge >= 5123, 0, 20000, iterations=16)
    assert found == pytest.approx(5123, abs=0.5)
    with pytest.raises(ScanError):
        threshold(lambda charge: True, 0, 20000)
    with pytest.raises(ScanError):
        threshold(lambda charge: False, 0, 20000)
