"""CSA hold baseline after a reset."""

import os
import sys
from pathlib import Path

import numpy as np

from olepad import csabench, stimulus
from olepad.csabench import BenchError
from olepad.stability import ENABLE, RELEASE, SOFT_END, header
from olepad.waveform import WaveformError, read_wrdata

STEP = 100e-9
RESET = 3.0e-6
STOP = 4.2e-6
BEFORE_EDGE = 5e-9
HOLD_WINDOW = 0.2e-6
SAVED = ["v(in)", "v(out)", "v(xcsa.boost)"]


def deck(paths, vdd, vddd, reset=RESET, stop=STOP, hit=None, saved=SAVED):
    lines = header("olepad CSA hold baseline after a reset", paths)
    lines += csabench.csa_with_loads(vdd, vddd)
    lines += ["* start in reset with the disc enabled before release, then one channel reset"]
    lines += csabench.control("rst", vddd, [1, (RELEASE, 0), (reset, 1), (reset + STEP, 0)])
    lines += csabench.control("soft", vddd, [1, (SOFT_END, 0), (reset, 1), (reset + 2 * STEP, 0)])
    lines += csabench.control("en", vddd, [0, (ENABLE, 1)])
    if hit is not None:
        lines += ["", "* pad charge",
                  f"icharge in 0 pwl({stimulus.charge_pwl([hit])})"]
    lines += ["", f".tran 0.5n {stop:.6g} 0 1n",
              ".control", f"save {' '.join(saved)}", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata release.txt {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def baseline_figures(path, vdd, reset=RESET, stop=STOP):
    """Hold baseline after the reset that starts at `reset`, and v(in) at the end of its steps, in mV.

    The baseline is the mean of `out` over the last 0.2 us. The release step is the move of
    v(in) from the end of the wide step to hold, which the hold loop copies to `out`.
    """
    data = read_wrdata(path)
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise WaveformError(f"{path}: ends at {time[-1]:.3g} s, before {stop:.3g} s")
    if time[0] > reset:
        raise WaveformError(f"{path}: starts after the reset")
    window = time >= stop - HOLD_WINDOW
    vin, vout = data["v(in)"], data["v(out)"]
    figures = {
        "hold_baseline_mv": vout[window].mean() * 1e3,
        "in_wide_mv": np.interp(reset + STEP - BEFORE_EDGE, time, vin) * 1e3,
        "in_soft_mv": np.interp(reset + 2 * STEP - BEFORE_EDGE, time, vin) * 1e3,
        "out_soft_mv": np.interp(reset + 2 * STEP - BEFORE_EDGE, time, vout) * 1e3,
        "in_hold_mv": vin[window].mean() * 1e3,
        "first_baseline_mv": np.interp(reset - BEFORE_EDGE, time, vout) * 1e3,
    }
    figures["release_step_mv"] = figures["in_hold_mv"] - figures["in_wide_mv"]
    rise, fall = csabench.pulse(time, data["v(xcsa.boost)"], vdd / 2, reset - BEFORE_EDGE)
    figures["boost_ns"] = (fall - rise) * 1e9
    figures["boost_to_release_ns"] = (reset + STEP - fall) * 1e9
    return figures


def main():
    paths = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # The disabled disc needs gmin stepping at the start of the run
    run_folder, _ = csabench.run(folder, "release", deck(list(paths), vdd, vddd), stepping=True)
    for name, value in baseline_figures(run_folder / "release.txt", vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError) as error:
        print(f"baseline: {error}", file=sys.stderr)
        sys.exit(1)
