"""Operating points from ngspice's show command."""

import re
from pathlib import Path


class OperatingError(ValueError):
    pass


def read_show(text):
    """Device parameters from the tables that `show m : ...` prints.

    Returns {device: {parameter: value}} with device names as ngspice prints them,
    for example m.xcsa.xmps[3].msky130_fd_pr__pfet_01v8 cut to 20 characters.
    """
    devices = {}
    columns = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            columns = fields[1:]
            for name in columns:
                devices.setdefault(name, {})
            continue
        if columns is None or fields[0] == "model" or fields[0].startswith("BSIM"):
            continue
        if len(fields) != len(columns) + 1:
            columns = None
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            columns = None
            continue
        for name, value in zip(columns, values):
            devices[name][fields[0]] = value
    return devices


def find(devices, instance):
    """Parameters of one device, by its instance path such as xcsa.xmps[0].

    ngspice cuts names to about 20 characters, so a cut name matches its prefix.
    """
    prefix = f"m.{instance.lower()}.m"
    matches = [name for name in devices if name.startswith(prefix) or prefix.startswith(name)]
    if len(matches) != 1:
        raise OperatingError(f"{instance}: {len(matches)} devices match")
    return devices[matches[0]]


def margin(parameters):
    """Saturation margin |vds| - vdsat in volts."""
    try:
        return abs(parameters["vds"]) - parameters["vdsat"]
    except KeyError as missing:
        raise OperatingError(f"no {missing.args[0]} in the operating point") from None


def region(parameters):
    """Region of a device: weak, moderate or strong inversion, or triode."""
    if margin(parameters) < 0:
        return "triode"
    overdrive = abs(parameters["vgs"]) - abs(parameters["vth"])
    if overdrive < -0.05:
        return "weak"
    if overdrive < 0.1:
        return "moderate"
    return "strong"


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingError(f"{path}: no such log")
    return read_show(path.read_text())


def current_change(parameters, gate, drain, units=1):
    """Small-signal drain current change of `units` equal devices, from gate and drain moves.

    gate and drain are the moves of vgs and vds in the device's own sign, in volts.
    """
    try:
        return units * (parameters["gm"] * gate + parameters["gds"] * drain)
    except KeyError as missing:
        raise OperatingError(f"no {missing.args[0]} in the operating point") from None
