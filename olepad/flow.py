"""OpenROAD flow of the control logic and its sign-off figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "channel_control"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"corner (\w+) (setup|hold) slack (-?\d+(?:\.\d+)?) paths (\d+)$")
DERATE_LINE = re.compile(r"set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)$")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DRC_DECK = Path("platforms") / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class FlowError(ValueError):
    pass


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, in ns, from the flow's corner report."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"corner report line {number}: unreadable {line!r}")
        corner, kind, slack, paths = match.groups()
        if int(paths) == 0:
            raise FlowError(f"corner report line {number}: no timed path")
        if (corner, kind) in found:
            raise FlowError(f"corner report line {number}: {corner} {kind} given twice")
        found[(corner, kind)] = float(slack)
    missing = [f"{corner} {kind}" for corner in corners for kind in ("setup", "hold")
               if (corner, kind) not in found]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return found


def derate_pct(text):
    """On-chip variation derate of an SDC, in percent, the lesser of its early and late sides.

    Both sides must be set, for every delay kind, and with no other qualifier.
    """
    early = late = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable derate {line!r}")
        options, value = match.group(1).split(), float(match.group(2))
        if options == ["-early"]:
            early = value
        elif options == ["-late"]:
            late = value
        else:
            raise FlowError(f"derate with other options {line!r}")
    if early is None or late is None:
        raise FlowError("the SDC does not derate both early and late paths")
    return 100 * min(1 - early, late - 1)


def metric(path, key):
    """One integer count from a flow metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no metrics file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def drc_count(path):
    """Markers in the KLayout DRC database."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no DRC report")
    text = path.read_text()
    if not text.rstrip().endswith("</report-database>"):
        raise FlowError(f"{path}: truncated DRC report")
    return text.count("<item>")


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def single_thread_deck(flow_home, work):
    """A run-time copy of the platform's DRC deck that runs on one thread."""
    source = Path(flow_home) / DRC_DECK
    if not source.is_file():
        raise FlowError(f"{source}: no DRC deck")
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", source.read_text(), flags=re.M)
    if count != 1:
        raise FlowError(f"{source}: {count} thread settings, expected one")
    deck = Path(work) / source.name
    deck.write_text(text)
    return deck


def run_flow(work, targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    deck = single_thread_deck(flow_home, work)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", f"KLAYOUT_DRC_FILE={deck}", *targets]
    log = Path(work) / "flow.log"
    print(f"running {' '.join(targets)} in {work}", file=sys.stderr)
    with open(log, "w") as sink:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            sink.write(line)
            if line.startswith(("Running ", "[ERROR", "Error", "make: ***")):
                print(line, end="", file=sys.stderr)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with {process.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from nothing, so that no report of an earlier run is read
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    run_flow(work, ["finish", "drc"])
    where = folders(work)

    # Slack of each corner and the derate of the final SDC
    report = where["reports"] / "6_corners.rpt"
    if not report.is_file():
        raise FlowError(f"{report}: no corner report")
    slacks = corner_slacks(report.read_text())
    sdc = where["results"] / "6_final.sdc"
    if not sdc.is_file():
        raise FlowError(f"{sdc}: no final SDC")
    derate = derate_pct(sdc.read_text())

    # Routing, antenna, electrical and layout rule violations
    counts = {key: metric(where["logs"] / "5_2_route.json", key) for key in ROUTE_COUNTS}
    counts.update({key: metric(where["logs"] / "6_report.json", key) for key in FINISH_COUNTS})
    counts["klayout_drc"] = drc_count(where["reports"] / "6_drc.lyrdb")
    for key, value in counts.items():
        if value:
            print(f"violation: {key} = {value}", file=sys.stderr)
    if not (where["results"] / "6_final.gds").is_file():
        raise FlowError("no routed GDS")

    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"derate_pct = {derate:.4g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
