"""Hold baseline of the whole channel after its arming reset and its first periodic reset.

The channel runs with its logic from a supply ramp, with vthr far above the baseline so that
no hit comes. The baseline is read a fixed number of cycles after each reset opens, where
the trim search takes it, so that a run over mismatch samples checks that bench's
hold-baseline spread against the channel's own sequence.
"""

import os
import sys
from pathlib import Path

import numpy as np

from olepad import channeldeck, stimulus
from olepad.channel import PEDESTAL_BELOW_MV, SPAN, VCM, NOMINAL_GAIN
from olepad.discbench import BASELINE_CYCLES
from olepad.waveform import WaveformError, crossing, require_stop

RAMP = 2e-6
RESET_RELEASE = 2.5e-6
ENABLE = 3.0e-6
# vthr far above any baseline, so that no hit comes; the pedestal about where the channel sets it
VTHR = 0.60
NOMINAL_BASELINE = 0.497
# Wide steps further apart than this are resets from hold; the settle count's come every third cycle
SETTLE_GAP = 5 * stimulus.PERIOD
# The settle count after enable, the arming reset and one periodic-reset period
STOP = ENABLE + (33 + 64 + BASELINE_CYCLES + 2) * stimulus.PERIOD
SAVED = ["v(pad)"]
# The baseline that a reset from hold leaves needs a tighter reltol than the channel benches'
OPTIONS = ("reltol=1e-4",)


def reset_starts(time, wide, vddd):
    """Rising edges of the wide step that follow a hold, not the settle count's pulses."""
    edges = []
    after = None
    while True:
        edge = crossing(time, wide, vddd / 2, rising=True, after=after)
        if edge is None:
            break
        edges.append(edge)
        after = edge + stimulus.PERIOD / 4
    return [later for earlier, later in zip(edges, edges[1:]) if later - earlier > SETTLE_GAP]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = stimulus.supply("vddd")
    vped = NOMINAL_BASELINE - PEDESTAL_BELOW_MV * 1e-3
    refs = {"vthr": VTHR, "vped": vped, "vrefh": vped + SPAN, "vcm": VCM}
    text = channeldeck.deck(folder, "hold baseline after the arming and periodic resets", refs, STOP,
                            rst_n=[(RESET_RELEASE, 1)], enable=[(ENABLE, 1)], ramp=RAMP,
                            initial_gain=NOMINAL_GAIN, saved=SAVED, options=OPTIONS)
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
    print(f"hits = {hits}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError) as error:
        print(f"channel_baseline: {error}", file=sys.stderr)
        sys.exit(1)
