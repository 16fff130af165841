"""Reset test of the control logic in Icarus."""

import os
import re
import sys
from pathlib import Path

from olepad import icarus

SOURCES = ["rtl/channel_control.sv", "benches/reset_test.sv"]
CASES = 33
UNKNOWN = re.compile(r"unknown (\S+) (\d+) (\w+)\[(\d+)\] ([xzXZ])$")
CHECKED = re.compile(r"checked (\d+) cases, (\d+) samples$")


class ResetError(ValueError):
    pass


def unknown_outputs(log, cases=CASES):
    """Outputs seen unknown in a reset test log, as {output: [(case, time, bit, value)]}.

    The log must end its run with the count of checked cases, which must equal cases.
    """
    found, checked = {}, None
    for number, line in enumerate(log.splitlines(), start=1):
        if line.startswith("unknown"):
            match = UNKNOWN.match(line)
            if not match:
                raise ResetError(f"line {number}: unreadable report {line!r}")
            case, time, output, bit, value = match.groups()
            found.setdefault(output, []).append((case, int(time), int(bit), value.lower()))
        elif line.startswith("checked"):
            match = CHECKED.match(line)
            if not match:
                raise ResetError(f"line {number}: unreadable summary {line!r}")
            checked = int(match.group(1))
    if checked is None:
        raise ResetError("the test ended before its summary")
    if checked != cases:
        raise ResetError(f"{checked} cases checked, expected {cases}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/reset"))
    log = icarus.simulate(folder, "reset_test", SOURCES, "reset_test")
    found = unknown_outputs(log)
    for output, seen in sorted(found.items()):
        case, time, bit, value = seen[0]
        print(f"unknown output: {output}[{bit}] = {value} in {case} at {time} ps, "
              f"{len(seen)} samples in all", file=sys.stderr)
    print(f"cases = {CASES}")
    print(f"unknown_outputs = {len(found)}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, icarus.IcarusError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
