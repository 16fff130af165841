"""Real-number channel model runs in Icarus."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "rtl" / "channel_control.sv"]
BENCHES = ROOT / "benches"


class ModelError(RuntimeError):
    pass


def plusargs(params):
    """Plusargs of a parameter dict, such as +csa_gain_uv_per_e=4.1."""
    found = []
    for name, value in params.items():
        if isinstance(value, int):
            found.append(f"+{name}={value}")
        else:
            found.append(f"+{name}={value:.9g}")
    return found


def build(folder, bench):
    """Compile a bench top from benches/ with the model and the control RTL."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = BENCHES / f"{bench}.sv"
    if not source.is_file():
        raise ModelError(f"{source}: no such bench")
    missing = [path for path in SOURCES if not path.is_file()]
    if missing or len(SOURCES) < 2:
        raise ModelError(f"model sources missing: {missing or 'model/*.sv'}")
    output = folder / f"{bench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), str(source)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return output


def run(compiled, params, log):
    """Run a compiled bench with plusargs and return its printed lines.

    The bench must end with an `end` line, so that a run cut short is an error.
    """
    result = subprocess.run(["vvp", "-n", str(compiled)] + plusargs(params), capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not any(line.startswith("end ") for line in lines):
        raise ModelError(f"model run failed, see {log}")
    return lines


def events(lines):
    """Releases, hits, arms and conversions of a channel bench, times in s.

    Returns a dict of lists; each conversion is (time, code).
    """
    found = {"release": [], "hit": [], "arm": [], "valid": []}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] == "end":
            continue
        if fields[0] not in found:
            raise ModelError(f"unknown model output: {line!r}")
        try:
            moment = float(fields[1]) * 1e-9
            if fields[0] == "valid":
                found["valid"].append((moment, int(fields[2])))
            else:
                if len(fields) != 2:
                    raise ValueError(line)
                found[fields[0]].append(moment)
        except (IndexError, ValueError):
            raise ModelError(f"garbled model output: {line!r}") from None
    return found


def note(text):
    print(text, file=sys.stderr, flush=True)
