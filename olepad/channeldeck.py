"""Channel decks for command benches."""

import subprocess
from pathlib import Path

from olepad import stimulus
from olepad.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# One thread a run; HSPICE-compatible parsing expands the kit's subcircuits about eight
# times faster. On the whole channel KLU solves each step about 30 % faster than Sparse,
# and the first 2 us of the baseline deck ended within 0.1 uV of Sparse; block decks gain
# nothing from it.
SPICEINIT = "set num_threads=1\noption klu\nset ng_nomodcheck\nset ngbehavior=hsa\n"

SAVED = ["v(xch.out)", "v(hit)", "v(valid)", "v(busy)", "v(clk)", "v(xch.rst)", "v(xch.soft)",
         "v(xch.arm)", "v(xch.smpt)"] + [f"v(code{bit})" for bit in range(8)]


def channel_top(folder):
    """A copy of the channel top with $ROOT resolved, since only deck benches get it replaced."""
    text = (ROOT / "cells" / "channel.spice").read_text().replace("$ROOT", str(ROOT))
    path = Path(folder) / "channel.spice"
    path.write_text(text)
    return path


def deck(folder, title, refs, stop, charge=(), rst_n=(), enable=(), ext=(), gain=(), trim=16,
         initial_gain=3, ramp=0.0, supply=(), saved=(), options=(), vdda=None, vddd=None):
    """A channel transient deck.

    refs holds vthr, vped, vrefh and vcm. rst_n, enable, ext and gain are lists of
    (time, level) changes; every level starts low but gain, which starts at initial_gain.
    With a ramp time, both supplies rise from zero over it. supply lists (time, fraction)
    points that scale both supplies after that. saved adds vectors to the waveform file,
    and options adds .option lines. vdda and vddd default to the corner's.
    """
    header, netlist = stimulus.signoff_paths()
    vdd = stimulus.supply("vdd") if vdda is None else vdda
    corner_vddd = stimulus.supply("vddd")
    vddd = corner_vddd if vddd is None else vddd
    lines = [f"olepad channel, {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {channel_top(folder)}", ""]

    # The bridges into and out of the logic take their levels from the vddd parameter, so
    # give it the digital supply of this deck when that differs from the corner's
    if vddd != corner_vddd:
        lines += [f".param vddd={vddd:.6g}", ""]

    # supplies and bias reference
    lines += supplies({"vdda": vdd, "vddd": vddd}, ramp, supply)
    lines += ["iiref vdda iref 1u", ""]

    # bench references through 1 kOhm
    for name in ("vthr", "vped", "vrefh", "vcm"):
        lines += [f"v{name} {name}_source 0 {refs[name]:.6g}", f"r{name} {name}_source {name} 1k"]
    lines.append("")

    # pad model and charge
    lines += ["cpad pad 0 1p", "ileak pad 0 80f"]
    lines.append(f"icharge pad 0 pwl({stimulus.charge_pwl(charge)})")
    lines.append("")

    lines += pad_inputs(vddd, rst_n, enable, ext)
    for bit, level in enumerate(stimulus.bits(trim, 5)):
        lines.append(f"vtrim{bit} trim{bit} 0 {level * vddd}")
    for bit, level in enumerate(stimulus.bits(initial_gain, 3)):
        changes = [(moment, stimulus.bits(code, 3)[bit]) for moment, code in gain]
        lines.append(f"vgain{bit} gain{bit} 0 pwl({stimulus.level_pwl(level, changes, vddd)})")
    lines.append("")

    lines += ["xch vdda 0 vddd 0 pad iref vthr vped vrefh vcm clk rst_n enable ext_trigger",
              "+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0",
              "+ hit valid busy code7 code6 code5 code4 code3 code2 code1 code0 channel", ""]

    vectors = SAVED + [name for name in saved if name not in SAVED]
    lines += [f".option {option}" for option in options]
    # The logic's reset holds the weak path closed, the CSA bias filters bypassed and the DAC
    # tracking at power-up, but d_cosim's outputs are not evaluated at the operating point,
    # so set them for it. A supply ramp starts from zero everywhere and needs no such help.
    if ramp <= 0:
        lines += [f".ic v(xch.soft)={vddd} v(xch.settle)={vddd} v(xch.trk)={vddd} v(xch.smpt)={vddd}",
                  ""]

    lines += [f".tran 1n {stop:.6g} 0 5n",
              ".control",
              "save " + " ".join(vectors),
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(vectors),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def supplies(levels, ramp=0.0, supply=()):
    """Supply sources at their levels, rising from zero over ramp and then scaled by the
    (time, fraction) points of supply."""
    if ramp <= 0 and not supply:
        return [f"{name} {name} 0 {level}" for name, level in levels.items()]
    points = ([(0, 0), (ramp, 1)] if ramp > 0 else [(0, 1)]) + list(supply)
    return [f"{name} {name} 0 pwl(" + " ".join(f"{moment:.6g} {fraction * level:.6g}"
                                               for moment, fraction in points) + ")"
            for name, level in levels.items()]


def pad_inputs(vddd, rst_n=(), enable=(), ext=()):
    """The clock and the control inputs, each through 100 Ohm."""
    high_edge = stimulus.FIRST_EDGE
    lines = [f"vclk clk_source 0 pulse(0 {vddd} {high_edge:.6g} 1n 1n 99n 200n)",
             "rclk clk_source clk 100"]
    for name, changes in (("rst_n", rst_n), ("enable", enable), ("ext_trigger", ext)):
        lines += [f"v{name} {name}_source 0 pwl({stimulus.level_pwl(0, changes, vddd)})",
                  f"r{name} {name}_source {name} 100"]
    return lines


def simulate(folder, name, text):
    """Run one deck in folder and return its waveforms."""
    folder = Path(folder)
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"running {name}", flush=True)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    errors = [line for line in (run / "run.log").read_text().splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{name}: ngspice failed, see {run / 'run.log'}")
    return read_wrdata(run / "waves.txt")
