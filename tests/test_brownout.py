"""Tests of the brown-out bench's plan and its settling check."""

from types import SimpleNamespace

import numpy as np
import pytest

from olepad import brownout
from olepad.stimulus import PERIOD, rising_edge

VDDD = 1.8


def test_plan_takes_the_quiet_pair_before_the_dip_and_the_other_after_recovery():
    plan, points, back = brownout.make_plan(22)
    labels = [window["label"] for window in plan.windows]
    assert labels == ["quiet_pedestal", "quiet_signal", "flush", "dip_pedestal", "dip_signal"]
    windows = {window["label"]: window for window in plan.windows}
    start, low, up = (moment for moment, _ in points)
    assert windows["quiet_signal"]["stop"] < start
    assert [fraction for _, fraction in points] == [1, 0, 1]
    assert up - start == pytest.approx(brownout.FALL + brownout.RISE)
    assert windows["dip_pedestal"]["start"] > back
    assert windows["dip_signal"]["charge"] > back + brownout.RECOVERY


def switch_waves(releases, samples, stop):
    """Soft step falling at each release edge, top plate opening at each sample edge."""
    time = np.arange(0, stop, 1e-9)
    soft = np.zeros_like(time)
    top = np.full_like(time, VDDD)
    for edge in releases:
        soft[(time > rising_edge(edge) - PERIOD) & (time < rising_edge(edge))] = VDDD
    for edge in samples:
        top[(time > rising_edge(edge)) & (time < rising_edge(edge) + PERIOD)] = 0
    return {"time": time, "v(xch.soft)": soft, "v(xch.smpt)": top}


def window(start_edge, stop_edge):
    """A plan of one conversion window, as the bench reads it."""
    return SimpleNamespace(windows=[{"label": "dip_pedestal", "start": rising_edge(start_edge),
                                     "stop": rising_edge(stop_edge)}])


def test_sample_fifty_cycles_after_a_release_passes():
    waves = switch_waves([10], [61], rising_edge(80))
    assert brownout.settling_faults(waves, window(55, 70), VDDD, ("dip_pedestal",)) == []


def test_sample_too_soon_after_the_latest_release_fails():
    waves = switch_waves([10, 30], [61], rising_edge(80))
    faults = brownout.settling_faults(waves, window(55, 70), VDDD, ("dip_pedestal",))
    assert len(faults) == 1 and "31.0 cycles after a reset release" in faults[0]


def test_sample_before_recovery_or_missing_fails():
    waves = switch_waves([10], [61], rising_edge(80))
    faults = brownout.settling_faults(waves, window(55, 70), VDDD, ("dip_pedestal",), earliest=rising_edge(70))
    assert len(faults) == 1 and "supplies" in faults[0]
    waves = switch_waves([10], [], rising_edge(80))
    faults = brownout.settling_faults(waves, window(55, 70), VDDD, ("dip_pedestal",))
    assert len(faults) == 1 and "never opened" in faults[0]
