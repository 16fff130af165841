"""Trigger latency through the CSA at 20 mV overdrive."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from olepad import discbench, stimulus
from olepad.discbench import RAMP_START, SpiceError, note
from olepad.trim_search import SearchError, Search
from olepad.trip import TARGET_MV, TripError
from olepad.waveform import WaveformError, crossing

CHARGE = 10_000
CHARGE_TIME = RAMP_START + 0.2e-6
SETTLE = 1.0e-6
MID_CODE = 16
GAIN_CODES = 8
OVERDRIVE = TARGET_MV * 1e-3
SAVED = discbench.SAVED + ["v(tp)", "v(tn)"]
TIMING_STEP = 0.5e-9
OVERDRIVE_TOLERANCE = 2e-3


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


def charge_scale(step, target=OVERDRIVE):
    """Charge multiplier that brings a CSA step for CHARGE electrons to twice the overdrive."""
    if not np.isfinite(step) or step <= 0:
        raise LatencyError(f"the CSA step for {CHARGE} e- is {step * 1e3:.2f} mV")
    scale = 2 * target / step
    if not 0.5 <= scale <= 2:
        raise LatencyError(f"the CSA step for {CHARGE} e- is {step * 1e3:.2f} mV, too far from "
                           f"{2 * target * 1e3:g} mV to scale the charge")
    return scale


def check_overdrive(overdrive, target=OVERDRIVE, tolerance=OVERDRIVE_TOLERANCE):
    """Fail unless the settled overdrive at the disc input lies within tolerance of target."""
    if not np.isfinite(overdrive):
        raise LatencyError(f"overdrive is not a number ({overdrive})")
    if abs(overdrive - target) > tolerance:
        raise LatencyError(f"overdrive {overdrive * 1e3:.2f} mV is more than {tolerance * 1e3:g} mV "
                           f"from {target * 1e3:g} mV, so the latency is not at the specified overdrive")
    return overdrive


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


class Channel:
    """The nominal channel at one gain code, driven through one ngspice session."""

    def __init__(self, session, vddd):
        self.session = session
        self.vddd = vddd
        self.runs = 0

    def baseline(self, gain, code=MID_CODE):
        self.runs += 1
        params = dict(discbench.code_params(code, gain), tq=1.0, tstart=1.0)
        return float(self.session.transient(RAMP_START, f"baseline_{self.runs}.txt", params)["v(out)"][-1])

    def charge(self, gain, code=MID_CODE, step=discbench.MAX_STEP, scale=1.0):
        """Hold baseline and the waveforms of the charge, vthr held 20 mV over the baseline."""
        baseline = self.baseline(gain, code)
        self.runs += 1
        params = dict(discbench.code_params(code, gain), vbase=baseline, head=OVERDRIVE,
                      tq=CHARGE_TIME, tstart=1.0, qscale=scale)
        return baseline, self.session.transient(CHARGE_TIME + SETTLE, f"charge_{self.runs}.txt", params,
                                                step=step)

    def calibrate(self):
        """Gain code whose step for CHARGE electrons lies nearest twice the overdrive, and its step.

        The step falls as the code rises, so a search by halves finds both codes
        around the target.
        """
        steps = {}
        low, high = 0, GAIN_CODES - 1
        while low <= high:
            gain = (low + high) // 2
            baseline, waves = self.charge(gain)
            steps[gain] = float(waves["v(out)"][-1]) - baseline
            note(f"gain code {gain}: {steps[gain] * 1e3:.2f} mV")
            if steps[gain] > 2 * OVERDRIVE:
                low = gain + 1
            else:
                high = gain - 1
        gain = min(steps, key=lambda gain: (abs(steps[gain] - 2 * OVERDRIVE), gain))
        return gain, steps[gain]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = stimulus.supply("vddd")
    stop = CHARGE_TIME + SETTLE

    session = discbench.Session(folder / "csa", discbench.deck(
        "latency through the CSA", charge=CHARGE), saved=SAVED)
    try:
        # Calibrate the gain and trim the nominal channel, as at test
        channel = Channel(session, vddd)
        gain, step = channel.calibrate()
        search = Search(session, vddd, channel.baseline(gain), gain)
        code, _ = search.run()
        note(f"gain code {gain}, trim code {code}")

        # Scale the charge to the calibrated step, because at cap-high corners no gain code
        # reaches twice the overdrive with CHARGE electrons
        scale = charge_scale(step)
        print(f"charge_e = {CHARGE * scale:.0f}")

        # Time the charge through the CSA, on a fine step since the default one quantises the latency
        baseline, waves = channel.charge(gain, code, step=TIMING_STEP, scale=scale)
    finally:
        session.close()
    time, out, vthr, hit = waves_columns(waves)
    through_csa = latency(time, out, vthr, hit, vddd, after=CHARGE_TIME)
    swing = stage_swing(time, [waves["v(tp)"], waves["v(tn)"]], CHARGE_TIME, stop)
    tau = settling_tau(time, out, CHARGE_TIME + stimulus.PULSE_WIDTH, stop)
    overdrive = out[-1] - vthr[-1]
    note(f"latency {through_csa * 1e9:.2f} ns, CSA tau {tau * 1e9:.1f} ns")
    print(f"final_overdrive_mv = {overdrive * 1e3:.3f}", flush=True)
    check_overdrive(overdrive)

    # Step the disc alone from 20 mV under to 20 mV over vthr
    moment = RAMP_START
    session = discbench.Session(folder / "step", discbench.deck(
        "disc latency for a step", step=(moment, baseline, baseline + 2 * OVERDRIVE)))
    try:
        params = dict(discbench.code_params(code, gain), vbase=baseline, head=OVERDRIVE, tstart=1.0)
        waves = session.transient(moment + SETTLE / 2, "step.txt", params, step=TIMING_STEP)
    finally:
        session.close()
    disc_only = latency(*waves_columns(waves), vddd, after=moment)

    print(f"latency_ns = {through_csa * 1e9:.3f}")
    print(f"csa_tau_ns = {tau * 1e9:.2f}")
    print(f"disc_step_latency_ns = {disc_only * 1e9:.3f}")
    print(f"stage_one_swing_mv = {swing * 1e3:.2f}")
    print(f"gain_code = {gain}")
    print(f"trim_code = {code}")
    print(f"baseline_v = {baseline:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (LatencyError, WaveformError, SpiceError, SearchError, TripError) as error:
        print(f"latency: {error}", file=sys.stderr)
        sys.exit(1)
