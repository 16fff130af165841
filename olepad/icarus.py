"""Icarus Verilog runs for the logic benches."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class IcarusError(RuntimeError):
    pass


def simulate(folder, name, sources, top, defines=(), includes=(), timeout=1800):
    """Compile sources with iverilog and run them in vvp, echoing the log to stderr.

    Returns the log. A failed compile, a failed or timed-out run, or a missing tool raises.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [f"-I{Path(include).resolve()}" for include in includes]
    command += [str(ROOT / source) for source in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise IcarusError(f"iverilog: {error}") from None
    (folder / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed on {name}:\n{built.stdout}{built.stderr}")

    # Run and echo progress as it comes
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as sink:
            process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, cwd=folder)
            for line in process.stdout:
                sink.write(line)
                print(line, end="", file=sys.stderr)
            process.wait(timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise IcarusError(f"vvp: {error}") from None
    if process.returncode != 0:
        raise IcarusError(f"vvp exited with {process.returncode} on {name}")
    return log.read_text()
