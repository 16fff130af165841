"""Corner crossings"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/olepad.toml"
LOGS = Path("build/crossings")

# Shortest bench of each block; every bench also runs the bias cell
BENCHES = {
    "stability": "csa",
    "noise": "csa",
    "latency": "disc",
    "trim_lsb": "trim_dac",
    "sar": "sar_dac, sar_comparator",
}

# row NAME, VERDICT on the NETLIST: WORST (LIMITS) at CORNER [CONDITIONS][; N values from A to B[, K outside]]
ROW = re.compile(r"^row (\S+), (met|missed)\b[^:]*: (.*?\)) at (\S+)((?: \S+=\S+)*)(?:; (.*))?$")


class CrossingsError(ValueError):
    pass


def crossing_corners(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["corner"]


def parse(text):
    """Rows of one signoff sim output over several corners."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise CrossingsError(f"unparsed row line: {line!r}")
        name, verdict, worst, corner, condition, spread = match.groups()
        rows.append({"row": name, "verdict": verdict, "worst": worst,
                     "corner": corner + condition, "spread": spread or ""})
    return rows


def run(bench, corners):
    """One bench at every crossing, one ngspice at a time; its output goes to a log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", "1", "--out", str(LOGS / bench)]
    print(f"{bench}: running at {len(corners)} corners", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (LOGS / f"{bench}.log").write_text(result.stdout + result.stderr)
    print(f"{bench}: exit {result.returncode}", flush=True)


def results(benches, corners):
    """(bench, rows, error) for each bench, from its log."""
    found = []
    for bench in benches:
        log = LOGS / f"{bench}.log"
        if not log.exists():
            found.append((bench, None, "no log"))
            continue
        text = log.read_text()
        try:
            rows = parse(text)
        except CrossingsError as error:
            found.append((bench, None, str(error)))
            continue
        ran = [corner for corner in corners if re.search(rf"^{bench} {corner}\b.*:", text, re.M)]
        missing = [corner for corner in corners if corner not in ran]
        if not rows or missing:
            found.append((bench, None, f"no figures at {', '.join(missing) or 'any corner'}"))
            continue
        found.append((bench, rows, ""))
    return found


def describe(corner):
    passives = "typical passives"
    if "res" in corner:
        passives = f"res and cap {corner['res']}"
    return f"{corner['process']}, {corner['temp']} C, {corner['vdd']} V, {passives}"


def write(found, corners, path):
    """The report in reStructuredText; returns the count of rows missed and benches failed."""
    lines = [
        "Corner crossings",
        "================",
        "",
        "The locked corners pair slow devices with cold, low supply and slow passives, and fast devices",
        "with hot, high supply and fast passives. The crossings below break those pairs. Each block's",
        "shortest bench runs once at each crossing on the schematics, with ``make crossings``",
        "(olepad/crossings.py and crossings/olepad.toml), which writes this file, failures included.",
        "Every row of a bench is judged at every crossing, also a row that CI judges at fewer corners.",
        "The bias cell is in every bench.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    for corner in corners:
        lines += [f"   * - {corner['name']}", f"     - {describe(corner)}"]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench (block)",
        "     - Row",
        "     - Result",
        "     - Worst figure",
        "     - Worst at",
        "     - Over the crossings",
    ]
    misses = 0
    for bench, rows, error in found:
        label = f"{bench} ({BENCHES[bench]})"
        if rows is None:
            misses += 1
            lines += [f"   * - {label}", "     - all", "     - failed", f"     - {error}", "     -", "     -"]
            continue
        for row in rows:
            misses += row["verdict"] != "met"
            lines += [f"   * - {label}", f"     - {row['row']}", f"     - {row['verdict']}",
                      f"     - {row['worst']}", f"     - {row['corner']}", f"     - {row['spread']}"]
    lines += ["", f"Rows missed or benches failed: {misses}.", ""]
    Path(path).write_text("\n".join(lines))
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--report-only", action="store_true", help="write the report from the last logs")
    args = parser.parse_args()

    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    benches = args.bench or list(BENCHES)
    LOGS.mkdir(parents=True, exist_ok=True)

    # Run every bench at every crossing
    if not args.report_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda bench: run(bench, names), benches))

    misses = write(results(list(BENCHES), names), corners, args.out)
    print(f"crossings: {misses} rows missed or benches failed, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
