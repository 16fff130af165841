"""CSA noise, an estimate from .noise in hold and in both reset steps."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from olepad import csabench, stimulus, twins
from olepad.csabench import BenchError
from olepad.enc import (ELECTRON, NoiseError, decay_tau, integrate, ktc_electrons,
                        reset_charge)
from olepad.operating import OperatingError, find, read_show
from olepad.twins import TwinError
from olepad.waveform import WaveformError, read_wrdata

GAIN_CODE = 3
RELEASE = 1.0e-6
TAU_CHARGE = (3.0e-6, 5000)
SOFT_END = 4.5e-6
GAIN_CHARGE = (5.0e-6, 10000)
SETTLED = 0.9e-6
STOP = 6.0e-6
SOFT_STEP = 100e-9
HOLD_BAND = (1e3, 1e9)
RESET_BAND = (1e3, 1e10)
PAD = 1e-12
INPUT_WIRE = 10e-15
INPUT_UNITS = 10

STATES = {"wide": (1, 1), "weak": (0, 1), "hold": (0, 0)}


def circuit(paths, vdd, vddd, title):
    lines = [title] + [f".include {path}" for path in paths] + [""]
    lines += csabench.csa_with_loads(vdd, vddd, code=GAIN_CODE)
    return lines


def transient_deck(paths, vdd, vddd, charges):
    lines = circuit(paths, vdd, vddd, "olepad CSA charge gain and soft step time constant")
    lines += ["* start in reset, hold the soft step long enough to see its decay"]
    lines += csabench.control("rst", vddd, [1, (RELEASE, 0)])
    lines += csabench.control("soft", vddd, [1, (SOFT_END, 0)])
    lines += csabench.control("en", vddd, [1])
    lines += ["", "* known charges through the pad model",
              f"icharge in 0 pwl({stimulus.charge_pwl(charges)})", "",
              f".tran 0.5n {STOP:.6g} 0 1n",
              ".control", "save v(in) v(out)", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata charge.txt v(in) v(out)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def state_deck(paths, vdd, vddd, state, output, band, extra=()):
    rst, soft = STATES[state]
    lines = circuit(paths, vdd, vddd, f"olepad CSA noise, {state}")
    lines += csabench.held_controls(rst, soft, vddd, state == "hold")
    lines += ["* noise input, bench only", "inoise 0 in dc 0 ac 1", ""]
    lines += list(extra)
    control = [".control",
              "op",
              "print v(in) v(out)",
              "show m : vds vdsat id gm vgs vth cgg",
              "show c : capacitance",
              f"noise {output} inoise dec 40 {band[0]:.6g} {band[1]:.6g} 1",
              "setplot noise1",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata spectrum.txt onoise_spectrum",
              "setplot noise2",
              "print all",
              ".endc", ".end", ""]
    return lines, control


def capacitors(log_text, prefix):
    """Values of the capacitors whose ngspice name starts with prefix, summed."""
    devices = read_show(log_text)
    values = [parameters["capacitance"] for name, parameters in devices.items()
              if name.startswith(prefix) and "capacitance" in parameters]
    if not values:
        raise OperatingError(f"no capacitor {prefix}* in the operating point")
    return sum(values)


def mim(netlist_text, log_text, net):
    """Capacitance of the csa cell's MIM units between in and net."""
    return sum(capacitors(log_text, f"c.xcsa.{name}.")
               for name in csabench.capacitors_between(netlist_text, "in", net))


def twin_values(folder, header, netlist_text, temperature):
    """Each poly resistor's twin value at the corner, None where the resistor makes its own noise."""
    pairs = twins.specs(twins.poly_instances(netlist_text))
    if not pairs:
        raise TwinError("the netlist has no poly resistor")
    texts = twins.model_files(header)
    tcs = [twins.coefficients(texts, model) for model, _ in pairs]
    _, log = csabench.run(folder, "poly_values", twins.value_deck(header, pairs, tcs), stepping=True)
    values, simulated = {}, {}
    for index, pair in enumerate(pairs):
        resistance = csabench.printed(log, f"a{index}") / twins.TEST_CURRENT
        coefficients = None
        if tcs[index] is not None:
            coefficients = {"tc1": csabench.printed(log, f"tca{index}"),
                            "tc2": csabench.printed(log, f"tcb{index}"), "tnom": tcs[index]["tnom"]}
        simulated[pair] = (resistance, coefficients)
        values[pair] = twins.kit_value(resistance, coefficients, temperature) if coefficients else None
        print(f"{pair[0]} {pair[1]}: {resistance / 1e6:.4g} MOhm in ngspice, "
              f"twin {'none' if values[pair] is None else f'{values[pair] / 1e6:.4g} MOhm'}", flush=True)
    return values, simulated


def twin_case(folder, header, values, simulated, temperature):
    """Current noise of each twinned resistor kind, with and without its twin, against 4kT/R."""
    with_twin, without = [], []
    for index, (pair, value) in enumerate(values.items()):
        if value is None:
            continue
        run_folder, _ = csabench.run(folder, f"twin_case{index}", twins.case_deck(header, *pair, value),
                                     stepping=True)
        resistance = simulated[pair][0]
        for node, ratios in (("twinned", with_twin), ("bare", without)):
            density = read_wrdata(run_folder / f"{node}.txt")["onoise_spectrum"]
            ratios.append(twins.current_ratio(density, resistance, value, temperature))
    if not with_twin:
        raise TwinError("no poly resistor needs a twin, so the twin case cannot run")
    return twins.worst_ratio(with_twin), max(without)


def twin_noise(log_text, count):
    """Check that every twin makes noise in a .noise run."""
    found = [float(value) for key, value in re.findall(r"^onoise_total_(\S+?)\s*=\s*(\S+)", log_text,
                                                       re.MULTILINE)
             if "rtwin_" in key.split(".")[-1] and not key.endswith(("_1overf", "_thermal"))]
    if len(found) < count or min(found, default=0) <= 0:
        raise NoiseError(f"{len(found)} of {count} noise twins make noise in .noise")
    return len(found)


def spectrum(path):
    data = read_wrdata(path)
    if "onoise_spectrum" not in data:
        raise WaveformError(f"{path}: no onoise_spectrum")
    return data["frequency"], data["onoise_spectrum"]


def main():
    paths = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    temperature = stimulus.supply("temp")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist_text = paths[1].read_text()
    figures = {"gain_code": GAIN_CODE}

    # Twin every poly resistor that ngspice leaves silent
    values, simulated = twin_values(folder, paths[0], netlist_text, temperature)
    twinned_text, twin_count = twins.twinned_netlist(netlist_text, values)
    twinned = folder / "twinned.spice"
    twinned.write_text(twinned_text)
    noise_paths = [paths[0], twinned]
    ratio, bare = twin_case(folder, paths[0], values, simulated, temperature)
    figures["noise_twin_ratio"] = ratio
    figures["noise_bare_ratio"] = bare
    print("A kit poly resistor alone gives this share of its 4kT/R, hence the twins: "
          f"{bare:.3g}", flush=True)

    # Charge gain and soft step time constant, against a run without charge
    outputs = {}
    for name, charges in (("charge", [TAU_CHARGE, GAIN_CHARGE]), ("quiet", [])):
        run_folder, _ = csabench.run(folder, name, transient_deck(list(paths), vdd, vddd, charges),
                                     stepping=True)
        data = read_wrdata(run_folder / "charge.txt")
        if data["time"][-1] < STOP * 0.999:
            raise WaveformError(f"{name} run ends at {data['time'][-1]:.3g} s")
        outputs[name] = data
    time = outputs["charge"]["time"]
    quiet = np.interp(time, outputs["quiet"]["time"], outputs["quiet"]["v(out)"])
    signal = outputs["charge"]["v(out)"] - quiet
    before = np.interp(GAIN_CHARGE[0] - 20e-9, time, signal)
    after = np.interp(GAIN_CHARGE[0] + SETTLED, time, signal)
    gain = (after - before) / GAIN_CHARGE[1]
    if gain <= 0:
        raise BenchError(f"charge gain {gain * 1e6:.3g} uV/e is not positive")
    soft = time < SOFT_END - 5e-9
    tau = decay_tau(time[soft], signal[soft], TAU_CHARGE[0], 0.0)
    baseline = np.interp(GAIN_CHARGE[0] - 20e-9, time, quiet)
    figures.update({"gain_uv_per_e": gain * 1e6, "baseline_v": baseline, "tau_soft_ns": tau * 1e9})

    # Hold noise at out, with the bias aid
    run_folder, log = csabench.run_from_start(
        folder, "hold", *state_deck(noise_paths, vdd, vddd, "hold", "v(out)", HOLD_BAND))
    hold = {"vin": csabench.printed(log, "v(in)"), "vout": csabench.printed(log, "v(out)")}
    devices = read_show(log)
    input_device = find(devices, csabench.resolve(netlist_text, "xcsa.xmi[0]"))
    input_capacitance = PAD + INPUT_WIRE + INPUT_UNITS * input_device["cgg"]
    feedback = mim(netlist_text, log, "out")
    bank = {bit: mim(netlist_text, log, f"x{bit}") for bit in range(3)}
    for bit, value in bank.items():
        if (GAIN_CODE >> bit) & 1:
            feedback += value
        else:
            input_capacitance += value
    hold_rms = integrate(*spectrum(run_folder / "spectrum.txt"), *HOLD_BAND)
    figures["hold_noise_uv"] = hold_rms * 1e6
    figures["enc_hold_e"] = hold_rms / gain
    figures["noise_twins"] = twin_noise(log, twin_count)

    # Charge on the input node in each reset step
    weight = ["* input node charge in fC, bench only",
              f"equant qin 0 in 0 {(input_capacitance + feedback) * 1e15:.6g}",
              f"echarge q qin out 0 {-feedback * 1e15:.6g}", ""]
    charges = {}
    for state in ("wide", "weak"):
        run_folder, log = csabench.run_from_start(
            folder, state, *state_deck(noise_paths, vdd, vddd, state, "v(q)", RESET_BAND, weight))
        charges[state] = integrate(*spectrum(run_folder / "spectrum.txt"), *RESET_BAND) \
            * 1e-15 / ELECTRON
        figures[f"q_{state}_e"] = charges[state]
        figures[f"vin_{state}_v"] = csabench.printed(log, "v(in)")
    reset = reset_charge(charges["weak"], charges["wide"], SOFT_STEP, tau)
    figures["enc_reset_e"] = reset
    figures["enc_e"] = float(np.sqrt(reset ** 2 + figures["enc_hold_e"] ** 2))
    figures["ktc_e"] = ktc_electrons(input_capacitance, temperature)
    figures["cin_ff"] = input_capacitance * 1e15
    figures["cf_ff"] = feedback * 1e15
    figures["vin_hold_v"] = hold["vin"]
    figures["vout_hold_v"] = hold["vout"]

    print("ENC is an estimate from .noise in hold and in both reset steps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Check the hold bias aid against the reset point and the baseline
    csabench.check_hold_point(hold["vin"], figures["vin_wide_v"], hold["vout"], figures["baseline_v"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, OperatingError, TwinError, WaveformError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
