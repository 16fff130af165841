"""CSA loop stability in both reset steps and in hold."""

import os
import sys
from pathlib import Path

import numpy as np

from olepad import csabench, stimulus
from olepad.csabench import BenchError
from olepad.loop import LoopError, loop_file, phase_margin
from olepad.operating import OperatingError, current_change, find, margin, read_show, region
from olepad.waveform import WaveformError, read_wrdata

ENABLE = 1.9e-6
RELEASE = 2.0e-6
SOFT_END = 2.1e-6
STOP = 5.0e-6
SETTLE = 0.4e-6
TOP_UNITS = 18
SINK_UNITS = 4
EDGE_SETTLE = 20e-9

# Current sources whose saturation margin is held to 0.1 V
SOURCES = {
    "top": "xcsa.xmps[0]", "top_reference": "xcsa.xmpa", "sink": "xcsa.xmns[0]",
    "sink_reference": "xcsa.xmnb", "cascode_bias_p": "xcsa.xmnp", "cascode_bias_n": "xcsa.xmpb",
    "weak_bias": "xcsa.xmpw", "csa_copy": "xbias.xmocsa", "aux_copy": "xbias.xmoaux",
    "aux_mirror": "xbias.xmpsh", "disc_copy": "xbias.xmodisc", "trim_copy": "xbias.xmotrim",
}
BOOST = {"boost_top": "xcsa.xmpx[0]", "boost_sink": "xcsa.xmnx[0]", "boost_reference": "xcsa.xmnxr",
         "boost_sink_reference": "xcsa.xmnbx"}

# The wide states hold the boost window open; settle is the wide step after the window.
# With the disc disabled come the start-up reset, with the CSA's settle input high (filters
# bypassed), and a disabled channel's periodic reset, with settle low. The disc enable
# reaches only the disc and the trim DAC, which load the CSA's output.
STATES = {"wide": (1, 1), "settle": (1, 1), "soft": (0, 1), "hold": (0, 0),
          "startup_wide": (1, 1), "startup_settle": (1, 1), "startup_soft": (0, 1),
          "disabled_wide": (1, 1), "disabled_settle": (1, 1), "disabled_soft": (0, 1)}
BOOSTED = {"wide", "startup_wide", "disabled_wide"}
SETTLE_LEVEL = {"startup": 1, "disabled": 0}
SAVED = ["v(in)", "v(out)", "v(xcsa.ibf)", "v(xcsa.vbnf)"]


def header(title, paths):
    lines = [title] + [f".include {path}" for path in paths]
    return lines + [""]


def transient_deck(paths, vdd, vddd, saved=SAVED, stop=STOP):
    lines = header("olepad CSA release with the disc enabled before it", paths)
    lines += csabench.csa_with_loads(vdd, vddd)
    lines += ["* start in reset, disc enabled 100 ns before the wide step ends"]
    lines += csabench.control("rst", vddd, [1, (RELEASE, 0)])
    lines += csabench.control("soft", vddd, [1, (SOFT_END, 0)])
    lines += csabench.control("en", vddd, [0, (ENABLE, 1)])
    lines += ["", f".tran 0.5n {stop:.6g} 0 1n",
              ".control", f"save {' '.join(saved)}", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata release.txt {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def state_deck(paths, probe_path, vdd, vddd, state):
    rst, soft = STATES[state]
    mode = state.split("_")[0]
    lines = header(f"olepad CSA loop gain, {state}", paths + [probe_path])
    cell = "csa_boost" if state in BOOSTED else "csa_probe"
    settle = "settle" if mode in SETTLE_LEVEL else "vssa"
    lines += csabench.csa_with_loads(
        vdd, vddd, f"xcsa vdda vssa ib_csa in out rst soft g0 g1 g2 {settle} gate {cell}")
    if mode in SETTLE_LEVEL:
        lines += csabench.held_controls(rst, soft, vddd, False, enable=0)
        lines += ["* disc disabled, settle as in this reset",
                  f"vsettle settle_source 0 {SETTLE_LEVEL[mode] * vddd}",
                  "rsettle settle_source settle 1k", ""]
    else:
        lines += csabench.held_controls(rst, soft, vddd, state == "hold")
    lines += ["* Tian probe between in and the input gates",
              "vprobe gate in dc 0 ac 0",
              "iprobe 0 gate dc 0 ac 0", ""]
    control = [".control",
              "op",
              "print v(in) v(out)",
              "show m : vds vdsat id gm gds vgs vth",
              "alter @vprobe[acmag] = 1",
              "ac dec 40 1k 10g",
              "alter @vprobe[acmag] = 0",
              "alter @iprobe[acmag] = 1",
              "ac dec 40 1k 10g",
              "let driver_re = real(ac1.v(in))",
              "let driver_im = imag(ac1.v(in))",
              "let load_re = real(ac1.v(gate))",
              "let load_im = imag(ac1.v(gate))",
              "let current_re = real(ac2.i(vprobe))",
              "let current_im = imag(ac2.i(vprobe))",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt driver_re driver_im load_re load_im current_re current_im",
              ".endc", ".end", ""]
    return lines, control


def release_figures(path, top, sink):
    """Hold baseline and the drifts after the soft step, from the release run.

    The input device's current is the top units' current less the sink units'. Only their
    gate voltages count, because their drains follow the hold loop's own settling.
    """
    data = read_wrdata(path)
    time = data["time"]
    if time[-1] < STOP * 0.999:
        raise WaveformError(f"{path}: ends at {time[-1]:.3g} s, before {STOP:.3g} s")
    window = time >= SOFT_END + EDGE_SETTLE
    moves = {name: data[name][window] - data[name][-1] for name in SAVED}
    current = (current_change(top, -moves["v(xcsa.ibf)"], 0, TOP_UNITS)
               - current_change(sink, moves["v(xcsa.vbnf)"], 0, SINK_UNITS))
    late = time[window] >= SOFT_END + SETTLE
    vin, vout = moves["v(in)"][late], moves["v(out)"][late]
    return {"vin_reset_tran_v": np.interp(RELEASE - 5e-9, time, data["v(in)"]),
            "baseline_v": data["v(out)"][-1],
            "input_current_drift_na": (current.max() - current.min()) * 1e9,
            "hold_in_drift_uv": (vin.max() - vin.min()) * 1e6,
            "hold_out_drift_mv": (vout.max() - vout.min()) * 1e3}


def main():
    paths = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    probe_path = folder / "csa_probe.spice"
    netlist_text = paths[1].read_text()

    def where(instance):
        return csabench.resolve(netlist_text, instance)

    probe_text, moved = csabench.probe_cell(netlist_text)
    probe_path.write_text(probe_text + "\n" + csabench.boost_cell(probe_text) + "\n")
    print(f"probe cell has {moved} input devices on its probe port", flush=True)

    figures = {}
    states = {}
    for state in STATES:
        run_folder, log = csabench.run_from_start(
            folder, state, *state_deck(list(paths), probe_path, vdd, vddd, state))
        devices = read_show(log)
        margin_deg, crossing = phase_margin(*loop_file(run_folder / "loop.txt"))
        states[state] = {"vin": csabench.printed(log, "v(in)"), "vout": csabench.printed(log, "v(out)"),
                         "devices": devices}
        figures[f"pm_{state}_deg"] = margin_deg
        figures[f"ugf_{state}_mhz"] = crossing / 1e6
        figures[f"vin_{state}_v"] = states[state]["vin"]
        figures[f"vout_{state}_v"] = states[state]["vout"]
        device = find(devices, where("xcsa.xmi[0]"))
        print(f"input device region, {state}: {region(device)}")

    hold = states["hold"]["devices"]
    # The disabled disc needs gmin stepping at the start of the release run
    run_folder, _ = csabench.run(folder, "release", transient_deck(list(paths), vdd, vddd),
                                 stepping=True)
    top, sink = find(hold, where("xcsa.xmps[0]")), find(hold, where("xcsa.xmns[0]"))
    figures.update(release_figures(run_folder / "release.txt", top, sink))

    weak = find(states["soft"]["devices"], where("xcsa.xmw"))
    figures["weak_path_mohm"] = 1e-6 / weak["gds"]
    resets = {state: figures[f"pm_{state}_deg"] for state in STATES if state != "hold"}
    figures["pm_reset_deg"] = min(resets.values())
    print(f"least reset phase margin in the {min(resets, key=resets.get)} state", file=sys.stderr)
    figures["in_step_mv"] = abs(states["wide"]["vin"] - states["soft"]["vin"]) * 1e3

    # Saturation margins in hold, and of the boost units in the wide step
    for name, instance in SOURCES.items():
        figures[f"margin_{name}_v"] = margin(find(states["hold"]["devices"], where(instance)))
    for name, instance in BOOST.items():
        figures[f"margin_{name}_v"] = margin(find(states["wide"]["devices"], where(instance)))
    figures["margin_min_v"] = min(value for name, value in figures.items()
                                  if name.startswith("margin_"))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Check the hold bias aid against the reset point and the baseline
    csabench.check_hold_point(states["hold"]["vin"], states["wide"]["vin"], states["hold"]["vout"],
                              figures["baseline_v"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LoopError, OperatingError, WaveformError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
