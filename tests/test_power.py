"""Idle, disabled and iref figures of the power bench."""

import numpy as np
import pytest

from olepad import power

VDD = 1.62


def test_headroom_of_a_steady_iref():
    print("checking the headroom of a flat iref")
    time = np.linspace(0, 10e-6, 101)
    assert power.headroom(time, VDD, np.full_like(time, 0.70), 1e-6, 9e-6) == pytest.approx(0.92)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_highest_iref(order):
    print(f"checking that the highest iref sets the headroom, order {order}")
    time = np.linspace(0, 10e-6, 101)
    iref = np.where(time < 5e-6, 0.70, 0.75)[::order]
    assert power.headroom(time, VDD, iref, 1e-6, 9e-6) == pytest.approx(0.87)


def test_headroom_ignores_iref_outside_the_window():
    print("checking that a step outside the window is ignored")
    time = np.linspace(0, 10e-6, 101)
    iref = np.where(time > 9.5e-6, 1.5, 0.70)
    assert power.headroom(time, VDD, iref, 1e-6, 9e-6) == pytest.approx(0.92)


def test_headroom_without_samples_fails():
    print("checking that a run ending before the window fails")
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(power.PowerError):
        power.headroom(time, VDD, np.full_like(time, 0.7), 2e-6, 3e-6)
