"""Hold baseline of the whole channel after its arming reset and its first periodic reset.

The channel runs with its logic from a supply ramp, at the gain code that calibration keeps
at the corner, with vthr far above the baseline so that no hit comes. The baseline is read
a fixed number of cycles after each reset opens, where the trim search takes it, so that a
run over mismatch samples sets the trim search's baselines beside the whole channel's, sample
by sample. --probe adds the CSA's bias and weak-path nodes at each baseline.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from olepad import channeldeck, coredeck, stimulus
from olepad.coredeck import ENABLE, RAMP, RESET_RELEASE, reset_starts
from olepad.trim_search import BASELINE_CYCLES, CALIBRATED_GAIN
from olepad.waveform import WaveformError, require_stop

# vthr far above any baseline, so that no hit comes
VTHR = 0.60
# The settle count after enable, the arming reset and one periodic-reset period
STOP = ENABLE + (33 + 64 + BASELINE_CYCLES + 2) * stimulus.PERIOD
SAVED = ["v(pad)"]
PROBES = ["ibf", "vbnf", "vbn", "vgw", "vcp", "vcn", "fold", "sink", "vrep", "st"]
# At 1e-4 the baseline after the periodic reset of samples 1 and 4 at ss_cold lay within
# 0.3 mV of a run at 1e-5 with a 2 ns step
OPTIONS = ("reltol=1e-4",)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=int, default=None,
                        help="gain code, by default the one that the gain calibration keeps at the corner")
    parser.add_argument("--vthr", type=float, default=VTHR)
    parser.add_argument("--probe", action="store_true")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gain = CALIBRATED_GAIN[os.environ.get("SIGNOFF_CORNER", "")] if args.gain is None else args.gain
    vddd = stimulus.supply("vddd")
    refs = dict(coredeck.references(), vthr=args.vthr)
    probes = [f"v(xch.xcore.xcsa.{name})" for name in PROBES] if args.probe else []
    text = channeldeck.deck(folder, "hold baseline after the arming and periodic resets", refs, STOP,
                            rst_n=[(RESET_RELEASE, 1)], enable=[(ENABLE, 1)], ramp=RAMP,
                            initial_gain=gain, saved=SAVED + probes, options=OPTIONS)
    waves = channeldeck.simulate(folder, "run", text)
    require_stop(waves, STOP)
    time, out = waves["time"], waves["v(xch.out)"]
    starts = reset_starts(time, waves["v(xch.rst)"], vddd)
    if len(starts) < 2:
        raise WaveformError(f"expected the arming and a periodic reset, found {len(starts)} resets from hold")
    hits = np.count_nonzero(np.diff((waves["v(hit)"] > vddd / 2).astype(int)) > 0)
    for name, start in (("arming", starts[0]), ("periodic", starts[1])):
        moment = start + BASELINE_CYCLES * stimulus.PERIOD
        if moment > time[-1]:
            raise WaveformError(f"the {name} reset's baseline lies after the run's end")
        print(f"{name}_reset_us = {start * 1e6:.4f}")
        print(f"{name}_baseline_mv = {np.interp(moment, time, out) * 1e3:.4f}")
        for probe, vector in zip(PROBES, probes):
            print(f"{name}_{probe}_mv = {np.interp(moment, time, waves[vector]) * 1e3:.4f}")
    print(f"hits = {hits}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"channel_baseline: {error}", file=sys.stderr)
        sys.exit(1)
