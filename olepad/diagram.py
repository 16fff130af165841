"""Block diagram of the channel for the datasheet."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

# Blocks as (label, x, y, width, height), in axis units
BLOCKS = {
    "csa": ("CSA\nCf 34 fF + gain bank\ntwo-step reset", 1.6, 2.6, 2.2, 1.3),
    "disc": ("disc\ntwo-stage comparator", 5.0, 3.6, 2.2, 1.0),
    "trim": ("trim_dac\n5-bit current steering", 5.0, 2.1, 2.2, 1.0),
    "dac": ("sar_dac\n8-bit MIM array", 5.0, 0.4, 2.2, 1.0),
    "cmp": ("sar_comparator\nStrongARM", 8.2, 0.4, 2.0, 1.0),
    "logic": ("channel_control\nSystemVerilog", 8.2, 2.6, 2.0, 1.3),
    "bias": ("bias\nmirrors of iref", 1.6, 0.4, 2.2, 1.0),
}

# Signals as (label, label position, points of the wire, arrow at its end)
WIRES = [
    ("out", (4.2, 3.35), [(3.8, 3.25), (4.4, 3.25), (4.4, 4.1), (5.0, 4.1)]),
    ("", None, [(4.4, 3.25), (4.4, 0.9), (5.0, 0.9)]),
    ("tp, tn", (6.5, 3.25), [(6.1, 3.1), (6.1, 3.6)]),
    ("hit", (7.7, 4.2), [(7.2, 4.1), (7.8, 4.1), (7.8, 3.5), (8.2, 3.5)]),
    ("top", (7.7, 1.0), [(7.2, 0.9), (8.2, 0.9)]),
    ("decision", (9.25, 1.9), [(9.2, 1.4), (9.2, 2.6)]),
    ("ib", (2.9, 1.9), [(2.7, 1.4), (2.7, 2.6)]),
    ("rst, soft, gain", (4.4, 4.45), [(9.2, 3.9), (9.2, 4.4), (2.7, 4.4), (2.7, 3.9)]),
    ("bits, sample", (7.5, 1.85), [(8.2, 3.0), (7.6, 3.0), (7.6, 1.75), (6.1, 1.75), (6.1, 1.4)]),
]


def draw(path):
    figure, axes = plt.subplots(figsize=(8.5, 4), dpi=80)
    axes.set_xlim(0, 11.6)
    axes.set_ylim(0, 4.9)
    axes.axis("off")

    # Draw the blocks
    for name, (label, x, y, width, height) in BLOCKS.items():
        colour = "#dde8f4" if name in ("csa", "disc", "trim") else "#eeeeee"
        axes.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="black"))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8)

    # Connect them
    for label, place, points in WIRES:
        xs, ys = zip(*points)
        axes.plot(xs[:-1] + (xs[-1],), ys, color="black", linewidth=1)
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=10))
        if place:
            axes.text(*place, label, fontsize=7, ha="left" if label in ("tp, tn", "ib") else "center",
                      va="bottom")

    # Mark the pad and the chip-level pins
    axes.add_patch(FancyArrowPatch((0.4, 3.25), (1.6, 3.25), arrowstyle="-|>", mutation_scale=10))
    axes.text(0.4, 3.35, "pad, 1 pF", fontsize=7, va="bottom")
    axes.add_patch(FancyArrowPatch((0.4, 0.9), (1.6, 0.9), arrowstyle="-|>", mutation_scale=10))
    axes.text(0.4, 1.0, "iref", fontsize=7, va="bottom")
    axes.text(10.3, 3.25, "clk, rst_n, enable,\next_trigger in\ncode[7:0], valid,\nbusy out",
              fontsize=7, ha="left", va="center")
    axes.text(6.1, 4.7, "vthr", fontsize=7, ha="center")
    axes.text(6.1, 0.1, "vped, vrefh, vcm", fontsize=7, ha="center")
    axes.text(0.2, 0.1, "blue: drawn and extracted", fontsize=7)

    figure.tight_layout()
    figure.savefig(path)
    print(f"diagram: wrote {path}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png")
