"""SAR DAC and comparator bench."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from olepad import stimulus
from olepad.waveform import WaveformError, crossing, read_wrdata

PERIOD = 200e-9
FIRST_EDGE = 100e-9
EDGE = 1e-9
BITS = 8
TRACK_CYCLES = 1
LEVELS = (1, 64, 101, 128, 200, 254)
MARGIN_LSB = 0.25
VPED = 0.41
SPAN = 0.512
VCM = 0.8
OFFSET_RAMP = 3.5e-3
OFFSET_VIN = 0.5
SETTLE_LSB = 0.25
DITHER_BAND = 0.5e-3

SAVED = ["v(top)", "v(vcm)", "v(cmp_clk)", "v(decision)", "v(xcmp.sn)", "v(xcmp.sp)",
         "v(top_offset)", "v(vcm_offset)", "v(decision_offset)", "i(vmeter)"]


class SarError(ValueError):
    pass



def drivers(sources):
    """Bench sources through 100 Ohm, into the channel's kit drivers of the DAC and comparator."""
    lines = []
    for name, shape in sources:
        lines += [f"v{name} {name}_source 0 pwl({shape})", f"r{name} {name}_source {name}_a 100"]
    lines += ["xd_smpt track_a 0 0 vddd vddd smpt sky130_fd_sc_hd__buf_4",
              "xd_trkdly track_a 0 0 vddd vddd trk_late sky130_fd_sc_hd__dlygate4sd3_1",
              "xd_trk trk_late 0 0 vddd vddd trk sky130_fd_sc_hd__buf_4",
              "xd_cmp cmp_a 0 0 vddd vddd cmp_clk sky130_fd_sc_hd__clkbuf_4"]
    lines += [f"xd_d{bit} d{bit}_a 0 0 vddd vddd d{bit} sky130_fd_sc_hd__buf_2" for bit in range(BITS)]
    return lines

def trials(code):
    """Trial codes of a successive approximation that ends at code."""
    if not 0 <= code < 2 ** BITS:
        raise SarError(f"code {code} is out of range")
    value, found = 0, []
    for bit in range(BITS - 1, -1, -1):
        trial = value | (1 << bit)
        found.append(trial)
        if code >= trial:
            value = trial
    return found


def cases(levels=LEVELS, margin=MARGIN_LSB):
    """Inputs in LSB just above and below each level, with their codes."""
    found = []
    for level in levels:
        for sign in (1, -1):
            value = level + sign * margin
            found.append((value, int(np.floor(value))))
    return found


def label(value):
    """A figure name for an input in LSB (100.75 gives 100p75)."""
    return f"{value:.2f}".replace(".", "p").replace("-", "m")


def schedule(count):
    """Sampling edge of each conversion."""
    cycles = TRACK_CYCLES + BITS
    return [FIRST_EDGE + (index * cycles + TRACK_CYCLES) * PERIOD for index in range(count)]


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(vdd, vddd, inputs, header, netlist):
    """The bench deck for a list of inputs in LSB."""
    lsb = SPAN / 2 ** BITS
    samples = schedule(len(inputs))
    stop = samples[-1] + (BITS + 1) * PERIOD
    lines = ["olepad SAR DAC and comparator bench",
             f".include {header}",
             f".include {netlist}", ""]

    # supplies, comparator on its own meter
    lines += [f"vdda vdda 0 {vdd}", "vmeter vdda vdda_cmp 0", f"vddd vddd 0 {vddd}", ""]

    # bench references through 1 kOhm, one vcm source per comparator
    lines += [f"vvped vped_source 0 {VPED}", "rvped vped_source vped 1k",
              f"vvrefh vrefh_source 0 {VPED + SPAN}", "rvrefh vrefh_source vrefh 1k"]
    for suffix in ("", "_offset"):
        lines += [f"vvcm{suffix} vcm{suffix}_source 0 {VCM}", f"rvcm{suffix} vcm{suffix}_source vcm{suffix} 1k"]
    lines.append("")

    # input through 1 kOhm, stepped while the DAC tracks
    points = [(0.0, VPED + inputs[0] * lsb)]
    for sample, (before, after) in zip(samples[1:], zip(inputs, inputs[1:])):
        change = sample - TRACK_CYCLES * PERIOD + 10e-9
        points += [(change, VPED + before * lsb), (change + EDGE, VPED + after * lsb)]
    lines += [f"vvin vin_source 0 pwl({pwl(points)})", "rvin vin_source vin 1k", ""]

    # controls as the logic drives them, through 100 Ohm into the channel's kit drivers
    track, clock = [], []
    bits = [[] for _ in range(BITS)]
    for sample, value in zip(samples, inputs):
        track += [(sample, 0), (sample + BITS * PERIOD, 1)]
        for step, trial in enumerate(trials(int(np.floor(value)))):
            start = sample + step * PERIOD
            for bit in range(BITS):
                bits[bit] += [(start, (trial >> bit) & 1)]
            clock += [(start + PERIOD / 2, 1), (start + PERIOD, 0)]
        for bit in range(BITS):
            bits[bit] += [(sample + BITS * PERIOD, 0)]
    sources = [("track", stimulus.level_pwl(1, track, vddd)),
               ("cmp", stimulus.level_pwl(0, clock, vddd))]
    sources += [(f"d{bit}", stimulus.level_pwl(0, bits[bit], vddd)) for bit in range(BITS)]
    lines += drivers(sources)
    lines.append("")

    # blocks under test, decision into the channel's input buffer
    lines += ["xdac vdda 0 vin top vcm vrefh vped trk smpt d7 d6 d5 d4 d3 d2 d1 d0 sar_dac",
              "xcmp vdda_cmp 0 vcm top cmp_clk q sar_comparator",
              "xb_dec q 0 0 vddd vddd decision sky130_fd_sc_hd__buf_2",
              "* bench-only: logic bridge input",
              "cdecision decision 0 1f", ""]

    # offset copies, each sampled once then ramped through its pedestal
    first = samples[0]
    lines += [f"voffset_track offset_track_source 0 pwl({pwl([(0, vddd), (first, vddd), (first + EDGE, 0)])})",
              "roffset_track offset_track_source offset_track_a 100",
              "xo_smpt offset_track_a 0 0 vddd vddd smpt_offset sky130_fd_sc_hd__buf_4",
              "xo_trkdly offset_track_a 0 0 vddd vddd trk_offset_late sky130_fd_sc_hd__dlygate4sd3_1",
              "xo_trk trk_offset_late 0 0 vddd vddd trk_offset sky130_fd_sc_hd__buf_4",
              f"vcmp_offset cmp_offset_source 0 pulse(0 {vddd} {first + PERIOD / 2:.6g} {EDGE:.3g} {EDGE:.3g} "
              f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
              "rcmp_offset cmp_offset_source cmp_offset_a 100",
              "xo_cmp cmp_offset_a 0 0 vddd vddd cmp_clk_offset sky130_fd_sc_hd__clkbuf_4",
              f"voffset_vin offset_vin_source 0 {OFFSET_VIN}", "roffset_vin offset_vin_source offset_vin 1k"]
    middle = (first + PERIOD / 2 + stop) / 2
    ramp = [(0, OFFSET_VIN - OFFSET_RAMP), (first + PERIOD / 2, OFFSET_VIN - OFFSET_RAMP),
            (middle, OFFSET_VIN + OFFSET_RAMP), (stop, OFFSET_VIN - OFFSET_RAMP)]
    lines += [f"vped_offset vped_offset_source 0 pwl({pwl(ramp)})",
              "rped_offset vped_offset_source vped_offset 1k",
              "xdac_offset vdda 0 offset_vin top_offset vcm_offset vrefh vped_offset trk_offset smpt_offset"
              " 0 0 0 0 0 0 0 0 sar_dac",
              "xcmp_offset vdda 0 vcm_offset top_offset cmp_clk_offset q_offset sar_comparator",
              "xb_dec_offset q_offset 0 0 vddd vddd decision_offset sky130_fd_sc_hd__buf_2",
              "* bench-only: logic bridge input",
              "cdecision_offset decision_offset 0 1f", ""]

    # a decision of a few millivolts is lost at the default reltol
    lines += [".option reltol=1e-4",
              f".tran 1n {stop:.6g} 0 1n",
              ".control",
              "set num_threads=1",
              "save " + " ".join(SAVED),
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(SAVED),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def level(waves, name, moment):
    time = waves["time"]
    if name not in waves:
        raise WaveformError(f"no {name} in the waveform")
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{name} ends at {time[-1]:.4g} s, before {moment:.4g} s")
    return float(np.interp(moment, time, waves[name]))


def decisions(waves, samples, vddd, name="v(decision)"):
    """Decision taken at each rising edge of each conversion, as 0 or 1, per conversion."""
    found = []
    for sample in samples:
        found.append([int(level(waves, name, sample + (step + 1) * PERIOD - 2e-9) > vddd / 2)
                      for step in range(BITS)])
    return found


def wrong_decisions(inputs, taken):
    """Decisions that differ from an exact comparator's, as (input, trial, taken)."""
    wrong = []
    for value, row in zip(inputs, taken):
        code = int(np.floor(value))
        for trial, decision in zip(trials(code), row):
            if decision != int(value >= trial):
                wrong.append((value, trial, decision))
    return wrong


def code_of(row):
    """The code that a SAR register would hold after these decisions."""
    code = 0
    for bit, decision in zip(range(BITS - 1, -1, -1), row):
        code |= decision << bit
    return code


def decision_delays(waves, samples, vdd, vddd):
    """Time from each comparator clock edge to the first latch output at vdda/2."""
    time = waves["time"]
    delays = []
    for sample in samples:
        for step in range(BITS):
            start = sample + step * PERIOD + PERIOD / 2 - 5e-9
            clock = crossing(time, waves["v(cmp_clk)"], vddd / 2, rising=True, after=start)
            if clock is None or clock > start + PERIOD / 2:
                raise WaveformError(f"no comparator clock edge after {start:.4g} s")
            outputs = [crossing(time, waves[name], vdd / 2, rising=True, after=clock)
                       for name in ("v(xcmp.sn)", "v(xcmp.sp)")]
            outputs = [moment for moment in outputs if moment is not None and moment < clock + PERIOD / 2]
            if not outputs:
                raise WaveformError(f"the comparator never decides after {clock:.4g} s")
            delays.append(min(outputs) - clock)
    return delays


def settling_times(waves, samples, tolerance):
    """Time from each DAC bit edge until the top plate stays within tolerance of its final value."""
    time, top = waves["time"], waves["v(top)"]
    times = []
    for sample in samples:
        for step in range(BITS):
            start = sample + step * PERIOD + EDGE / 2
            end = start + PERIOD / 2 - 2e-9
            final = level(waves, "v(top)", end)
            window = (time >= start) & (time <= end)
            moments = time[window]
            outside = np.nonzero(np.abs(top[window] - final) > tolerance)[0]
            if outside.size == 0:
                times.append(0.0)
            elif outside[-1] + 1 < moments.size:
                times.append(moments[outside[-1] + 1] - start)
            else:
                times.append(end - start)
    return times


def attenuation(waves, samples, inputs, lsb):
    """Top-plate volts per input volt, fitted over every held trial."""
    rows, values = [], []
    for index, (sample, value) in enumerate(zip(samples, inputs)):
        for step, trial in enumerate(trials(int(np.floor(value)))):
            row = np.zeros(len(samples) + 1)
            row[index] = 1.0
            row[-1] = trial * lsb
            rows.append(row)
            values.append(level(waves, "v(top)", sample + step * PERIOD + PERIOD / 2 - 2e-9))
    solution = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    return solution[-1]


def ramp_threshold(waves, clocks, top, vcm, decision, vddd, band=DITHER_BAND):
    """Input difference, top minus vcm, at which a ramped comparator changes its decision.

    Decisions may dither over a few steps of the ramp; the threshold is then the middle of
    the dither, and a dither wider than band fails.
    """
    differences, taken = [], []
    for clock in clocks:
        differences.append(level(waves, top, clock - 2e-9) - level(waves, vcm, clock - 2e-9))
        taken.append(level(waves, decision, clock + PERIOD / 2 - 2e-9) > vddd / 2)
    differences, taken = np.array(differences), np.array(taken)
    changes = np.nonzero(taken[1:] != taken[:-1])[0]
    if changes.size == 0:
        raise SarError(f"{decision} never changes over {differences.min() * 1e3:.2f} to "
                       f"{differences.max() * 1e3:.2f} mV")
    middles = 0.5 * (differences[changes] + differences[changes + 1])
    if middles.max() - middles.min() > band:
        raise SarError(f"{decision} changes {changes.size} times over "
                       f"{(middles.max() - middles.min()) * 1e3:.2f} mV of one ramp")
    return 0.5 * (middles.max() + middles.min())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = stimulus.signoff_paths()
    vdd, vddd = stimulus.supply("vdd"), stimulus.supply("vddd")
    lsb = SPAN / 2 ** BITS
    inputs = [value for value, _ in cases()]
    samples = schedule(len(inputs))

    # Run the deck
    (folder / "sar.sp").write_text(deck(vdd, vddd, inputs, header, netlist))
    print(f"running {len(inputs)} conversions in {folder}", file=sys.stderr, flush=True)
    with open(folder / "sar.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sar.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "sar.log").read_text().splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise SarError(f"ngspice failed, see {folder / 'sar.log'}")
    waves = read_wrdata(folder / "waves.txt")

    # Check every decision against an exact comparator
    taken = decisions(waves, samples, vddd)
    wrong = wrong_decisions(inputs, taken)
    for value, row in zip(inputs, taken):
        print(f"code_{label(value)} = {code_of(row)}")
    for value, trial, decision in wrong:
        print(f"wrong decision: input {value} LSB, trial {trial}, took {decision}", file=sys.stderr)
    print(f"wrong_decisions = {len(wrong)}")

    # Time the decisions and the DAC
    delays = decision_delays(waves, samples, vdd, vddd)
    print(f"decision_ns = {max(delays) * 1e9:.4g}")
    gain = attenuation(waves, samples, inputs, lsb)
    settle = settling_times(waves, samples, SETTLE_LSB * gain * lsb)
    print(f"attenuation = {gain:.5g}")
    print(f"dac_settle_ns = {max(settle) * 1e9:.4g}")

    # Offset from the rising and the falling ramp
    clocks = [samples[0] + PERIOD / 2 + step * PERIOD
              for step in range(int((waves["time"][-1] - samples[0]) / PERIOD) - 1)]
    half = len(clocks) // 2
    thresholds = [ramp_threshold(waves, part, "v(top_offset)", "v(vcm_offset)", "v(decision_offset)", vddd)
                  for part in (clocks[:half], clocks[half:])]
    print(f"offset_mv = {(thresholds[0] + thresholds[1]) / 2 * 1e3:.4g}")
    print(f"hysteresis_mv = {(thresholds[0] - thresholds[1]) / 2 * 1e3:.4g}")

    # Comparator supply current with its clock low
    idle = samples[-1] + (BITS + 0.5) * PERIOD
    current = waves["i(vmeter)"][(waves["time"] > idle) & (waves["time"] < idle + 0.4 * PERIOD)]
    if current.size == 0:
        raise WaveformError("no comparator current after the last conversion")
    print(f"comparator_idle_na = {current.mean() * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SarError, WaveformError) as error:
        print(f"sar: {error}", file=sys.stderr)
        sys.exit(1)
