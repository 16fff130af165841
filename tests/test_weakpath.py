"""Weak path resistance from an operating point."""

import pytest

from olepad import weakpath
from olepad.operating import OperatingError


def test_resistance_from_conductance():
    print("checking 5 MOhm from 200 nS")
    assert weakpath.resistance({"gds": 2e-7}) == pytest.approx(5.0)
    assert weakpath.resistance({"gds": 1e-7}) == pytest.approx(10.0)


def test_missing_or_dead_conductance_fails():
    print("checking that a missing or zero conductance fails")
    with pytest.raises(OperatingError):
        weakpath.resistance({"vds": 0.0})
    with pytest.raises(OperatingError):
        weakpath.resistance({"gds": 0.0})
