"""Plot of one channel run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from olepad import conversion  # noqa: E402
from olepad.waveform import read_wrdata  # noqa: E402


def plot(waves_path, image_path, vddd=1.8):
    waves = read_wrdata(waves_path)
    time = waves["time"] * 1e6
    print(f"plotting {waves_path} into {image_path}")

    # Read the output code at every sample
    code = np.zeros_like(time)
    for bit, name in enumerate(conversion.CODE_BITS):
        code += (waves[name] > vddd / 2) * (1 << bit)

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6), dpi=80)
    axes[0].plot(time, waves["v(xch.out)"], color="tab:blue")
    axes[0].set_ylabel("out (V)")
    axes[1].plot(time, waves["v(hit)"], color="tab:red", label="hit")
    axes[1].plot(time, waves["v(valid)"], color="tab:green", label="valid")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[1].set_ylabel("logic (V)")
    axes[2].plot(time, waves["v(xch.rst)"], label="wide", color="tab:purple")
    axes[2].plot(time, waves["v(xch.soft)"], label="soft", color="tab:orange")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[2].set_ylabel("reset (V)")
    axes[3].step(time, code, where="post", color="black")
    axes[3].set_ylabel("code")
    axes[3].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
