"""Discriminator block decks and a piped ngspice session."""

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from olepad import stimulus
from olepad.trip import TARGET_MV, ramp_trip
from olepad.waveform import read_wrdata, require_stop

WIDE_END = 100e-9
SOFT_END = 200e-9
ARM_TIME = 400e-9
RAMP_START = 1.0e-6
# A trim code is set this long before its ramp starts, and vthr returns to its head this
# long after a trip, before the next code
CODE_SETTLE = 100e-9
RECOVER = 200e-9
RAMP_HEADROOM = 0.06
RAMP_SPAN = 0.14
RAMP_RATE = 5e3
FAST_RATE = 100e3
KNEE_MARGIN = 6e-3
MAX_STEP = 10e-9
# Ramps a hold transient allows
MAX_RAMPS = 8
GAIN_CODE = 3
SAVED = ["v(out)", "v(vthr)", "v(hit)"]


class SpiceError(RuntimeError):
    pass


def deck(title, charge=0, step=None, lumped_dac=False):
    """Bias cell, CSA with the pad model and its DAC load, disc and trim DAC.

    The CSA starts in its wide reset step and releases at SOFT_END. From tstart, vthr
    falls from vbase + head to vbase + knee at `fast`, then at `rate` to vbase + head - span.
    A charge of `charge` electrons, times qscale, enters the pad at tq, and the CSA's gain code
    is g0 to g2.
    With step = (time, low, high), a bench source steps the disc input in place of the CSA.
    With lumped_dac, one MIM capacitor of the SAR DAC's total stands for its tracking load.
    """
    header, netlist = stimulus.signoff_paths()
    vdd = stimulus.supply("vdd")
    vddd = stimulus.supply("vddd")
    lines = [f"olepad disc bench, {title}",
             f".include {header}",
             f".include {netlist}", ""]

    # Set the ramp and code parameters
    lines += [f".param vbase=0.45 head={RAMP_HEADROOM:g} span={RAMP_SPAN:g} rate={RAMP_RATE:g}",
              f".param knee={RAMP_HEADROOM - 1e-3:g} fast={FAST_RATE:g} tstart={RAMP_START:g}",
              ".param b0=0 b1=0 b2=0 b3=0 b4=1", ".param tq=1 qscale=1 " + " ".join(
                  f"g{bit}={(GAIN_CODE >> bit) & 1}" for bit in range(3)), ""]

    # Feed the supplies and the bias reference
    lines += [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddd}", "iiref vdda iref 1u",
              "xbias vdda 0 iref ib_csa ib_disc ib_trim bias", ""]

    # Add the pad model and its charge
    lines += ["cpad pad 0 1p", "ileak pad 0 80f"]
    if charge:
        current = charge * stimulus.ELECTRON / stimulus.PULSE_WIDTH
        edge, width = stimulus.EDGE, stimulus.PULSE_WIDTH
        lines.append(f"icharge pad 0 pwl(0 0 {{tq}} 0 {{tq+{edge:g}}} {{{current:.6g}*qscale}} "
                     f"{{tq+{width:g}}} {{{current:.6g}*qscale}} {{tq+{width + edge:g}}} 0)")
    lines.append("")

    # Drive reset, arm and enable through kit buffers, as in the channel
    controls = [("rst", stimulus.level_pwl(1, [(WIDE_END, 0)], vddd), "buf_4"),
                ("soft", stimulus.level_pwl(1, [(SOFT_END, 0)], vddd), "buf_2"),
                ("arm", stimulus.level_pwl(0, [(ARM_TIME, 1)], vddd), "buf_2")]
    for name, points, cell in controls:
        lines += [f"v{name} {name}_source 0 pwl({points})",
                  f"r{name} {name}_source {name}_in 100",
                  f"xd_{name} {name}_in 0 0 vddd vddd {name} sky130_fd_sc_hd__{cell}"]
    lines += [f"ven en_source 0 {vddd}", "ren en_source en_in 100",
              "xd_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2"]
    for bit in range(3):
        lines += [f"vgain{bit} gain{bit}_source 0 {{g{bit}*{vddd}}}", f"rgain{bit} gain{bit}_source gain{bit} 1k"]
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_source 0 {{b{bit}*{vddd}}}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines.append("")

    # Ramp the threshold through 1 kOhm, fast down to the knee, then at the measuring rate
    knee_time = "{tstart+(head-knee)/fast}"
    end_time = "{tstart+(head-knee)/fast+(knee-head+span)/rate}"
    lines += [f"vthr vthr_source 0 pwl(0 {{vbase+head}} {{tstart}} {{vbase+head}} {knee_time} {{vbase+knee}}",
              f"+ {end_time} {{vbase+head-span}})"]
    lines += ["rthr vthr_source vthr 1k", ""]

    # Load the CSA with its SAR DAC in tracking, or step the input from the bench
    if step is None:
        lines += ["xcsa vdda 0 ib_csa pad out rst soft gain0 gain1 gain2 0 csa",
                  "vvcm vcm_source 0 0.8", "rvcm vcm_source vcm 1k"]
        if lumped_dac:
            lines += ["* bench only: the SAR DAC's 256 units in tracking, lumped to save time",
                      "xdac out vcm sky130_fd_pr__cap_mim_m3_1 W=18.4 L=18.4 MF=1"]
        else:
            lines += ["xdac vdda 0 out top vcm vrefh vped vddd vddd 0 0 0 0 0 0 0 0 sar_dac",
                      "vvrefh vrefh_source 0 0.9", "rvrefh vrefh_source vrefh 1k",
                      "vvped vped_source 0 0.4", "rvped vped_source vped 1k"]
    else:
        moment, low, high = step
        lines += ["* bench only: step source in place of the CSA",
                  f"vstep step_source 0 pwl(0 {low:.6g} {moment:.6g} {low:.6g} "
                  f"{moment + stimulus.EDGE:.6g} {high:.6g})",
                  "rstep step_source out 1k"]

    # Add the disc, the trim DAC and the hit buffer
    lines += ["xdisc vdda 0 ib_disc en arm out vthr tp tn hit_raw disc",
              "xtrim vdda 0 ib_trim en trim0 trim1 trim2 trim3 trim4 tp tn trim_dac",
              "cw_out out 0 8f", "cw_hit hit_raw 0 2f",
              "xb_hit hit_raw 0 0 vddd vddd hit sky130_fd_sc_hd__buf_2",
              "* bench only: input of the logic's bridge",
              "chit hit 0 1f", ""]
    lines += [".end", ""]
    return "\n".join(lines)


class Session:
    """One ngspice process fed command by command, so that a search keeps its mismatch sample."""

    def __init__(self, folder, text, name="deck.sp", saved=SAVED, spiceinit="set num_threads=1\n"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit)
        (self.folder / name).write_text(text)
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.saved = list(saved)
        self.command("set wr_singlescale", "set wr_vecnames", "save " + " ".join(self.saved))

    def command(self, *commands):
        marker = "@@end"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice stopped, see {self.folder / 'ngspice.log'}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip())
        bad = [line for line in lines if line.lower().lstrip().startswith(("error", "fatal"))
               or "timestep too small" in line.lower() or "interrupted due to error" in line.lower()]
        if bad:
            raise SpiceError(f"{bad[0]} (see {self.folder / 'ngspice.log'})")
        return lines

    def transient(self, stop, file, params=None, until=None, step=MAX_STEP):
        """Set parameters, rerun from the operating point and return the saved waveforms.

        Parameters left out return to their defaults. With `until` (a condition such as
        "v(hit) > 0.9") the run ends where it first holds.
        """
        values = dict(defaults(), **(params or {}))
        commands = [f"alterparam {name.lower()}={value:.9g}" for name, value in values.items()]
        commands.append("reset")
        if until:
            commands.append(f"stop when {until}")
        commands += [f"tran 1n {stop:.6g} 0 {step:g}", f"wrdata {file} " + " ".join(self.saved),
                     "delete all", "destroy all"]
        started = time.monotonic()
        self.command(*commands)
        note(f"{file}: {time.monotonic() - started:.1f} s")
        return read_wrdata(self.folder / file)

    def ramp(self, code, vddd, vthr_set, vbase, expected=None, rate=RAMP_RATE, file="ramp.txt",
             gain=GAIN_CODE):
        """Threshold of one code, in V, and the runs taken, from the deck's own release."""
        threshold, _, runs = ramp_threshold(self, code, vbase, vddd, vthr_set=vthr_set, expected=expected,
                                            rate=rate, file=file, gain=gain)
        return threshold, runs

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


class HoldSession(Session):
    """A Session on a core deck whose transient pauses in hold at the baseline time.

    hold() runs from the start to the baseline time, `reference`; each ramp() then sets a
    trim code while vthr stands at its head, ramps vthr from there until the disc fires, and
    returns vthr to its head, all in the same transient, so that every code is ramped
    against the baseline that the reset from hold left.
    """

    def __init__(self, folder, text, reference, saved=SAVED, spiceinit="set num_threads=1\n", step=MAX_STEP):
        super().__init__(folder, text, saved=saved, spiceinit=spiceinit)
        self.reference = reference
        self.step = step
        self.waves = None
        self.now = None
        self.level = None
        self.top = None
        self.baseline = None

    def hold(self, file, params):
        """Start a transient with the given parameters and return out at the baseline time, in V.

        params holds vbase, and may hold the trim and gain bits, head and mc_mm_switch.

        The ramps that follow start RAMP_HEADROOM over vbase or over the baseline, whichever
        is higher, so that the disc is low where each ramp starts.
        """
        values = {**code_params(16), "head": RAMP_HEADROOM, **params}
        reference = self.reference
        end = reference + MAX_RAMPS * (ramp_stop() - RAMP_START + CODE_SETTLE + RECOVER)
        commands = ["delete all", "destroy all"]
        commands += [f"alterparam {name.lower()}={value:.9g}" for name, value in values.items()]
        commands += ["reset", f"stop when time > {reference:.9g}",
                     f"tran 1n {end:.9g} 0 {self.step:g}"]
        started = time.monotonic()
        self.command(*commands)
        waves = self.write(file)
        note(f"{file}: {time.monotonic() - started:.1f} s")
        require_stop(waves, reference)
        self.waves = waves
        self.now = float(waves["time"][-1])
        self.level = values["vbase"] + values["head"]
        self.baseline = float(np.interp(reference, waves["time"], waves["v(out)"]))
        self.top = max(values["vbase"], self.baseline) + RAMP_HEADROOM
        return self.baseline

    def write(self, file):
        self.command(f"wrdata {file} " + " ".join(self.saved))
        return read_wrdata(self.folder / file)

    def move(self, level, settle, *commands):
        """Take vthr to level in one edge, give the other commands, and run on for settle."""
        self.command("delete all", *commands, f"alter @vthr[pwl]=[ {self.now:.9g} {self.level:.9g} "
                     f"{self.now + stimulus.EDGE:.9g} {level:.9g} ]",
                     f"stop when time > {self.now + settle:.9g}", "resume")
        self.now += settle
        self.level = level

    def ramp(self, code, vddd, vthr_set, vbase=None, expected=None, rate=RAMP_RATE, file="ramp.txt",
             gain=GAIN_CODE):
        """Threshold of one code against the hold baseline, in V, and the ramps taken.

        The threshold is vthr_set less vthr at the trip, plus the move of out from the
        baseline to the trip. vbase is not used: the ramps start from the head that hold()
        set. With an expected threshold, vthr falls fast to KNEE_MARGIN above the expected
        trip; a trip above that knee is ramped again in full.
        """
        full = self.top - 1e-3
        knee = full if expected is None else min(full, vthr_set - expected + KNEE_MARGIN)
        bits = code_params(code, gain)
        for runs in (1, 2):
            started = time.monotonic()
            self.move(self.top, CODE_SETTLE,
                      *[f"alter vtrim{bit} dc={bits[f'b{bit}'] * vddd:g}" for bit in range(5)])
            start = self.now
            knee_time = start + (self.top - knee) / FAST_RATE
            end = knee_time + (knee - self.top + RAMP_SPAN) / rate
            points = [(start, self.top), (knee_time, knee), (end, self.top - RAMP_SPAN)]
            self.command("delete all",
                         "alter @vthr[pwl]=[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]",
                         f"stop when v(hit) > {vddd / 2:g}", f"stop when time > {end:.9g}", "resume")
            waves = self.write(file)
            note(f"{file}: {time.monotonic() - started:.1f} s")
            scale = waves["time"]
            ramp = scale >= start
            out, vthr = waves["v(out)"], waves["v(vthr)"]
            threshold = ramp_trip(scale[ramp], out[ramp], vthr[ramp], waves["v(hit)"][ramp], vddd,
                                  vthr_set=vthr_set)
            threshold += float(out[ramp][0]) - self.baseline
            tripped = float(vthr[-1])
            self.now, self.level = float(scale[-1]), tripped
            self.move(self.top, RECOVER)
            if tripped <= knee or knee == full:
                return threshold, runs
            note(f"code {code} flipped above the knee, ramping in full")
            knee = full
        raise AssertionError("unreachable")


def ramp_threshold(session, code, vbase, vddd, vthr_set=None, expected=None, rate=RAMP_RATE,
                   file="ramp.txt", gain=GAIN_CODE):
    """Threshold of one code and the disc input at the ramp start, in V, and the runs taken.

    vthr falls from vbase + RAMP_HEADROOM. With an expected threshold, it falls fast to
    KNEE_MARGIN above the expected flip; a flip above that knee is ramped again in full.
    """
    vthr_set = vbase + TARGET_MV * 1e-3 if vthr_set is None else vthr_set
    full = RAMP_HEADROOM - 1e-3
    knee = full if expected is None else min(full, vthr_set - expected - vbase + KNEE_MARGIN)
    for runs in (1, 2):
        params = dict(code_params(code, gain), vbase=vbase, knee=knee, rate=rate)
        waves = session.transient(ramp_stop(rate, knee=knee), file, params,
                                  until=f"v(hit) > {vddd / 2:g}")
        scale = next(iter(waves.values()))
        threshold = ramp_trip(scale, waves["v(out)"], waves["v(vthr)"], waves["v(hit)"], vddd,
                              vthr_set=vthr_set)
        if waves["v(vthr)"][-1] <= vbase + knee or knee == full:
            return threshold, float(np.interp(RAMP_START, scale, waves["v(out)"])), runs
        note(f"code {code} flipped above the knee, ramping in full")
        knee = full
    raise AssertionError("unreachable")


def defaults():
    """Deck parameters at rest: no ramp, no charge, mid trim code."""
    return dict(code_params(16), vbase=0.45, head=RAMP_HEADROOM, span=RAMP_SPAN, rate=RAMP_RATE,
                knee=RAMP_HEADROOM - 1e-3, fast=FAST_RATE, tstart=RAMP_START, tq=1.0, qscale=1.0)


def code_params(code, gain=GAIN_CODE):
    """Trim bit parameters of a code, offset binary, and the CSA's gain bits."""
    params = {f"b{bit}": level for bit, level in enumerate(stimulus.bits(code, 5))}
    params.update({f"g{bit}": level for bit, level in enumerate(stimulus.bits(gain, 3))})
    return params


def ramp_stop(rate=RAMP_RATE, head=RAMP_HEADROOM, knee=None, span=RAMP_SPAN):
    """End time of a ramp."""
    knee = head - 1e-3 if knee is None else knee
    return RAMP_START + (head - knee) / FAST_RATE + (knee - head + span) / rate


def note(text):
    print(text, file=sys.stderr, flush=True)
