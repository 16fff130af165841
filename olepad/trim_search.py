"""Threshold trim search for one mismatch sample.

The channel's logic is recorded through start-up from the supply ramp. The sample's channel
core, which draws the channel's own devices, is driven with that recording from the settle
count's last wide step through the arming reset to hold after the first periodic reset, at
the gain code that calibration keeps at the corner, and the disc and trim DAC are ramped
there code by code, so that the untrimmed spread, the trim and the hold baseline's spread
are those of the baseline that the channel's periodic reset leaves.
"""

import os
import re
import sys
import time
from pathlib import Path

from olepad import channeldeck, coredeck, discbench, stimulus
from olepad.discbench import RAMP_RATE, SpiceError, note
from olepad.trip import CODES, TARGET_MV, TripError
from olepad.waveform import WaveformError, crossing

MID_CODE = 16
# The gain code that the gain calibration keeps at each corner (datasheet, Gain calibration):
# a chip is trimmed at the gain that it runs with
CALIBRATED_GAIN = {"tt": 2, "ss_cold": 0, "ff_hot": 6}
# Cycles from the opening of the periodic reset's wide step to the hold baseline
BASELINE_CYCLES = 9
# The logic's recording runs past the first periodic reset: the settle count after enable,
# the arming reset and 64 cycles of hold
RECORD_STOP = coredeck.ENABLE + 112 * stimulus.PERIOD
# The core starts from its operating point inside the settle count's last wide step, with the
# soft step and the filter bypass on, and follows the recording from there. Against the whole
# start-up from the supply ramp, at reltol 1e-4 and 5 ns, the nominal core and samples 1 and 4
# at ss_cold moved by under 0.15 mV and the far samples 10 and 19 by 4.1 and 3.4 mV, about
# as far as the whole start-up lies from the whole channel; a hold took about 60 s against 135 s.
START_AFTER_EDGE = 20e-9
# vthr while the core starts, far above its baseline, as in the whole-channel baseline bench
NOMINAL_VTHR = 0.6
LSB_GUESS = 2.9e-3
COARSE_RATE = 50e3
MAX_RAMPS = discbench.MAX_RAMPS
TARGET = TARGET_MV * 1e-3


class SearchError(RuntimeError):
    pass


def mismatch_switch(header):
    """The sample's MC_MM_SWITCH value from the sign-off header."""
    found = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d)", Path(header).read_text(), re.M)
    if not found:
        raise SearchError(f"{header}: no MC_MM_SWITCH parameter")
    return int(found.group(1))


def next_code(trips, lsb):
    """Next code to ramp, or None once the target is bracketed by adjacent codes.

    trips maps each ramped code to its threshold. Until the target is bracketed the
    code comes from the nearest threshold and the step; after that, by halving.
    """
    below = [code for code, value in trips.items() if value <= TARGET]
    above = [code for code, value in trips.items() if value > TARGET]
    low = max(below) if below else None
    high = min(above) if above else None
    if low == CODES - 1 or high == 0:
        return None

    if low is not None and high is not None:
        guess = (low + high) // 2
    else:
        nearest = min(trips, key=lambda code: abs(trips[code] - TARGET))
        guess = nearest + round((TARGET - trips[nearest]) / lsb)
        guess = min(max(guess, 0 if low is None else low + 1), CODES - 1 if high is None else high - 1)
    return None if guess in trips else guess


def local_lsb(trips):
    """Mean step between the two ramped codes that lie furthest apart."""
    codes = sorted(trips)
    if len(codes) < 2:
        raise SearchError("the step needs two ramped codes")
    lsb = (trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise SearchError(f"thresholds do not rise with the code ({lsb * 1e3:.3f} mV a code)")
    return lsb


def best_code(trips):
    return min(trips, key=lambda code: (abs(trips[code] - TARGET), code))


class Search:
    def __init__(self, session, vddd, vnominal, gain=discbench.GAIN_CODE):
        self.session = session
        self.gain = gain
        self.vddd = vddd
        self.vnominal = vnominal
        self.vthr_set = vnominal + TARGET
        self.trips = {}
        self.ramps = 0

    def ramp(self, code, expected, rate=RAMP_RATE):
        if self.ramps >= MAX_RAMPS:
            raise SearchError(f"no trim code after {MAX_RAMPS} ramps")
        threshold, runs = self.session.ramp(code, self.vddd, self.vthr_set, vbase=self.vnominal,
                                            expected=expected, rate=rate,
                                            file=f"ramp_{self.ramps + 1}.txt", gain=self.gain)
        self.ramps += runs
        note(f"ramp {self.ramps}: code {code} at {rate * 1e-3:g} mV/us, {threshold * 1e3:.3f} mV")
        return threshold

    def run(self):
        # Locate mid code coarsely, then measure it
        coarse = self.ramp(MID_CODE, None, COARSE_RATE)
        self.trips[MID_CODE] = self.ramp(MID_CODE, coarse)

        # Step to the code that the step predicts, halving where it misses
        lsb = LSB_GUESS
        code = next_code(self.trips, lsb)
        while code is not None:
            expected = self.trips[MID_CODE] + (code - MID_CODE) * lsb
            self.trips[code] = self.ramp(code, expected)
            lsb = local_lsb(self.trips)
            code = next_code(self.trips, lsb)
        return best_code(self.trips), lsb


def quiet(waves, vddd):
    """Fail a start-up in which the disc fired after arm: the logic would have reset the CSA."""
    armed = crossing(waves["time"], waves["v(arm)"], vddd / 2)
    if armed is None:
        raise SearchError("arm never rose in the recorded start-up")
    fired = crossing(waves["time"], waves["v(hit)"], vddd / 2, after=armed)
    if fired is not None:
        raise SearchError(f"the disc fired at {fired * 1e6:.3f} us in hold, after arm, "
                          "so the logic would have left the recorded sequence")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, _ = stimulus.signoff_paths()
    vddd = stimulus.supply("vddd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CALIBRATED_GAIN:
        raise SearchError(f"no calibrated gain code for corner {corner!r}")
    gain = CALIBRATED_GAIN[corner]
    switch = mismatch_switch(header)
    started = time.process_time()

    # Record the logic through start-up and find the hold baseline after its periodic reset
    recording = coredeck.record(folder, RECORD_STOP)
    starts = coredeck.reset_starts(recording["time"], recording["rst_gated"], vddd)
    if len(starts) < 2:
        raise SearchError(f"expected the arming and a periodic reset, found {len(starts)} resets from hold")
    reference = starts[1] + BASELINE_CYCLES * stimulus.PERIOD
    if reference > recording["time"][-1]:
        raise SearchError("the hold baseline lies after the recording's end")
    pulses = [edge for edge in coredeck.wide_edges(recording["time"], recording["rst_gated"], vddd)
              if edge < starts[0]]
    if not pulses:
        raise SearchError("no wide step of the settle count before the arming reset")
    start = pulses[-1] + START_AFTER_EDGE
    note(f"core from {start * 1e6:.4f} us, periodic reset at {starts[1] * 1e6:.4f} us, "
         f"baseline at {reference * 1e6:.4f} us, gain code {gain}")

    text = coredeck.core_deck(folder, "threshold trim search", recording, gain, reference, start=start)
    session = discbench.HoldSession(folder, text, reference - start, saved=discbench.SAVED + ["v(arm)"],
                                    spiceinit=channeldeck.SPICEINIT, step=coredeck.MAX_STEP)
    bits = discbench.code_params(MID_CODE, gain)
    try:
        # Find the nominal hold baseline with mismatch off
        vnominal = session.hold("nominal.txt", dict(bits, mc_mm_switch=0,
                                                    vbase=NOMINAL_VTHR - discbench.RAMP_HEADROOM))
        quiet(session.waves, vddd)
        note(f"nominal hold baseline {vnominal:.4f} V, mismatch switch {switch}")

        # Take the sample to hold after its periodic reset with vthr where the nominal core
        # started, as the whole-channel baseline bench has it, and trim it there, each ramp
        # starting at its head over the nominal baseline
        baseline = session.hold("hold.txt", dict(bits, mc_mm_switch=switch, vbase=vnominal,
                                                 head=NOMINAL_VTHR - vnominal))
        quiet(session.waves, vddd)
        note(f"hold baseline {baseline:.4f} V")
        search = Search(session, vddd, vnominal, gain=gain)
        code, lsb = search.run()
    finally:
        session.close()

    residual = abs(search.trips[code] - TARGET) / lsb
    untrimmed = search.trips[MID_CODE] - TARGET
    cpu = time.process_time() - started + os.times().children_user + os.times().children_system
    print(f"residual_lsb = {residual:.4f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"code = {code}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"baseline_shift_mv = {(baseline - vnominal) * 1e3:.4f}")
    print(f"hold_baseline_mv = {baseline * 1e3:.4f}")
    print(f"ramps = {search.ramps}")
    print(f"vthr_head_mv = {(vnominal + discbench.RAMP_HEADROOM) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TripError, WaveformError, SpiceError, SearchError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
