"""Self-checking bench of the control logic around the channel model."""

import os
import re
import sys
from pathlib import Path

from olepad import icarus

SOURCES = ["rtl/channel_control.sv", "model/channel_model.sv", "model/csa_model.sv",
           "model/disc_model.sv", "model/sar_dac_model.sv", "model/sar_comparator_model.sv",
           "benches/logic_bench.sv"]
# Hits and requests over the 64-cycle window, enable rising, charge before arm,
# enable falling, reset, second hit and request across a conversion, the repeated reset,
# requests while disabled and settling, lost hits and a disc held high
CASES = 1280 + 1280 + 200 + 480 + 320 + 280 + 320 + 280 + 120 + 128 + 260 + 732 + 16
FAILURE = re.compile(r"fail (\S+): (.+)$")
SUMMARY = re.compile(r"logic bench: (\d+) cases, (\d+) failures, (\d+) conversions due, "
                     r"(\d+) none due, (\d+) disc edges on a clock edge, "
                     r"(\d+) ns dead in the window$")


class LogicError(ValueError):
    pass


def read_log(log, cases=CASES):
    """Failing cases and totals of a logic bench log.

    Returns (failures as [(case, message)], totals as a dict). The log must end with its
    summary, which must count the cases asked for and as many failures as it lists.
    """
    failures, totals = [], None
    for number, line in enumerate(log.splitlines(), start=1):
        if line.startswith("fail"):
            match = FAILURE.match(line)
            if not match:
                raise LogicError(f"line {number}: unreadable failure {line!r}")
            failures.append(match.groups())
        elif line.startswith("logic bench:"):
            match = SUMMARY.match(line)
            if not match:
                raise LogicError(f"line {number}: unreadable summary {line!r}")
            keys = ("cases", "failures", "due", "none_due", "races", "dead_ns")
            totals = dict(zip(keys, (int(value) for value in match.groups())))
    if totals is None:
        raise LogicError("the bench ended before its summary")
    if totals["cases"] != cases:
        raise LogicError(f"{totals['cases']} cases run, expected {cases}")
    if totals["failures"] != len(failures):
        raise LogicError(f"the summary counts {totals['failures']} failures, the log lists "
                         f"{len(failures)}")
    return failures, totals


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    log = icarus.simulate(folder, "logic_bench", SOURCES, "logic_bench")
    failures, totals = read_log(log)
    for case, message in failures:
        print(f"failing case {case}: {message}", file=sys.stderr)
    print(f"cases = {totals['cases']}")
    print(f"conversions_due = {totals['due']}")
    print(f"none_due = {totals['none_due']}")
    print(f"clock_edge_races = {totals['races']}")
    print(f"dead_time_ns = {totals['dead_ns']}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, icarus.IcarusError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
