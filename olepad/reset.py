"""Reset test of the control logic in Icarus."""

import os
import re
import sys
from pathlib import Path

from olepad import icarus

RTL = "rtl/channel_control.sv"
SOURCES = [RTL, "benches/reset_test.sv"]
MODULE = "channel_control"
PORT = re.compile(r"(input|output)\s+logic\s*(?:\[(\d+):0\]\s*)?(\w+)\s*,?$")
UNKNOWN = re.compile(r"unknown (\S+) (\d+) (\w+)\[(\d+)\] ([xzXZ])$")
CHECKED = re.compile(r"checked (\d+) cases, (\d+) samples$")


class ResetError(ValueError):
    pass


def ports(text, module=MODULE):
    """Ports of a module's ANSI header, as [(direction, width, name)] in order."""
    match = re.search(rf"^module\s+{module}\s*\((.*?)^\);", text, flags=re.M | re.S)
    if not match:
        raise ResetError(f"no header of module {module}")
    found = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        port = PORT.match(line)
        if not port:
            raise ResetError(f"unreadable port {line!r}")
        direction, msb, name = port.groups()
        found.append((direction, int(msb) + 1 if msb else 1, name))
    names = [name for _, _, name in found]
    for needed in ("clk", "rst_n"):
        if needed not in names:
            raise ResetError(f"module {module} has no {needed}")
    if not any(direction == "output" for direction, _, _ in found):
        raise ResetError(f"module {module} has no output")
    return found


def harness(found):
    """Declarations, input drive and output check of the reset test, for its include file."""
    inputs = [(width, name) for direction, width, name in found
              if direction == "input" and name not in ("clk", "rst_n")]
    outputs = [(width, name) for direction, width, name in found if direction == "output"]
    if any(width > 64 for width, _ in outputs):
        raise ResetError("an output is wider than 64 bits")
    lines = ["logic clk;", "logic rst_n;"]
    lines += [f"logic [{width - 1}:0] {name};" for width, name in inputs + outputs]
    lines.append(f"localparam int INPUTS = {sum(width for width, _ in inputs)};")
    lines.append("task automatic drive(input logic [INPUTS-1:0] value);")
    lines.append(f"    {{{', '.join(name for _, name in inputs)}}} = value;")
    lines.append("endtask")
    lines.append("task automatic check_outputs(input string label);")
    lines += [f'    look(label, "{name}", {name}, {width});' for width, name in outputs]
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def case_count(found):
    """Cases of the reset test: each input value after unknown inputs, each held throughout,
    and one with the clock unknown too."""
    width = sum(width for direction, width, name in found
                if direction == "input" and name not in ("clk", "rst_n"))
    return 2 * 2 ** width + 1


def unknown_outputs(log, cases):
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
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Write the ports of the logic as it stands
    found = ports((icarus.ROOT / RTL).read_text())
    (folder / "reset_ports.svh").write_text(harness(found))
    outputs = [name for direction, _, name in found if direction == "output"]
    print(f"checking {len(outputs)} outputs: {' '.join(outputs)}", file=sys.stderr)

    log = icarus.simulate(folder, "reset_test", SOURCES, "reset_test", includes=[folder])
    cases = case_count(found)
    unknown = unknown_outputs(log, cases)
    for output, seen in sorted(unknown.items()):
        case, time, bit, value = seen[0]
        print(f"unknown output: {output}[{bit}] = {value} in {case} at {time} ps, "
              f"{len(seen)} samples in all", file=sys.stderr)
    print(f"cases = {cases}")
    print(f"outputs = {len(outputs)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, icarus.IcarusError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
