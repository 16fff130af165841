"""Trigger latency through the CSA at 20 mV overdrive."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from olepad import discbench, stimulus
from olepad.discbench import RAMP_START, SpiceError, note
from olepad.trip import TARGET_MV
from olepad.waveform import WaveformError, crossing

CHARGE = 10_000
CHARGE_TIME = RAMP_START + 0.2e-6
SETTLE = 1.0e-6
CODE = 16
OVERDRIVE = TARGET_MV * 1e-3
SAVED = discbench.SAVED + ["v(tp)", "v(tn)"]


class LatencyError(ValueError):
    pass


def latency(time, inp, vthr, hit, vddd, after=0.0):
    """Time from the disc input crossing vthr to hit crossing vddd/2, both rising."""
    time, inp, vthr, hit = (np.asarray(array, dtype=float) for array in (time, inp, vthr, hit))
    if not (time.size == inp.size == vthr.size == hit.size) or time.size < 3:
        raise LatencyError("waveform is empty or its vectors differ in length")
    start = int(np.searchsorted(time, after))
    if start >= time.size - 1:
        raise LatencyError("waveform ends before the event")
    if hit[start] >= vddd / 2:
        raise LatencyError(f"hit is already high before the input crosses ({hit[start]:.3f} V)")
    if inp[start] >= vthr[start]:
        raise LatencyError("the input is already above vthr")

    cross = crossing(time, inp - vthr, 0.0, rising=True, after=after)
    if cross is None:
        raise LatencyError("the input never crosses vthr")
    fire = crossing(time, hit, vddd / 2, rising=True, after=after)
    if fire is None:
        raise LatencyError("hit never rises")
    if fire < cross:
        raise LatencyError(f"hit rose {1e9 * (cross - fire):.1f} ns before the input crossed vthr")
    return fire - cross


def settling_tau(time, signal, start, stop):
    """Time constant of a first-order rise between start and stop, by a fit of its last 95 %."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise LatencyError("too few samples to fit the CSA rise")
    t, v = time[window] - start, signal[window]
    final, initial = v[-1], v[0]
    if abs(final - initial) < 1e-4:
        raise LatencyError("the CSA output does not rise")
    rising = (v - initial) / (final - initial) >= 0.05
    t, v = t[rising], v[rising]
    guess = (final, final - initial, 0.2 * (t[-1] - t[0]))
    try:
        (_, _, tau), _ = curve_fit(lambda x, end, size, tau: end - size * np.exp(-x / tau), t, v,
                                   p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise LatencyError(f"CSA rise does not fit: {error}") from None
    if not 0 < tau < stop - start:
        raise LatencyError(f"CSA time constant out of range ({tau:.3g} s)")
    return tau


def stage_swing(time, nodes, start, stop):
    """Largest excursion of the first-stage nodes between start and stop."""
    window = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if np.count_nonzero(window) < 2:
        raise LatencyError("no samples in the swing window")
    return max(float(np.ptp(np.asarray(node)[window])) for node in nodes)


def waves_columns(waves):
    scale = next(iter(waves.values()))
    return scale, waves["v(out)"], waves["v(vthr)"], waves["v(hit)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = stimulus.supply("vddd")
    held = dict(discbench.code_params(CODE), head=OVERDRIVE, tstart=1.0)
    stop = CHARGE_TIME + SETTLE

    # Charge through the CSA
    session = discbench.Session(folder / "csa", discbench.deck(
        "latency through the CSA", charge=[(CHARGE_TIME, CHARGE)]), saved=SAVED)
    try:
        baseline = float(session.transient(RAMP_START, "baseline.txt", held)["v(out)"][-1])
        note(f"hold baseline {baseline:.4f} V")
        waves = session.transient(stop, "charge.txt", dict(held, vbase=baseline))
    finally:
        session.close()
    time, out, vthr, hit = waves_columns(waves)
    through_csa = latency(time, out, vthr, hit, vddd, after=CHARGE_TIME)
    swing = stage_swing(time, [waves["v(tp)"], waves["v(tn)"]], CHARGE_TIME, stop)
    tau = settling_tau(time, out, CHARGE_TIME + stimulus.PULSE_WIDTH, stop)
    overdrive = out[-1] - vthr[-1]
    note(f"latency {through_csa * 1e9:.2f} ns, CSA tau {tau * 1e9:.1f} ns")

    # Disc alone, stepped from 20 mV under to 20 mV over vthr
    moment = RAMP_START
    session = discbench.Session(folder / "step", discbench.deck(
        "disc latency for a step", step=(moment, baseline, baseline + 2 * OVERDRIVE)))
    try:
        waves = session.transient(moment + SETTLE / 2, "step.txt", dict(held, vbase=baseline))
    finally:
        session.close()
    disc_only = latency(*waves_columns(waves), vddd, after=moment)

    print(f"latency_ns = {through_csa * 1e9:.3f}")
    print(f"csa_tau_ns = {tau * 1e9:.2f}")
    print(f"disc_step_latency_ns = {disc_only * 1e9:.3f}")
    print(f"final_overdrive_mv = {overdrive * 1e3:.3f}")
    print(f"stage_one_swing_mv = {swing * 1e3:.2f}")
    print(f"baseline_v = {baseline:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (LatencyError, WaveformError, SpiceError) as error:
        print(f"latency: {error}", file=sys.stderr)
        sys.exit(1)
