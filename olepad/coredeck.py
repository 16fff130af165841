"""Decks of the channel's core driven through the channel's own start-up by its logic's outputs.

A logic deck runs channel_logic alone at the corner, from the supply ramp, with hit and
decision low, and records the nets with which it drives channel_core. A core deck drives
channel_core with those recordings. It goes through the sequence that the logic gives,
and, since channel_core comes first in the channel top, draws each mismatch sample's
devices as the whole channel does, with no clock to step through.

The recording holds while the disc stays low from arm on: a hit would have changed what
the logic does. A core deck's controls stand where the recording ends, as if the clock
stopped there.
"""

import numpy as np

from olepad import channeldeck, stimulus
from olepad.channel import PEDESTAL_BELOW_MV, SPAN, VCM
from olepad.waveform import crossing, require_stop

# The channel's start-up as a chip sees it: supplies from zero, then reset release, then enable
RAMP = 2e-6
RESET_RELEASE = 2.5e-6
ENABLE = 3.0e-6
# The ADC references stand here, as in the whole-channel baseline bench; they reach the core
# only through the SAR DAC's open switches while it tracks
NOMINAL_BASELINE = 0.497
# The logic's outputs into channel_core, in its port order
CONTROLS = (["rst_gated", "soft_a", "settle_a", "smpt_a", "cmp_clk_gated", "disc_en_a", "arm_a", "trk_a"]
            + [f"d{bit}_a" for bit in range(7, -1, -1)])
CORE_OUTPUTS = ["hit", "decision", "out", "rst", "soft", "settle", "arm", "smpt", "trk", "hit_raw"]
# A recorded point is dropped where a straight line between its neighbours misses it by less.
# The clock gates' outputs glitch by about 1 mV at each clock edge in hold; kept, each glitch
# is a breakpoint that the core deck steps through.
PWL_TOLERANCE = 10e-3
# The whole-channel benches' tolerance and step. On the nominal core at ss_cold the hold
# baseline lay 0.12 mV from a run at reltol 1e-5 with a 10 ns step, and 0.1 to 0.9 mV on
# samples 1, 2 and 4; at 1e-4 with a 10 ns step the nominal lay 3.4 mV off.
RELTOL = 1e-4
MAX_STEP = 5e-9
# Wide steps further apart than this are resets from hold; those of the settle count come
# every third cycle
SETTLE_GAP = 5 * stimulus.PERIOD


def references(nominal=NOMINAL_BASELINE):
    """vped, vrefh and vcm as the channel benches set them from a nominal hold baseline."""
    vped = nominal - PEDESTAL_BELOW_MV * 1e-3
    return {"vped": vped, "vrefh": vped + SPAN, "vcm": VCM}


def logic_deck(folder, stop):
    """channel_logic alone from the supply ramp to stop, recording its outputs into the core."""
    header, netlist = stimulus.signoff_paths()
    vddd = stimulus.supply("vddd")
    nets = " ".join(CONTROLS)
    # The logic's kit cells without mismatch, so that every sample of a corner is driven alike
    lines = ["olepad channel logic, outputs into the core through start-up",
             f".include {header}", f".include {netlist}",
             f".include {channeldeck.channel_top(folder)}", ".param mc_mm_switch=0", ""]
    lines += channeldeck.supplies({"vddd": vddd}, RAMP)
    lines += channeldeck.pad_inputs(vddd, rst_n=[(RESET_RELEASE, 1)], enable=[(ENABLE, 1)])
    lines += ["* no hit and no decision: the recording holds while the disc stays low",
              "vhit hit 0 0", "vdecision decision 0 0",
              f"xlogic vddd 0 clk rst_n enable ext_trigger hit decision {nets}",
              "+ valid busy code7 code6 code5 code4 code3 code2 code1 code0 channel_logic", ""]
    vectors = " ".join(f"v({net})" for net in CONTROLS)
    lines += [f".tran 1n {stop:.6g} 0 5n",
              ".control", f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def record(folder, stop):
    """Run the logic deck and return its waveforms, keyed by net."""
    waves = channeldeck.simulate(folder, "logic", logic_deck(folder, stop))
    require_stop(waves, stop)
    return {"time": waves["time"], **{net: waves[f"v({net})"] for net in CONTROLS}}


def simplify(time, value, tolerance=PWL_TOLERANCE):
    """PWL points of a recorded waveform, dropping points that lie on a line between their
    kept neighbours to within tolerance."""
    kept = [0]
    anchor = 0
    for index in range(1, len(time) - 1):
        # The span from the anchor to the next point must pass every point in between
        span = slice(anchor + 1, index + 1)
        slope = (value[index + 1] - value[anchor]) / (time[index + 1] - time[anchor])
        line = value[anchor] + slope * (time[span] - time[anchor])
        if np.max(np.abs(line - value[span])) > tolerance:
            kept.append(index)
            anchor = index
    kept.append(len(time) - 1)
    return [(float(time[index]), float(value[index])) for index in kept]


def wide_edges(time, wide, vddd):
    """Rising edges of the wide step."""
    edges = []
    after = None
    while True:
        edge = crossing(time, wide, vddd / 2, rising=True, after=after)
        if edge is None:
            return edges
        edges.append(edge)
        after = edge + stimulus.PERIOD / 4


def reset_starts(time, wide, vddd):
    """Rising edges of the wide step that follow a hold, not the settle count's pulses."""
    edges = wide_edges(time, wide, vddd)
    return [later for earlier, later in zip(edges, edges[1:]) if later - earlier > SETTLE_GAP]


def core_deck(folder, title, recording, gain, stop_recording, start=0.0):
    """channel_core through the recorded start-up, for a HoldSession.

    vthr stands at vbase + head, the trim code is b0 to b4 and the gain code g0 to g2, as
    parameters. The controls follow the recording from start to stop_recording, shifted so
    that start is the deck's time zero, and stand there. With start at zero the supplies
    ramp as in the recording; later, they stand at the corner's and the deck starts from its
    operating point.
    """
    header, netlist = stimulus.signoff_paths()
    vdd = stimulus.supply("vdd")
    vddd = stimulus.supply("vddd")
    lines = [f"olepad channel core, {title}",
             f".include {header}", f".include {netlist}",
             f".include {channeldeck.channel_top(folder)}", ""]
    lines += [f".param vbase={NOMINAL_BASELINE:.6g} head=0.06 b0=0 b1=0 b2=0 b3=0 b4=1 "
              + " ".join(f"g{bit}={level}" for bit, level in enumerate(stimulus.bits(gain, 3))), ""]

    # Supplies, bias reference and bench references as in the channel decks
    lines += channeldeck.supplies({"vdda": vdd, "vddd": vddd}, RAMP if start <= 0 else 0.0)
    lines += ["iiref vdda iref 1u"]
    lines += ["vthr vthr_source 0 pwl(0 {vbase+head} 1 {vbase+head})", "rthr vthr_source vthr 1k"]
    for name, level in references().items():
        lines += [f"v{name} {name}_source 0 {level:.6g}", f"r{name} {name}_source {name} 1k"]
    lines += ["cpad pad 0 1p", "ileak pad 0 80f", ""]
    lines += [f"vtrim{bit} trim{bit} 0 {{b{bit}*{vddd}}}" for bit in range(5)]
    lines += [f"vgain{bit} gain{bit} 0 {{g{bit}*{vddd}}}" for bit in range(3)]
    lines.append("")

    # The logic's outputs as it drove them through start-up
    time = recording["time"]
    inside = (time >= start) & (time <= stop_recording)
    for net in CONTROLS:
        shifted = np.concatenate(([0.0], time[inside] - start))
        levels = np.concatenate(([np.interp(start, time, recording[net])], recording[net][inside]))
        keep = np.concatenate(([True], np.diff(shifted) > 0))
        points = simplify(shifted[keep], levels[keep])
        body = " ".join(f"{moment:.9g} {level:.6g}" for moment, level in points)
        lines.append(f"vlogic_{net} {net} 0 pwl({body})")
    lines.append("* the logic's input bridges load hit and decision with nothing")
    lines += ["xch vdda 0 vddd 0 pad iref vthr vped vrefh vcm trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0",
              "+ " + " ".join(CONTROLS), "+ " + " ".join(CORE_OUTPUTS) + " channel_core", ""]
    lines += [f".option reltol={RELTOL:g}", ".end", ""]
    return "\n".join(lines)
