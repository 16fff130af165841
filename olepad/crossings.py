"""Corner crossings"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/olepad.toml"

# Shortest bench of each block; every bench also runs the bias cell
BENCHES = {
    "stability": "csa",
    "noise": "csa",
    "latency": "disc",
    "trim_lsb": "trim_dac",
    "sar": "sar_dac, sar_comparator",
}

ROW = re.compile(r"^row (\S+), (met|missed|not met|unmet|failed)\b[^:]*: (.*?) at (\S+)$")


def crossing_corners(config):
    with open(config, "rb") as handle:
        return [corner for corner in tomllib.load(handle)["corner"]]


def parse(text):
    """Rows of one signoff sim output, as (row, verdict, figure) tuples."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise ValueError(f"unparsed row line: {line!r}")
        name, verdict, figure, _ = match.groups()
        rows.append((name, "met" if verdict == "met" else "missed", figure))
    return rows


def run(bench, corner, log_folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = log_folder / f"{bench}.{corner}.log"
    log.write_text(result.stdout + result.stderr)
    print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    if result.returncode != 0:
        return bench, corner, None, f"signoff sim exited {result.returncode}"
    try:
        rows = parse(result.stdout)
    except ValueError as error:
        return bench, corner, None, str(error)
    if not rows:
        return bench, corner, None, "no row printed"
    return bench, corner, rows, ""


def describe(corner):
    passives = "typical passives"
    if "res" in corner:
        passives = f"res and cap {corner['res']}"
    return f"{corner['process']}, {corner['temp']} C, {corner['vdd']} V, {passives}"


def write(results, corners, path):
    lines = [
        "Corner crossings",
        "================",
        "",
        "The locked corners pair slow devices with cold, low supply and slow passives, and fast devices",
        "with hot, high supply and fast passives. The crossings below break those pairs. Each block's",
        "shortest bench ran once at each crossing, on the schematics, with ``make crossings``",
        "(olepad/crossings.py, configuration crossings/olepad.toml). This file is written by that",
        "target, failures included. The bias cell is in every bench.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Conditions",
    ]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {describe(corner)}"]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Bench (block)",
        "     - Row",
        "     - Result",
        "     - Figure",
    ]
    misses = 0
    for bench, corner, rows, error in results:
        label = f"{bench} ({BENCHES[bench]})"
        if rows is None:
            misses += 1
            lines += [f"   * - {corner}", f"     - {label}", "     - all", "     - failed", f"     - {error}"]
            continue
        for name, verdict, figure in rows:
            misses += verdict != "met"
            lines += [f"   * - {corner}", f"     - {label}", f"     - {name}", f"     - {verdict}", f"     - {figure}"]
    lines += ["", f"Rows missed or benches failed: {misses}.", ""]
    Path(path).write_text("\n".join(lines))
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    args = parser.parse_args()

    corners = [c for c in crossing_corners(CONFIG)]
    benches = args.bench or list(BENCHES)
    log_folder = Path("build/crossings")
    log_folder.mkdir(parents=True, exist_ok=True)

    # Run every bench at every crossing
    jobs = [(bench, corner["name"]) for corner in corners for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, log_folder), jobs))

    misses = write(results, corners, args.out)
    print(f"crossings: {misses} rows missed or benches failed, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
