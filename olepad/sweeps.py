"""Sweeps outside CI: start-up at every clock phase and the gain calibration one code a run"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "sim/olepad.toml"
LOGS = Path("build/sweeps")
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BENCHES = {
    "startup_phases": "Start-up at eight phases of the clock, each trim end and both orders of ``rst_n`` and "
                      "``enable`` (32 runs a corner), each closed by a 15,000 e- hit",
    "gain_runs": "Gain calibration with each of the eight gain codes in its own transient",
}


class SweepError(ValueError):
    pass


def figures(text):
    """The `name = value` lines that a bench printed, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def run(bench, corner):
    """One bench at one corner; returns its exit code and what it printed."""
    out = LOGS / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    print(f"{bench} at {corner}: running", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(out.glob(f"spec/{bench}/{corner}/command.log"))
    if not logs:
        raise SweepError(f"{bench} at {corner}: no command.log under {out}")
    text = logs[0].read_text()
    print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    return result.returncode, text


def section(bench, results):
    """One bench's table: every figure by corner, and each failing run's last line."""
    names = []
    for _, text in results.values():
        names += [name for name in figures(text) if name not in names]
    lines = [bench, "-" * len(bench), "", BENCHES[bench] + ".", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure"] + [f"     - {corner}" for corner in results]
    for name in names:
        lines.append(f"   * - ``{name}``")
        lines += [f"     - {figures(text).get(name, 'not printed')}" for _, text in results.values()]
    lines.append("")
    for corner, (code, text) in results.items():
        if code != 0:
            last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
            lines += [f"At {corner} the bench failed: ``{last[0].strip()}``", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/sweeps.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    corners = args.corners.split(",")

    lines = ["Sweeps", "======", "",
             "These sweeps are longer than CI allows. CI runs the start-up bench at one offset on each side "
             "of a clock edge, and steps the gain calibration through two transients. This file is written "
             "by ``make sweeps`` (olepad/sweeps.py) on the extracted CSA, disc and trim DAC and the schematic "
             "bias, SAR DAC and comparator; do not edit it by hand.", ""]
    for bench in BENCHES:
        results = {corner: run(bench, corner) for corner in corners}
        lines += section(bench, results)
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
