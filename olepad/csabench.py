"""CSA bench decks."""

import re
import subprocess
from pathlib import Path

from olepad import stimulus
from olepad.waveform import crossing

GAIN_CODE = 7
STEPPING = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def probe_cell(netlist_text):
    """A copy of the csa subcircuit, csa_probe, whose input devices take their gate from a new port.

    The loop is broken between `in` and the input gates, where the bench places its probe.
    """
    match = re.search(r"^\.subckt\s+csa\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError("no csa subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    if "in" not in ports:
        raise BenchError("the csa subcircuit has no port in")
    lines = []
    moved = 0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xXmM" and "nfet_01v8_lvt" in fields[5] \
                and fields[2] == "in":
            fields[2] = "probe_gate"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError("no input device has its gate on in")
    return "\n".join([f".subckt csa_probe {' '.join(ports)} probe_gate", *lines, ".ends csa_probe",
                      ""]), moved


# Devices that the benches probe, by model, gate and channel nets, so that an
# extracted netlist with renumbered devices serves as well as the schematic
ROLES = {
    "xmi[0]": ("nfet_01v8_lvt", "in", {"fold", "vssa"}),
    "xmps[0]": ("pfet_01v8", "ibf", {"fold", "vdda"}),
    "xmpa": ("pfet_01v8", "ibf", {"pa", "vdda"}),
    "xmns[0]": ("nfet_01v8", "vbnf", {"sink", "vssa"}),
    "xmnb": ("nfet_01v8", "vbn", {"nb", "vssa"}),
    "xmnp": ("nfet_01v8", "vbnf", {"vcp", "vssa"}),
    "xmpb": ("pfet_01v8", "ibf", {"vcn", "vdda"}),
    "xmpw": ("pfet_01v8", "ibf", {"vgw", "vdda"}),
    "xmw": ("nfet_01v8", "gw", {"out", "in"}),
    "xmpx[0]": ("pfet_01v8", "ibx", {"boostp", "vdda"}),
    "xmnx[0]": ("nfet_01v8", "vbnx", {"boostn", "vssa"}),
    "xmnxr": ("nfet_01v8", "vbnf", {"ibx", "vssa"}),
    "xmnbx": ("nfet_01v8", "vbnx", {"nbx", "vssa"}),
    "xmdlp": ("pfet_01v8", "rst", {"rdl", "vdda"}),
    "xmdln": ("nfet_01v8", "rst", {"rdx", "vssa"}),
}


def csa_elements(netlist_text):
    """Instances of the csa subcircuit as (name, nodes, model), continuation lines joined."""
    match = re.search(r"^\.subckt\s+csa\s.*?$(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError("no csa subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", match.group(1))
    elements = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if not models:
            continue
        elements.append((fields[0].lower(), [node.lower() for node in fields[1:models[0]]],
                         fields[models[0]][len("sky130_fd_pr__"):]))
    return elements


def device(netlist_text, role):
    """Instance name in the csa cell of a device of ROLES, such as xmps[0]."""
    model, gate, channel = ROLES[role]
    for name, nodes, kind in csa_elements(netlist_text):
        if kind == model and len(nodes) == 4 and nodes[1] == gate \
                and {nodes[0], nodes[2]} == channel:
            return name
    raise BenchError(f"no {model} with gate {gate} between {sorted(channel)} in the csa cell")


def resolve(netlist_text, path):
    """An instance path such as xcsa.xmps[0], with the csa device found by its role."""
    if not path.startswith("xcsa."):
        return path
    return "xcsa." + device(netlist_text, path[len("xcsa."):])


def capacitors_between(netlist_text, first, second):
    """Names of the MIM capacitors of the csa cell between two nets."""
    names = [name for name, nodes, kind in csa_elements(netlist_text)
             if kind.startswith("cap_mim") and set(nodes[:2]) == {first, second}]
    if not names:
        raise BenchError(f"no MIM capacitor between {first} and {second} in the csa cell")
    return names


def supplies(vdd, vddd):
    return [f"vdda vdda 0 {vdd}", "vssa vssa 0 0", "iiref vdda iref 1u", ""]


def run_from_start(folder, name, netlist, control):
    """Run a deck from nodesets that an earlier operating point of the same netlist gave.

    Newton does not converge from a zero start through the nested bias loops. The first
    operating point may therefore step gmin, and the deck itself must then converge from
    its result without stepping, which a solution that leans on gmin would not.
    """
    _, log_text = run(folder, f"{name}_start", "\n".join(
        netlist + [".control", "op", "print all", ".endc", ".end", ""]), stepping=True)
    voltages = [(node, value) for node, value in
                re.findall(r"^([\w.\[\]]+)\s*=\s*(\S+)", log_text, re.MULTILINE)
                if not node.endswith(("_source", "#branch"))]
    if len(voltages) < 10:
        raise BenchError(f"{name}: the start point printed too few node voltages")
    nodeset = ".nodeset " + " ".join(f"v({node})={float(value):.6g}" for node, value in voltages)
    return run(folder, name, "\n".join(netlist + [nodeset, ""] + control))


def loads(vdd, baseline_guess=0.45):
    """Pad model, disc, trim DAC and SAR DAC around the CSA, the DAC tracking `out`."""
    vped = baseline_guess - 0.04
    lines = [
        "* pad model, bench only",
        "cpad in vssa 1p",
        "ileak in vssa 80f",
        "",
        "xdisc vdda vssa ib_disc en arm out vthr tp tn hit disc",
        "xtrim vdda vssa ib_trim en t0 t1 t2 t3 t4 tp tn trim_dac",
        "xdac vdda vssa out top vcm vrefh vped trk smpt d7 d6 d5 d4 d3 d2 d1 d0 sar_dac",
        "",
        "* references through 1 kOhm",
    ]
    for name, value in (("vcm", 0.8), ("vped", vped), ("vrefh", vped + 0.512),
                        ("vthr", baseline_guess + 0.02)):
        lines += [f"v{name} {name}_source 0 {value:.4g}", f"r{name} {name}_source {name} 1k"]
    lines += ["", "* static controls through 1 kOhm"]
    static = {"trk": 1, "smpt": 1, "arm": 0, "t4": 1, "t3": 0, "t2": 0, "t1": 0, "t0": 0}
    static.update({f"d{bit}": 0 for bit in range(8)})
    for name, level in static.items():
        lines += [f"v{name} {name}_source 0 {level * vdd:.4g}", f"r{name} {name}_source {name} 1k"]
    return lines + [""]


def gain_code(vdd, code=GAIN_CODE):
    lines = []
    for bit, level in enumerate(stimulus.bits(code, 3)):
        lines += [f"vg{bit} g{bit}_source 0 {level * vdd:.4g}", f"rg{bit} g{bit}_source g{bit} 1k"]
    return lines + [""]


def control(name, vdd, points):
    """A control through 1 kOhm, from (time, level) pairs with 1 ns edges."""
    return [f"v{name} {name}_source 0 pwl({stimulus.level_pwl(points[0], points[1:], vdd)})",
            f"r{name} {name}_source {name} 1k"]


def run(folder, name, text, stepping=False):
    """Run a deck in its own folder and return its log.

    An operating point from gmin or source stepping fails unless stepping is allowed,
    and one from a transient always fails.
    """
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(text)
    print(f"running {name}", flush=True)
    with open(run_folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (run_folder / "run.log").read_text()
    errors = [line for line in log_text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed, see {run_folder / 'run.log'}")
    if TRANSIENT_OP.search(log_text):
        raise BenchError(f"{name}: ngspice fell back to a transient operating point, "
                         f"see {run_folder / 'run.log'}")
    if not stepping and STEPPING.search(log_text):
        raise BenchError(f"{name}: ngspice stepped gmin or sources, see {run_folder / 'run.log'}")
    return run_folder, log_text


def printed(log_text, name):
    """A value that the deck printed as `name = value`."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log_text, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise BenchError(f"{name} was not printed")
    try:
        return float(values[-1])
    except ValueError:
        raise BenchError(f"{name} = {values[-1]} is not a number") from None



def pulse(time, signal, level, after):
    """Rise and fall times of the first pulse of `signal` above `level` after `after`."""
    rise = crossing(time, signal, level, rising=True, after=after)
    if rise is None:
        raise BenchError("the pulse never rises")
    fall = crossing(time, signal, level, rising=False, after=rise)
    if fall is None:
        raise BenchError("the pulse never falls")
    return rise, fall


def boost_cell(probe_text):
    """The probe cell, renamed csa_boost, with its boost window held open.

    The window's delay node is pulled up and cut from its pull-down, which is the state of
    the first part of the wide step, so that an operating point sees the boost on.
    """
    text = probe_text.replace(".subckt csa_probe ", ".subckt csa ").replace(".ends csa_probe", ".ends")
    pull_up, pull_down = device(text, "xmdlp"), device(text, "xmdln")
    lines = []
    changed = set()
    for line in probe_text.splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name == pull_up:
            fields[2] = "vssa"
        elif name == pull_down:
            fields = [fields[0]] + ["boost_delay_open" if node.lower() == "rdx" else node
                                    for node in fields[1:4]] + fields[4:]
        else:
            lines.append(line)
            continue
        changed.add(name)
        lines.append(" ".join(fields))
    if changed != {pull_up, pull_down}:
        raise BenchError("the csa cell has no boost window delay")
    return "\n".join(lines).replace(".subckt csa_probe ", ".subckt csa_boost ").replace(
        ".ends csa_probe", ".ends csa_boost")


def check_hold_point(hold_vin, reset_vin, hold_vout, baseline, in_tolerance=5e-3, out_tolerance=50e-3):
    """Fail when the hold bias aid leaves v(in) off the reset point or v(out) off the baseline."""
    in_error = abs(hold_vin - reset_vin)
    out_error = abs(hold_vout - baseline)
    if in_error > in_tolerance or out_error > out_tolerance:
        raise BenchError(f"hold operating point is off: v(in) {in_error * 1e3:.2f} mV from the reset "
                         f"point, v(out) {out_error * 1e3:.1f} mV from the hold baseline")


def csa_with_loads(vdd, vddd, cell="xcsa vdda vssa ib_csa in out rst soft g0 g1 g2 vssa csa",
                   code=GAIN_CODE):
    """Supplies, the bias cell, the CSA with its channel loads and a gain code.

    The filter bypass is held off, as after the channel's settling reset, unless the cell
    line names a settle net.
    """
    lines = supplies(vdd, vddd)
    lines += ["xbias vdda vssa iref ib_csa ib_disc ib_trim bias", cell, ""]
    return lines + loads(vdd) + gain_code(vdd, code)


def held_controls(rst, soft, vddd, hold, enable=1):
    """rst, soft and en held through 1 kOhm, with the bench's DC path from out to in in hold."""
    lines = [f"vrst rst_source 0 {rst * vddd}", "rrst rst_source rst 1k",
             f"vsoft soft_source 0 {soft * vddd}", "rsoft soft_source soft 1k",
             f"ven en_source 0 {enable * vddd}", "rven en_source en 1k", ""]
    if hold:
        lines += ["* bias aid, bench only: a noiseless DC path from out to in",
                  "laid out in 1e9", ""]
    return lines
