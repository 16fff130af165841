"""Model parameters from block runs, and the model's code against the transistors'."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from olepad import channel, channeldeck, csabench, dacbench, discbench, latency, model, sar, stimulus
from olepad.csabench import BenchError
from olepad.discbench import RAMP_START, SpiceError
from olepad.latency import LatencyError
from olepad.stability import ENABLE, RELEASE, SOFT_END, header
from olepad.trim_lsb import hold_baseline
from olepad.trip import CODES, TARGET_MV, TripError
from olepad.waveform import WaveformError, crossing, read_wrdata

GAIN_CODE = channel.NOMINAL_GAIN
TRIM_CODE = 16
ELECTRONS = channel.ELECTRONS
GAIN_ELECTRONS = 20000
SOFT_ELECTRONS = 5000
STEP = 100e-9
CHARGE = 2.6e-6
FIRST_RESET = 3.6e-6
SOFT_CHARGE = FIRST_RESET + STEP + 20e-9
SECOND_RESET = 4.6e-6
STOP = 5.6e-6
WINDOW = 0.2e-6
BEFORE_EDGE = 5e-9
COARSE_RATE = 50e3
STEP_SETTLE = 0.5e-6
START_STOP = 9e-6
CSA_SAVED = ["v(in)", "v(out)"]


class AgreementError(RuntimeError):
    pass


def csa_deck(paths, vdd, vddd):
    """The CSA with its channel loads through a release, a charge and two channel resets.

    A second, smaller charge lands 20 ns into the first reset's soft step, so that what
    the weak path leaves of it is held until the second reset.
    """
    lines = header("olepad CSA gain, baseline and time constants", paths)
    lines += csabench.csa_with_loads(vdd, vddd, code=GAIN_CODE)
    lines += ["* start in reset with the disc enabled before release, then two channel resets"]
    wide, soft = [1, (RELEASE, 0)], [1, (SOFT_END, 0)]
    for moment in (FIRST_RESET, SECOND_RESET):
        wide += [(moment, 1), (moment + STEP, 0)]
        soft += [(moment, 1), (moment + 2 * STEP, 0)]
    lines += csabench.control("rst", vddd, wide)
    lines += csabench.control("soft", vddd, soft)
    lines += csabench.control("en", vddd, [0, (ENABLE, 1)])
    charges = [(CHARGE, GAIN_ELECTRONS), (SOFT_CHARGE, SOFT_ELECTRONS)]
    lines += ["", "* pad charge", f"icharge in 0 pwl({stimulus.charge_pwl(charges)})"]
    lines += ["", f".tran 0.5n {STOP:.6g} 0 1n",
              ".control", f"save {' '.join(CSA_SAVED)}", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata csa.txt {' '.join(CSA_SAVED)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def mean_before(time, signal, moment, width=WINDOW):
    window = (time >= moment - width) & (time < moment - BEFORE_EDGE)
    if np.count_nonzero(window) < 3:
        raise AgreementError(f"no samples before {moment:.4g} s")
    return float(signal[window].mean())


def csa_figures(waves, stop=STOP):
    """Gain in V/e, hold baseline in V, and the hold, wide-step and soft-step time constants in s."""
    time, out = waves["time"], waves["v(out)"]
    if time[-1] < stop * 0.999:
        raise AgreementError(f"CSA run ends at {time[-1]:.4g} s, before {stop:.4g} s")

    # Gain and hold settling from the first charge
    before = mean_before(time, out, CHARGE)
    held = mean_before(time, out, FIRST_RESET)
    gain = (held - before) / GAIN_ELECTRONS
    if gain <= 0:
        raise AgreementError(f"the CSA output falls by {(before - held) * 1e3:.2f} mV for a charge")
    tau_hold = latency.settling_tau(time, out, CHARGE + stimulus.PULSE_WIDTH, FIRST_RESET - BEFORE_EDGE)

    # Wide step: the output falls to its reset level
    final = float(np.interp(FIRST_RESET + STEP - BEFORE_EDGE, time, out))
    fallen = crossing(time, out, final + (held - final) / np.e, rising=False, after=FIRST_RESET)
    if fallen is None or fallen > FIRST_RESET + STEP:
        raise AgreementError("the CSA output does not fall in the wide step")
    tau_reset = fallen - FIRST_RESET

    # Soft step: the share of the second charge that the weak path leaves
    baseline = mean_before(time, out, stop + BEFORE_EDGE)
    residual = mean_before(time, out, SECOND_RESET) - baseline
    full = gain * SOFT_ELECTRONS
    if not 0 < residual < full:
        raise AgreementError(f"the soft step leaves {residual * 1e3:.2f} mV of a {full * 1e3:.2f} mV charge")
    drained = FIRST_RESET + 2 * STEP - (SOFT_CHARGE + stimulus.PULSE_WIDTH / 2)
    tau_soft = drained / np.log(full / residual)
    return {"gain": gain, "baseline": baseline, "tau_hold": tau_hold, "tau_reset": tau_reset,
            "tau_soft": tau_soft}


def csa_block(folder, paths, vdd, vddd):
    # The disabled disc needs gmin stepping at the start of the run
    run_folder, _ = csabench.run(folder, "csa", csa_deck(paths, vdd, vddd), stepping=True)
    return csa_figures(read_wrdata(run_folder / "csa.txt"))


def disc_block(folder, vddd):
    """Trip offset at mid trim and trim step in V from two codes, and the delay at 20 mV overdrive in s."""
    session = discbench.Session(folder / "disc", discbench.deck("disc trip points", lumped_dac=True))
    try:
        vbase = hold_baseline(session, discbench.code_params(TRIM_CODE))
        trips = {}
        for code in (0, CODES - 1):
            coarse, _, _ = discbench.ramp_threshold(session, code, vbase, vddd, rate=COARSE_RATE,
                                                    file=f"coarse_{code:02d}.txt")
            trips[code], _, _ = discbench.ramp_threshold(session, code, vbase, vddd, expected=coarse,
                                                         file=f"trip_{code:02d}.txt")
    finally:
        session.close()
    lsb = (trips[CODES - 1] - trips[0]) / (CODES - 1)
    if lsb <= 0:
        raise AgreementError(f"the trip falls with the trim code ({lsb * 1e3:.3f} mV a code)")
    offset = 0.5 * (trips[0] + trips[CODES - 1]) - TARGET_MV * 1e-3

    # Step the disc input from the baseline to 20 mV over vthr
    overdrive = TARGET_MV * 1e-3
    session = discbench.Session(folder / "disc_step", discbench.deck(
        "disc delay for a step", step=(RAMP_START, vbase, vbase + 2 * overdrive)))
    try:
        params = dict(discbench.code_params(TRIM_CODE), vbase=vbase, head=overdrive, tstart=1.0)
        waves = session.transient(RAMP_START + STEP_SETTLE, "step.txt", params, step=latency.TIMING_STEP)
    finally:
        session.close()
    delay = latency.latency(*latency.waves_columns(waves), vddd, after=RAMP_START)
    return {"offset": offset, "lsb": lsb, "delay": delay, "trips": trips}


def parameters(csa, disc, dac, refs):
    """Plusargs of the model, in the units of their names."""
    params = {
        "csa_gain_uv_per_e": csa["gain"] * 1e6,
        "csa_baseline_v": csa["baseline"],
        "csa_tau_hold_ns": csa["tau_hold"] * 1e9,
        "csa_tau_reset_ns": csa["tau_reset"] * 1e9,
        "csa_tau_soft_ns": csa["tau_soft"] * 1e9,
        "disc_offset_mv": disc["offset"] * 1e3,
        "trim_lsb_mv": disc["lsb"] * 1e3,
        "disc_delay_ns": disc["delay"] * 1e9,
    }
    for bit, weight in dac["weights"].items():
        params[f"dac_weight{bit}"] = weight
    params["dac_attenuation"] = dac["attenuation"]
    params["dac_injection_mv"] = dac["injection"] * 1e3
    params["comparator_offset_mv"] = dac["offset"] * 1e3
    params.update({f"{name}_v": refs[name] for name in ("vthr", "vped", "vrefh", "vcm")})
    return params


def model_codes(found, plan):
    """The one code that the model strobed in each planned window, by label."""
    codes = {}
    for window in plan.windows:
        inside = [code for moment, code in found["valid"] if window["start"] < moment < window["stop"]]
        if len(inside) != 1:
            raise AgreementError(f"the model strobed {len(inside)} codes for {window['label']}")
        codes[window["label"]] = inside[0]
    return codes


def start_release(found):
    """Clock edge index of the reset release after which the model's disc is armed."""
    if not found["arm"]:
        raise AgreementError("the model's disc was never armed")
    releases = [moment for moment in found["release"] if moment < found["arm"][0]]
    if not releases:
        raise AgreementError("the model armed its disc before any reset release")
    return int(round((releases[-1] - stimulus.FIRST_EDGE) / stimulus.PERIOD))


def schedule(plan):
    """Bench plusargs of a plan with one request and one charge."""
    if len(plan.charge) != 1 or not plan.ext:
        raise AgreementError("the plan needs one charge and one request")
    moment, electrons = plan.charge[0]
    return {"ext_ns": plan.ext[0][0] * 1e9, "charge_ns": moment * 1e9, "charge_e": float(electrons),
            "stop_ns": plan.stop * 1e9, "trim": TRIM_CODE}


def transistor_codes(folder, refs, plan, vddd):
    text = channeldeck.deck(folder, "model agreement", refs, plan.stop, charge=plan.charge, ext=plan.ext,
                            initial_gain=GAIN_CODE, trim=TRIM_CODE, **channel.startup())
    waves = channeldeck.simulate(folder, "channel", text)
    results = channel.read_conversions(waves, plan, vddd)
    codes = {}
    for label, entry in results.items():
        if entry["strobes"] != 1:
            raise AgreementError(f"the transistors strobed {entry['strobes']} codes for {label}")
        codes[label] = entry["code"]
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header_path, netlist_path = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    started = time.process_time()

    # Take the CSA's gain, baseline and time constants, and set the references
    csa = csa_block(folder, [header_path, netlist_path], vdd, vddd)
    refs = channel.refs_for(csa["baseline"])
    model.note(f"hold baseline {csa['baseline']:.4f} V, gain {csa['gain'] * 1e6:.3f} uV/e")

    # Find the start-up release in the model, which runs the same control logic
    compiled = model.build(folder / "model", "model_channel")
    first = {f"{name}_v": refs[name] for name in ("vthr", "vped", "vrefh", "vcm")}
    found = model.events(model.run(compiled, dict(first, stop_ns=START_STOP * 1e9),
                                   folder / "model" / "start.log"))
    plan = channel.Plan(start_release(found))
    plan.pedestal("pedestal", channel.EARLIEST_PEDESTAL)
    plan.hit("signal", ELECTRONS)

    # Convert on transistors and run the disc and DAC blocks
    with ThreadPoolExecutor(channel.JOBS) as pool:
        transistors = pool.submit(transistor_codes, folder, refs, plan, vddd)
        disc = pool.submit(disc_block, folder, vddd)
        dac = pool.submit(dacbench.measure, folder, vdd, vddd, header_path, netlist_path)
        measured, disc, dac = transistors.result(), disc.result(), dac.result()

    # Convert in the model
    params = parameters(csa, disc, dac, refs)
    lines = model.run(compiled, dict(params, **schedule(plan)), folder / "model" / "agreement.log")
    modelled = model_codes(model.events(lines), plan)

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    transistor_code = measured["signal"] - measured["pedestal"]
    model_code = modelled["signal"] - modelled["pedestal"]
    print(f"transistor_pedestal_code = {measured['pedestal']}")
    print(f"model_pedestal_code = {modelled['pedestal']}")
    print(f"transistor_code_15k = {transistor_code}")
    print(f"model_code_15k = {model_code}")
    print(f"code_error_lsb = {abs(model_code - transistor_code)}")
    usage = os.times()
    model.note(f"{time.process_time() - started + usage.children_user + usage.children_system:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (AgreementError, channel.ChannelError, BenchError, SpiceError, LatencyError, TripError, WaveformError,
            dacbench.DacError, sar.SarError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
