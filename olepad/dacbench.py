"""SAR DAC bit weights and comparator offset from block runs."""

import subprocess
import sys
from pathlib import Path

from olepad import sar, stimulus
from olepad.waveform import read_wrdata

BITS = 8
VPED = 0.41
SPAN = 0.512
VCM = 0.8
TRACK_END = 300e-9
FIRST_BIT = 500e-9
BIT_TIME = 100e-9
VPED_STEP = 10e-3
BEFORE_EDGE = 5e-9
RAMP_CLOCKS = 20
RAMP_SPAN = 3e-3
SAVED = ["v(top)", "v(vcm)", "v(vped)", "v(vrefh)", "v(vin)", "v(decision)"]


class DacError(ValueError):
    pass


def bit_schedule():
    """Rising and falling time of each bit's one pulse, bit 7 first."""
    return {bit: (FIRST_BIT + 2 * (BITS - 1 - bit) * BIT_TIME,
                  FIRST_BIT + (2 * (BITS - 1 - bit) + 1) * BIT_TIME) for bit in range(BITS)}


def vped_moment():
    return FIRST_BIT + 2 * BITS * BIT_TIME


def ramp_clocks():
    """Rising edges of the comparator clock in the offset run."""
    return [FIRST_BIT + index * sar.PERIOD for index in range(2 * RAMP_CLOCKS)]


def deck(vdd, vddd, header, netlist, centre=None):
    """The DAC sampled at vin = vped, then each bit pulsed alone and vped stepped.

    With a centre (vped - vin, in V), vped ramps up and down around it instead while
    the comparator clocks, for its offset at the top plate.
    """
    ramp = centre is not None
    lines = ["olepad SAR DAC weights" + (" and comparator offset" if ramp else ""),
             f".include {header}",
             f".include {netlist}", ""]

    # Feed the supplies
    lines += [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddd}", ""]

    # Set the references and the input through 1 kOhm
    if ramp:
        clocks = ramp_clocks()
        span = RAMP_SPAN
        points = [(0, VPED + centre - span), (clocks[0], VPED + centre - span),
                  (clocks[RAMP_CLOCKS - 1] + sar.PERIOD / 2, VPED + centre + span),
                  (clocks[-1] + sar.PERIOD / 2, VPED + centre - span)]
        stop = clocks[-1] + sar.PERIOD
    else:
        moment = vped_moment()
        points = [(0, VPED), (moment, VPED), (moment + stimulus.EDGE, VPED + VPED_STEP)]
        stop = moment + 2 * BIT_TIME
    lines += [f"vvped vped_source 0 pwl({sar.pwl(points)})", "rvped vped_source vped 1k",
              f"vvrefh vrefh_source 0 {VPED + SPAN}", "rvrefh vrefh_source vrefh 1k",
              f"vvcm vcm_source 0 {VCM}", "rvcm vcm_source vcm 1k",
              f"vvin vin_source 0 {VPED}", "rvin vin_source vin 1k", ""]

    # Drive the controls through 100 Ohm into the channel's kit drivers
    track = stimulus.level_pwl(1, [(TRACK_END, 0)], vddd)
    sources = [("track", track)]
    if ramp:
        clock = []
        for moment in ramp_clocks():
            clock += [(moment, 1), (moment + sar.PERIOD / 2, 0)]
        sources.append(("cmp", stimulus.level_pwl(0, clock, vddd)))
    else:
        sources.append(("cmp", stimulus.level_pwl(0, [], vddd)))
    for bit, (rise, fall) in bit_schedule().items():
        changes = [] if ramp else [(rise, 1), (fall, 0)]
        sources.append((f"d{bit}", stimulus.level_pwl(0, changes, vddd)))
    lines += sar.drivers(sources)
    lines.append("")

    # Load the DAC with the comparator and the comparator with the channel's buffer
    lines += ["xdac vdda 0 vin top vcm vrefh vped trk smpt d7 d6 d5 d4 d3 d2 d1 d0 sar_dac",
              "xcmp vdda 0 vcm top cmp_clk q sar_comparator",
              "xb_dec q 0 0 vddd vddd decision sky130_fd_sc_hd__buf_2",
              "* bench-only: logic bridge input",
              "cdecision decision 0 1f", ""]

    # A top-plate step of a fraction of an LSB is lost at the default reltol
    lines += [f".option reltol={1e-4 if ramp else 1e-5:g}",
              f".tran 1n {stop:.6g} 0 1n",
              ".control",
              "save " + " ".join(SAVED),
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(SAVED),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def weights(waves):
    """Bit weights as shares of the array, the attenuation and the injection at the top plate.

    Each bit's top-plate step is taken against the mean of the levels before and after its
    pulse. The attenuation is the top plate's share of the vped step with every bit low.
    """
    def at(name, moment):
        return sar.level(waves, name, moment)

    moment = vped_moment()
    step = at("v(vped)", moment + 2 * BIT_TIME - BEFORE_EDGE) - at("v(vped)", moment - BEFORE_EDGE)
    if abs(step) < 0.5 * VPED_STEP:
        raise DacError(f"vped stepped by {step * 1e3:.3f} mV only")
    attenuation = (at("v(top)", moment + 2 * BIT_TIME - BEFORE_EDGE)
                   - at("v(top)", moment - BEFORE_EDGE)) / step
    if not 0.5 < attenuation <= 1.0:
        raise DacError(f"attenuation {attenuation:.4g} is out of range")

    found = {}
    for bit, (rise, fall) in bit_schedule().items():
        high = at("v(top)", fall - BEFORE_EDGE)
        low = 0.5 * (at("v(top)", rise - BEFORE_EDGE) + at("v(top)", fall + BIT_TIME - BEFORE_EDGE))
        span = at("v(vrefh)", fall - BEFORE_EDGE) - at("v(vped)", fall - BEFORE_EDGE)
        found[bit] = (high - low) / (span * attenuation)
        if found[bit] <= 0:
            raise DacError(f"bit {bit} moves the top plate by {(high - low) * 1e3:.4f} mV")

    first = bit_schedule()[BITS - 1][0] - BEFORE_EDGE
    injection = (at("v(top)", first) - at("v(vcm)", first)
                 - attenuation * (at("v(vped)", first) - at("v(vin)", first)))
    return found, attenuation, injection


def offset(waves, vddd):
    """Comparator offset at the top plate, the mean of the rising and the falling ramp."""
    clocks = ramp_clocks()
    thresholds = [sar.ramp_threshold(waves, part, "v(top)", "v(vcm)", "v(decision)", vddd)
                  for part in (clocks[:RAMP_CLOCKS], clocks[RAMP_CLOCKS:])]
    return 0.5 * (thresholds[0] + thresholds[1])


def simulate(folder, name, text):
    """Run one deck in its own folder and return its waveforms."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    print(f"running {name}", file=sys.stderr, flush=True)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (run / "run.log").read_text().splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise DacError(f"{name}: ngspice failed, see {run / 'run.log'}")
    return read_wrdata(run / "waves.txt")


def measure(folder, vdd, vddd, header, netlist, with_offset=True):
    """Weights, attenuation and injection, and with_offset the comparator offset, all in V."""
    waves = simulate(folder, "dac_weights", deck(vdd, vddd, header, netlist))
    found, attenuation, injection = weights(waves)
    result = {"weights": found, "attenuation": attenuation, "injection": injection}
    if with_offset:
        centre = -injection / attenuation
        waves = simulate(folder, "comparator_offset", deck(vdd, vddd, header, netlist, centre=centre))
        result["offset"] = offset(waves, vddd)
    return result

