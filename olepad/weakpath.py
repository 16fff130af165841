"""Weak reset path resistance in the soft step."""

import os
import sys
from pathlib import Path

from olepad import csabench, stimulus
from olepad.csabench import BenchError
from olepad.operating import OperatingError, find, read_show


def resistance(parameters):
    """Channel resistance in MOhm from the output conductance at the operating point."""
    try:
        conductance = parameters["gds"]
    except KeyError:
        raise OperatingError("no gds in the operating point") from None
    if conductance <= 0:
        raise OperatingError(f"weak path conductance {conductance:.3g} S is not positive")
    return 1e-6 / conductance


def main():
    paths = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist_text = paths[1].read_text()

    # Soft step: the weak path alone between in and out
    lines = ["olepad CSA weak path, soft step"] + [f".include {path}" for path in paths] + [""]
    lines += csabench.csa_with_loads(vdd, vddd)
    lines += csabench.held_controls(0, 1, vddd, False)
    control = [".control", "op", "print v(in) v(out)", "show m : gds vds vgs", ".endc", ".end", ""]
    _, log = csabench.run_from_start(folder, "soft", lines, control)

    weak = find(read_show(log), csabench.resolve(netlist_text, "xcsa.xmw"))
    print(f"weak_path_mohm = {resistance(weak):.6g}")
    print(f"vin_soft_v = {csabench.printed(log, 'v(in)'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OperatingError, KeyError) as error:
        print(f"weakpath: {error}", file=sys.stderr)
        sys.exit(1)
