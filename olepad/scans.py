"""Threshold scans and the full linearity record from the model."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from olepad import linearity, model, trip
from olepad.scurve import ScanError, fit, s_curve, threshold

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/olepad.toml"
CORNER = "tt"
SAMPLES = 20
SEED = 11
S_CURVE_CODES = (12, 16, 20)
S_CURVE_HALF_SPAN = 1500.0
S_CURVE_STEP = 100.0
REPEATS = 50
FINE_STEPS = 64
# Raise vthr for the trim scan so that every code's threshold lies above the baseline
# and a charge can reach it; the scan subtracts the rise again
TRIM_SCAN_RISE = 0.04
SEARCH_HIGH = 40000.0
SUMMARY = re.compile(r"^(\w+) (\w+)(.*?): (\w+=.*)$")
FIGURE = re.compile(r"(\w+)=([^,(]+)")
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def note(text):
    print(text, flush=True)


def simulate(bench, out, samples=0, reuse=False):
    """Run one bench through signoff at the scan corner and return its printed figures.

    Returns a list of (label, figures) for each line of the summary that names the bench;
    ranges of a mismatch summary are left out. With reuse, an earlier run's log in out is read.
    """
    log = Path(out) / "scans.log"
    if reuse and log.is_file():
        note(f"reading {log}")
        text, failed = log.read_text(), False
    else:
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
                   "--out", str(out), "-j", "2"]
        note("running " + " ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, failed = result.stdout + result.stderr, result.returncode != 0
        Path(out).mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    found = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench:
            figures = {}
            for name, value in FIGURE.findall(match.group(4)):
                try:
                    figures[name] = float(value)
                except ValueError:
                    continue
            found.append(((match.group(2) + match.group(3)).strip(), figures))
    if failed or not found:
        raise ScanError(f"signoff sim {bench} failed, see {log}")
    return found


def model_parameters(figures):
    """The model's plusargs from the model bench's figures."""
    names = ["csa_gain_uv_per_e", "csa_baseline_v", "csa_tau_hold_ns", "csa_tau_reset_ns", "csa_tau_soft_ns",
             "disc_offset_mv", "trim_lsb_mv", "disc_delay_ns", "dac_attenuation", "dac_injection_mv",
             "comparator_offset_mv", "vthr_v", "vped_v", "vrefh_v", "vcm_v"]
    names += [f"dac_weight{bit}" for bit in range(8)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ScanError(f"the model bench printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def expected_threshold(params, code, rise=0.0):
    """Threshold in electrons that the model's equations give, to centre a scan."""
    volts = (params["vthr_v"] + rise - params["csa_baseline_v"]
             + 1e-3 * (params["disc_offset_mv"] + (code - 15.5) * params["trim_lsb_mv"]))
    return volts / (params["csa_gain_uv_per_e"] * 1e-6)


def s_curves(compiled, params, enc, folder):
    """Share of injections that convert against charge, at each code of S_CURVE_CODES."""
    curves = {}
    for code in S_CURVE_CODES:
        centre = round(expected_threshold(params, code) / S_CURVE_STEP) * S_CURVE_STEP
        levels = int(2 * S_CURVE_HALF_SPAN / S_CURVE_STEP) + 1
        first = centre - S_CURVE_HALF_SPAN
        note(f"S-curve at trim code {code}: {levels} levels of {REPEATS} injections")
        lines = model.run(compiled, dict(params, csa_enc_e=enc, seed=SEED + code, trim=code, first_e=first,
                                         step_e=S_CURVE_STEP, levels=levels, repeats=REPEATS),
                          folder / f"scurve_{code}.log")
        counts = read_levels(lines, levels)
        charges = first + S_CURVE_STEP * np.arange(levels)
        shares = counts / REPEATS
        middle, sigma = fit(charges, shares)
        curves[code] = {"charges": charges, "shares": shares, "middle": middle, "sigma": sigma}
        note(f"  middle {middle:.0f} e-, sigma {sigma:.0f} e-")
    return curves


def read_levels(lines, levels):
    counts = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "level":
            if len(fields) != 3 or int(fields[1]) != len(counts):
                raise ScanError(f"garbled scan output: {line!r}")
            counts.append(int(fields[2]))
    if len(counts) != levels:
        raise ScanError(f"the scan gave {len(counts)} of {levels} levels")
    return np.array(counts, dtype=float)


def trim_scan(compiled, params, folder):
    """Threshold above the baseline at the nominal vthr, in V, of every trim code."""
    raised = dict(params, vthr_v=params["vthr_v"] + TRIM_SCAN_RISE, csa_enc_e=0.0, levels=1, repeats=1)
    gain = params["csa_gain_uv_per_e"] * 1e-6
    found = []
    for code in range(trip.CODES):
        def fires(charge):
            lines = model.run(compiled, dict(raised, trim=code, first_e=charge, step_e=0.0),
                              folder / "trim_scan.log")
            return read_levels(lines, 1)[0] > 0
        electrons = threshold(fires, 0.0, SEARCH_HIGH)
        found.append(electrons * gain + params["csa_baseline_v"] - params["vthr_v"]
                     - TRIM_SCAN_RISE + trip.TARGET_MV * 1e-3)
    return np.array(found)


def linearity_record(out, reuse=False):
    """Each mismatch sample of the linearity bench, ramped again with FINE_STEPS steps a code.

    Returns rows of (label, bench figures, fine result) and the label of the worst fine INL.
    """
    simulate("linearity", out, samples=SAMPLES, reuse=reuse)
    samples = []
    for folder in Path(out).glob(f"spec/linearity/{CORNER}_sample_*"):
        text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        figures = {name: float(value) for name, value in PRINTED.findall(text)}
        wanted = {"inl_lsb", "dnl_lsb", "missing_codes", "dac_attenuation", "dac_injection_mv"}
        wanted |= {f"dac_units{bit}" for bit in range(8)}
        if not wanted <= set(figures):
            raise ScanError(f"{folder}: the linearity figures are missing")
        samples.append((int(folder.name.rsplit("_", 1)[1]), figures))
    if len(samples) != SAMPLES:
        raise ScanError(f"the linearity bench gave {len(samples)} of {SAMPLES} samples")
    samples.sort()

    def fine(sample):
        number, figures = sample
        dac = {"weights": {bit: figures[f"dac_units{bit}"] / linearity.CODES for bit in range(8)},
               "attenuation": figures["dac_attenuation"], "injection": figures["dac_injection_mv"] * 1e-3}
        return linearity.convert(Path(out) / "fine" / f"sample_{number}", dac, FINE_STEPS)

    note(f"ramping {SAMPLES} samples at {FINE_STEPS} steps a code")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(fine, samples))
    rows = [(f"{CORNER} sample {number}", figures, result)
            for (number, figures), result in zip(samples, results)]
    worst = max(rows, key=lambda row: row[2]["inl_lsb"])
    return rows, worst[0]


def plot_s_curves(curves, enc, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=110)
    for code, curve in curves.items():
        line, = axes.plot(curve["charges"], curve["shares"], "o", markersize=3, label=f"trim {code}")
        fine = np.linspace(curve["charges"][0], curve["charges"][-1], 300)
        axes.plot(fine, s_curve(fine, curve["middle"], curve["sigma"]), color=line.get_color(), linewidth=1)
    axes.set_xlabel("injected charge (e-)")
    axes.set_ylabel("share converted")
    axes.set_title(f"Model S-curves, ENC {enc:.0f} e- rms, {REPEATS} injections a point", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_trim_scan(thresholds, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=110)
    axes.plot(np.arange(thresholds.size), thresholds * 1e3, "o-", markersize=3)
    axes.axhline(trip.TARGET_MV, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold above baseline (mV)")
    axes.set_title("Model trim scan at the nominal vthr", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(result, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=110, sharex=True)
    codes = np.arange(1, result["dnl"].size + 1)
    upper.step(codes, result["dnl"], where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, result["inl"].size + 1), result["inl"], linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model ADC linearity, DAC weights of {label}", fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(header, rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default="doc", help="folder for the pictures and records")
    parser.add_argument("--out", default="build/scans", help="folder for the runs")
    parser.add_argument("--reuse", action="store_true", help="read the sign-off runs of an earlier scan")
    arguments = parser.parse_args()
    doc, out = ROOT / arguments.doc, ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    # Take the model's parameters and the ENC at the scan corner
    params = model_parameters(simulate("model", out / "model", reuse=arguments.reuse)[0][1])
    label, noise = simulate("noise", out / "noise", reuse=arguments.reuse)[0]
    enc = noise.get("enc_e")
    if enc is None:
        raise ScanError("the noise bench printed no enc_e")
    temperature = re.search(r"temp=(\S+)", label)
    enc_where = f"{CORNER}, {temperature.group(1)} C" if temperature else CORNER
    note(f"ENC {enc:.0f} e- rms at {enc_where}")

    # Scan the thresholds in the model
    compiled = model.build(out / "model_scan", "model_scan")
    curves = s_curves(compiled, params, enc, out / "model_scan")
    note("trim scan of 32 codes")
    thresholds = trim_scan(compiled, params, out / "model_scan")
    steps = trip.trim_table(thresholds)

    # Ramp the ADC at every mismatch sample
    samples, worst = linearity_record(out / "linearity", arguments.reuse)

    # Draw and record
    plot_s_curves(curves, enc, doc / "scurves.png")
    plot_trim_scan(thresholds, doc / "trim_scan.png")
    plot_linearity(next(row[2] for row in samples if row[0] == worst), worst, doc / "linearity.png")
    write_records(doc, commit, params, (enc, enc_where), curves, thresholds, steps, samples, worst)
    note(f"wrote {doc / 'scans.rst'} and {doc / 'linearity.rst'}")


def write_records(doc, commit, params, noise, curves, thresholds, steps, samples, worst):
    enc, enc_where = noise
    scans = ["Threshold scans", "===============", "",
             "The threshold scans run the channel's real-number model around the control logic, with "
             f"its parameters taken from the model bench at {CORNER} at commit {commit}, with the CSA, "
             "disc and trim DAC extracted and the other blocks on their schematics. The ENC "
             f"({enc:.0f} e- rms) is the noise bench's estimate at {enc_where}, the conditions of the "
             "specification's ENC row. The model applies it as a Gaussian draw frozen at each reset "
             f"release (fixed seeds from {SEED}). Each point injects {REPEATS} charges, and a charge counts "
             "when it gives a conversion. You can rerun the scans with ``make scans``.", "",
             ".. image:: scurves.png", ""]
    scans += table(["Trim code", "Middle (e-)", "Middle above baseline (mV)", "Sigma (e-)"],
                   [[code, f"{curve['middle']:.0f}",
                     f"{curve['middle'] * params['csa_gain_uv_per_e'] * 1e-3:.2f}", f"{curve['sigma']:.0f}"]
                    for code, curve in curves.items()])
    scans += ["The fitted sigma should match the ENC that was set, which checks the scan.", "",
              "Trim scan", "---------", "",
              "The trim scan finds each code's threshold without noise by halving the charge. vthr is "
              f"raised by {TRIM_SCAN_RISE * 1e3:.0f} mV for it, so that the lowest codes' thresholds lie "
              "above the baseline, and the rise is subtracted from the result. The model's threshold "
              "moves by its trim LSB from code to code, so the scan shows that the model reads its "
              "parameters as the block runs gave them.", "",
              ".. image:: trim_scan.png", ""]
    scans += table(["Figure", "Value"],
                   [["Mean step (mV)", f"{steps['lsb'] * 1e3:.3f}"],
                    ["Largest step (mV)", f"{steps['max_step'] * 1e3:.3f}"],
                    ["Code 0 threshold (mV)", f"{thresholds[0] * 1e3:.2f}"],
                    ["Code 31 threshold (mV)", f"{thresholds[-1] * 1e3:.2f}"],
                    ["Block-run trim LSB (mV)", f"{params['trim_lsb_mv']:.3f}"]])
    (doc / "scans.rst").write_text("\n".join(scans))

    fine_inl = [result["inl_lsb"] for _, _, result in samples]
    fine_dnl = [result["dnl_lsb"] for _, _, result in samples]
    missing = [len(result["missing"]) for _, _, result in samples]
    record = ["ADC linearity", "=============", "",
              "The linearity comes from the real-number model with the SAR DAC's bit weights taken from "
              f"a transient of the sar_dac schematic at each of {SAMPLES} mismatch samples, at {CORNER}, "
              f"commit {commit}. The linearity bench converts a ramp of {linearity.STEPS_PER_CODE} steps "
              "a code from two codes under vped to two codes over vrefh at each sample, and this record "
              f"ramps the same weights again at {FINE_STEPS} steps a code. DNL is each code's width "
              "against the mean width, and INL is taken at each transition against the line through "
              "the first and last transitions. You can rerun it with ``make scans``.",
              "", ".. image:: linearity.png", ""]
    record += table(["Figure", "Worst sample", "Mean of samples"],
                    [["INL (LSB)", f"{max(fine_inl):.4f}", f"{np.mean(fine_inl):.4f}"],
                     ["DNL (LSB)", f"{max(fine_dnl):.4f}", f"{np.mean(fine_dnl):.4f}"],
                     ["Missing codes", f"{max(missing)}", f"{np.mean(missing):.2f}"]])
    record += table(["Run", f"INL, {FINE_STEPS} steps (LSB)", f"DNL, {FINE_STEPS} steps (LSB)",
                     f"INL, {linearity.STEPS_PER_CODE} steps (LSB)", "Missing codes"],
                    [[label, f"{result['inl_lsb']:.4f}", f"{result['dnl_lsb']:.4f}",
                      f"{figures['inl_lsb']:.4f}", f"{len(result['missing'])}"]
                     for label, figures, result in samples])
    record += [f"The picture shows the sample of the largest INL ({worst}). At {FINE_STEPS} steps a code "
               f"DNL and INL are resolved to 1/{FINE_STEPS} LSB, and the bench's own figures to "
               f"1/{linearity.STEPS_PER_CODE} LSB.", ""]
    (doc / "linearity.rst").write_text("\n".join(record))


if __name__ == "__main__":
    try:
        main()
    except (ScanError, model.ModelError, trip.TripError) as error:
        print(f"scans: {error}", file=sys.stderr)
        sys.exit(1)
