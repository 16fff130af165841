"""ADC linearity from the model, with DAC weights from a sar_dac run."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from olepad import dacbench, model, sar, stimulus
from olepad.waveform import WaveformError

BITS = 8
CODES = 2 ** BITS
LSB = dacbench.SPAN / CODES
STEPS_PER_CODE = 16
MARGIN_CODES = 2
# A ramp step of 1 uV per model electron, so that the charge reads in microvolts
GAIN_UV_PER_E = 1.0


class LinearityError(ValueError):
    pass


def read_codes(lines):
    """Step index and code of each `code STEP CODE` line, in order; any other line but `end` fails."""
    steps, codes = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] == "end":
            continue
        if fields[0] != "code" or len(fields) != 3:
            raise LinearityError(f"garbled model output: {line!r}")
        try:
            steps.append(int(fields[1]))
            codes.append(int(fields[2]))
        except ValueError:
            raise LinearityError(f"garbled model output: {line!r}") from None
    if steps != list(range(len(steps))):
        raise LinearityError("model steps are missing or out of order")
    return np.array(codes)


def histogram(inputs, codes, bits=BITS):
    """DNL and INL in LSB from a uniform ramp that runs from below code 1 to above the top code.

    The DNL of each inner code is its count of ramp steps against the mean count. The INL
    is taken at each transition against the line through the first and the last one.
    Returns the per-code DNL (codes 1 to 2^bits - 2), the per-transition INL, the missing
    codes, and the largest magnitude of each.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if inputs.shape != codes.shape or inputs.size < 2:
        raise LinearityError(f"{inputs.size} inputs against {codes.size} codes")
    if not np.all(np.isfinite(inputs)):
        raise LinearityError("the ramp holds a non-finite input")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * abs(steps.mean()):
        raise LinearityError("the ramp does not rise in equal steps")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > top:
        raise LinearityError(f"codes outside 0 to {top}")
    if codes[0] != 0 or codes[-1] != top:
        raise LinearityError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not over the whole range")

    counts = np.bincount(codes, minlength=top + 1)[1:top]
    mean = counts.mean()
    dnl = counts / mean - 1
    edges = np.concatenate([[0], np.cumsum(counts)])
    inl = edges / mean - np.arange(edges.size)
    missing = [int(code) + 1 for code in np.nonzero(counts == 0)[0]]
    return {"dnl": dnl, "inl": inl, "missing": missing, "steps_per_code": mean,
            "dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl)))}


def ramp(vped, steps_per_code=STEPS_PER_CODE, margin=MARGIN_CODES):
    """Ramp start in V and step count; each input sits half a step off the ideal levels."""
    step = LSB / steps_per_code
    start = vped - margin * LSB + step / 2
    return start, step, (CODES + 2 * margin) * steps_per_code


def convert(folder, dac, steps_per_code=STEPS_PER_CODE, name="linearity"):
    """Ramp the model's input through the ADC range with these DAC figures, and extract."""
    vped = dacbench.VPED
    start, step, count = ramp(vped, steps_per_code)
    params = {f"dac_weight{bit}": weight for bit, weight in dac["weights"].items()}
    params.update({"dac_attenuation": dac["attenuation"], "dac_injection_mv": dac["injection"] * 1e3,
                   "vped_v": vped, "vrefh_v": vped + dacbench.SPAN, "vcm_v": dacbench.VCM,
                   "csa_gain_uv_per_e": GAIN_UV_PER_E, "csa_baseline_v": start, "csa_tau_hold_ns": 0.1,
                   "first_e": 0.0, "step_e": step * 1e6 / GAIN_UV_PER_E, "count": count})
    compiled = model.build(Path(folder) / "model", "model_linearity")
    model.note(f"ramping {count} conversions")
    codes = read_codes(model.run(compiled, params, Path(folder) / "model" / f"{name}.log"))
    if codes.size != count:
        raise LinearityError(f"the model converted {codes.size} of {count} steps")
    return histogram(start + step * np.arange(count), codes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    started = time.process_time()

    # Take the DAC weights of this sample
    dac = dacbench.measure(folder, vdd, vddd, header, netlist, with_offset=False)
    for bit, weight in dac["weights"].items():
        print(f"dac_units{bit} = {weight * CODES:.6f}")
    print(f"dac_attenuation = {dac['attenuation']:.6f}")
    print(f"dac_injection_mv = {dac['injection'] * 1e3:.5f}")

    # Ramp the model's input through the ADC range
    result = convert(folder, dac)
    np.savetxt(folder / "linearity.txt", np.column_stack([np.arange(1, CODES - 1), result["dnl"],
                                                         result["inl"][:-1]]),
               header="code dnl_lsb inl_lsb", fmt=["%d", "%.4f", "%.4f"])
    if result["missing"]:
        model.note(f"missing codes {result['missing']}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"missing_codes = {len(result['missing'])}")
    usage = os.times()
    model.note(f"{time.process_time() - started + usage.children_user + usage.children_system:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (LinearityError, dacbench.DacError, sar.SarError, model.ModelError, WaveformError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
