"""CSA hold drift after a full-scale hit and its reset."""

import os
import sys
from pathlib import Path

import numpy as np

from olepad import csabench, stimulus
from olepad.baseline import STEP, deck
from olepad.csabench import BenchError
from olepad.waveform import WaveformError, read_wrdata

HIT = (3.0e-6, 118000)
RESET = 4.0e-6
SETTLE = 0.4e-6
PERIOD = 12.8e-6
STOP = RESET + 2 * STEP + SETTLE + PERIOD
SAVED = ["v(in)", "v(out)", "v(xcsa.fold)"]


def drift_figures(hit_path, quiet_path, reset=RESET, stop=STOP):
    """Drift of `out` over one reset period after the reset, with and without the hit, in mV.

    The quiet run's drift (leakage at the input node) is taken from the hit run's, and
    what is left is the memory of the swing.
    """
    figures = {}
    for name, path in (("hit", hit_path), ("quiet", quiet_path)):
        data = read_wrdata(path)
        time = data["time"]
        if time[-1] < stop * 0.999:
            raise WaveformError(f"{path}: ends at {time[-1]:.3g} s, before {stop:.3g} s")
        start = reset + 2 * STEP + SETTLE
        if time[0] > reset:
            raise WaveformError(f"{path}: starts after the reset")
        window = time >= start
        out = data["v(out)"][window]
        figures[f"{name}_drift_mv"] = (out[-1] - out[0]) * 1e3
        figures[f"{name}_drift_span_mv"] = (out.max() - out.min()) * 1e3
        figures[f"{name}_fold_min_v"] = data["v(xcsa.fold)"][time >= reset - STEP].min()
        before = (time > reset - STEP) & (time < reset - 10e-9)
        figures[f"{name}_peak_mv"] = data["v(out)"][before].max() * 1e3
    if figures["hit_peak_mv"] - figures["quiet_peak_mv"] < 100:
        raise BenchError("the hit did not swing out by 100 mV")
    figures["memory_mv"] = figures["hit_drift_mv"] - figures["quiet_drift_mv"]
    return figures


def main():
    paths = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # The disabled disc needs gmin stepping at the start of each run
    runs = {}
    for name, hit in (("hit", HIT), ("quiet", None)):
        run_folder, _ = csabench.run(folder, name, deck(list(paths), vdd, vddd, RESET, STOP, hit, SAVED),
                                     stepping=True)
        runs[name] = run_folder / "release.txt"
    for name, value in drift_figures(runs["hit"], runs["quiet"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError) as error:
        print(f"swing: {error}", file=sys.stderr)
        sys.exit(1)
