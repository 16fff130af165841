"""Channel conversions on transistors."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from olepad import calibration, channeldeck, conversion, stimulus
from olepad.stimulus import rising_edge
from olepad.waveform import WaveformError, crossing

ELECTRONS = 15000
CALIBRATION_ELECTRONS = 20000
FULL_SCALE_ELECTRONS = 118000
OVERLOAD_ELECTRONS = 1000000
# The hit after an overload lands this many cycles after the overload itself
OVERLOAD_GAP = 30
NOMINAL_GAIN = 3
GAIN_CODES = range(8)
# Gain codes stepped through each calibration transient
GAIN_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))
THRESHOLD_MV = 20.0
PEDESTAL_BELOW_MV = 40.0
SPAN = 0.512
VCM = 0.8
# Transients that one bench runs at once. signoff already runs one bench a core, so a bench
# adds no process of its own unless a designer running it alone asks for more.
JOBS = int(os.environ.get("OLEPAD_JOBS", "1"))

RESET_RELEASE = 0.3e-6
ENABLE = 0.5e-6
CHARGE_AFTER_EDGE = 5e-9
FIRE_BEFORE_EDGE = 30e-9
EXT_AFTER_EDGE = 10e-9

# Cycles from an ext_trigger edge, or from the edge that follows a charge, to the release
# of the conversion's reset
CONVERSION_CYCLES = 13
# The earliest sample after a release: the request lands in the reset cycle
EARLIEST_PEDESTAL = 3
# End of the baseline run: the 31-cycle settle count after enable, the arming reset and a
# hold window of eight cycles
BASELINE_STOP = 9e-6
# Pedestals of the baseline spread, in cycles after a release
SPREAD_CYCLES = (EARLIEST_PEDESTAL, 8, 40)
# Cycles from a release to the next charge, past the blanked cycle
HIT_AFTER_RELEASE = 4
# The logic repeats the reset and its blank after a code of 128 or more. Half scale is
# 45,000 to 73,000 e- over the corners' gains, so the plan counts the repeat above 80,000.
REPEAT_CYCLES = 2
REPEAT_ELECTRONS = 80000
# A gain change lands this long after the rising edge that opens a reset's wide step
GAIN_AFTER_WIDE = 20e-9


class ChannelError(RuntimeError):
    pass


def refs_for(baseline):
    """Bench references set from the nominal hold baseline."""
    vped = baseline - PEDESTAL_BELOW_MV * 1e-3
    return {"vthr": baseline + THRESHOLD_MV * 1e-3, "vped": vped, "vrefh": vped + SPAN, "vcm": VCM}


def startup():
    """rst_n and enable changes of every run."""
    return {"rst_n": [(RESET_RELEASE, 1)], "enable": [(ENABLE, 1)]}


def ext_pulse(edge):
    """One clock of ext_trigger, starting just after a rising edge."""
    start = rising_edge(edge) + EXT_AFTER_EDGE
    return [(start, 1), (start + stimulus.PERIOD, 0)]


class Plan:
    """Charges, requests and the window in which each conversion must strobe."""

    def __init__(self, release):
        self.release = release
        self.charge = []
        self.ext = []
        self.gain = []
        self.windows = []

    def pedestal(self, label, cycles):
        edge = self.release + cycles - 4
        self.ext += ext_pulse(edge)
        self._expect(label, edge, edge + CONVERSION_CYCLES)

    def set_gain(self, code):
        """Change the gain code inside the wide step of the last planned conversion's reset.

        A window's stop is a cycle late for a hit, so the wide step is counted from the
        conversion's first edge.
        """
        wide = self.windows[-1]["edge"] + CONVERSION_CYCLES - 1
        self.gain.append((rising_edge(wide) + GAIN_AFTER_WIDE, code))

    def hit(self, label, electrons, moment=None, after=HIT_AFTER_RELEASE):
        edge = self.release + after
        if moment is None:
            moment = rising_edge(edge) + CHARGE_AFTER_EDGE
        self.charge.append((moment, electrons))
        repeat = REPEAT_CYCLES if electrons > REPEAT_ELECTRONS else 0
        self._expect(label, edge, edge + CONVERSION_CYCLES + 1 + repeat, charge=moment)

    def _expect(self, label, edge, release, charge=None):
        # Each window opens where the last one closed, so that a strobe between two planned
        # conversions counts against the later one
        start = self.windows[-1]["stop"] if self.windows else rising_edge(edge) - stimulus.PERIOD
        self.windows.append({"label": label, "start": start, "stop": rising_edge(release),
                             "charge": charge, "edge": edge})
        self.release = release

    @property
    def stop(self):
        return rising_edge(self.release + 2)


def read_conversions(waves, plan, vddd):
    """Code, strobe count and cycles of every planned conversion.

    A conversion that never strobes is kept with no code, so that the figures that
    depend on it are left out and their rows fail, while the others are still read.
    """
    found = conversion.conversions(waves, vddd)
    results = {}
    for window in plan.windows:
        inside = [(moment, code) for moment, code in found if window["start"] < moment < window["stop"]]
        # A hit's code is the first strobe after its charge, so that a conversion with no
        # charge before it is counted as a strobe but not read as the hit
        own = [code for moment, code in inside if window["charge"] is None or moment > window["charge"]]
        entry = {"code": own[0] if own else None, "strobes": len(inside)}
        results[window["label"]] = entry
        if not inside:
            print(f"no conversion for {window['label']}", file=sys.stderr)
            continue
        if window["charge"] is not None:
            try:
                entry["cycles"] = conversion.hit_cycles(waves, vddd, stimulus.PERIOD, window["charge"],
                                                        window["stop"])
            except WaveformError as error:
                print(f"{window['label']}: {error}", file=sys.stderr)
            fired = crossing(waves["time"], waves["v(hit)"], vddd / 2, after=window["charge"])
            if fired is None or fired > window["stop"]:
                raise ChannelError(f"{window['label']} converted, but the disc never fired")
            entry["fire_delay"] = fired - window["charge"]
            opened = sample_time(waves, vddd, fired)
            entry["sample_delay"] = None if opened is None else opened - fired
    return results


def difference(entry, reference):
    """Pedestal-subtracted code, or None where either conversion is missing."""
    if entry["code"] is None or reference["code"] is None:
        return None
    return entry["code"] - reference["code"]


def report(name, value, form="{}"):
    """Print a figure, or say on stderr that it was not measured."""
    if value is None:
        print(f"{name} not measured", file=sys.stderr)
    else:
        print(f"{name} = {form.format(value)}")


def sample_time(waves, vddd, after):
    """When the top plate opens after a moment, or None."""
    return crossing(waves["time"], waves["v(xch.smpt)"], vddd / 2, rising=False, after=after)


def release_cycles(waves, vddd):
    """Each release of a reset's soft step, as the index of its clock edge."""
    time, soft = waves["time"], waves["v(xch.soft)"]
    found, after = [], time[0]
    while True:
        moment = crossing(time, soft, vddd / 2, rising=False, after=after)
        if moment is None:
            return found
        found.append(int(round((moment - stimulus.FIRST_EDGE) / stimulus.PERIOD)))
        after = moment


def overload_after():
    """Cycles from the release that ends an overload's conversion to the hit that follows it."""
    return OVERLOAD_GAP - CONVERSION_CYCLES - 1 - REPEAT_CYCLES


def recovery_error(quiet, recovered):
    """Worst code change, in LSB, over matching (pedestal, signal) pairs; None if one is missing."""
    if None in quiet or None in recovered:
        return None
    return max(abs(after - before) for before, after in zip(quiet, recovered))


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.vddd = stimulus.supply("vddd")

    def simulate(self, name, refs, plan, gain, stop=None):
        text = channeldeck.deck(self.folder, name, refs, stop or plan.stop, charge=plan.charge,
                                ext=plan.ext, gain=plan.gain, initial_gain=gain, **startup())
        return channeldeck.simulate(self.folder, name, text)

    def baseline(self):
        """Hold baseline and release cycle of the start-up reset, with the disc held off."""
        refs = {"vthr": 1.0, "vped": 0.3, "vrefh": 0.812, "vcm": VCM}
        plan = Plan(0)
        waves = self.simulate("baseline", refs, plan, NOMINAL_GAIN, stop=BASELINE_STOP)
        releases = release_cycles(waves, self.vddd)
        armed = crossing(waves["time"], waves["v(xch.arm)"], self.vddd / 2)
        if armed is None or not releases:
            raise ChannelError("the disc was never armed after start-up")
        release = max(cycle for cycle in releases if rising_edge(cycle) < armed)
        window = (waves["time"] > rising_edge(release + 2)) & (waves["time"] < rising_edge(release + 8))
        if not window.any():
            raise ChannelError("the baseline run ends before its hold window")
        return float(np.mean(waves["v(xch.out)"][window])), release

    def calibrate(self, refs, release, groups=GAIN_GROUPS):
        """Pedestal and 20,000 e- codes at every gain code, 15,000 e- at the nominal one.

        Each transient steps through a group of gain codes, changing the code in the wide
        step of the reset that ends the previous code's calibration conversion.
        """
        def one(group):
            plan = Plan(release)
            labels = {}
            for gain in group:
                if gain != group[0]:
                    plan.set_gain(gain)
                labels[gain] = (f"pedestal_gain{gain}", f"calibration_gain{gain}", f"signal_gain{gain}")
                plan.pedestal(labels[gain][0], EARLIEST_PEDESTAL)
                plan.hit(labels[gain][1], CALIBRATION_ELECTRONS)
                if gain == NOMINAL_GAIN:
                    plan.hit(labels[gain][2], ELECTRONS)
            waves = self.simulate(f"gains{group[0]}to{group[-1]}", refs, plan, group[0])
            found = read_conversions(waves, plan, self.vddd)
            return {gain: {kind: found[label] for kind, label in zip(("pedestal", "calibration", "signal"), names)
                           if label in found}
                    for gain, names in labels.items()}

        readings = {}
        with ThreadPoolExecutor(JOBS) as pool:
            for found in pool.map(one, groups):
                readings.update(found)
        return readings

    def measure(self, refs, release, gain, fire_delay):
        """Quiet conversions at both clock phases with the pedestal spread, and the recovery."""
        quiet = Plan(release)
        quiet.pedestal("pedestal", EARLIEST_PEDESTAL)
        quiet.hit("after_edge", ELECTRONS)
        late = rising_edge(quiet.release + HIT_AFTER_RELEASE + 1) - fire_delay - FIRE_BEFORE_EDGE
        quiet.hit("before_edge", ELECTRONS, moment=late)
        quiet.hit("late", ELECTRONS, after=overload_after())
        for cycles in SPREAD_CYCLES[1:]:
            quiet.pedestal(f"pedestal_{cycles}", cycles)

        recovery = Plan(release)
        recovery.hit("full_scale", FULL_SCALE_ELECTRONS)
        recovery.pedestal("pedestal", EARLIEST_PEDESTAL)
        recovery.hit("signal", ELECTRONS)
        recovery.hit("overload", OVERLOAD_ELECTRONS)
        recovery.hit("after_overload", ELECTRONS, after=overload_after())

        plans = {"quiet": quiet, "recovery": recovery}

        def one(name):
            waves = self.simulate(name, refs, plans[name], gain)
            return name, (read_conversions(waves, plans[name], self.vddd), waves)

        with ThreadPoolExecutor(JOBS) as pool:
            return dict(pool.map(one, plans))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain-runs", action="store_true",
                        help="calibrate each gain code in its own transient and stop there")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder)

    # Find the nominal hold baseline and set the references
    baseline, release = bench.baseline()
    refs = refs_for(baseline)
    print(f"baseline_v = {baseline:.5f}")
    print(f"hold baseline {baseline:.4f} V, start-up reset released at edge {release}",
          file=sys.stderr)

    # Calibrate the gain at test
    groups = tuple((gain,) for gain in GAIN_CODES) if args.gain_runs else GAIN_GROUPS
    readings = bench.calibrate(refs, release, groups)
    codes = {}
    for gain, result in readings.items():
        reading = difference(result["calibration"], result["pedestal"])
        report(f"calibration_gain{gain}_lsb", reading)
        if reading is not None:
            codes[gain] = (result["pedestal"]["code"], result["calibration"]["code"])
    gain = calibration.choose_gain(codes)
    nominal = readings[NOMINAL_GAIN]
    print(f"gain_code = {gain}")
    report("uncalibrated_code_15k", difference(nominal["signal"], nominal["pedestal"]))
    if args.gain_runs:
        return

    # Convert at the chosen gain
    fire_delay = readings[gain]["calibration"]["fire_delay"]
    runs = bench.measure(refs, release, gain, fire_delay)
    quiet = runs["quiet"][0]
    report("pedestal_code", quiet["pedestal"]["code"])
    for phase in ("after_edge", "before_edge"):
        entry = quiet[phase]
        code = difference(entry, quiet["pedestal"])
        report("code_15k", code)
        report(f"code_15k_{phase}", code)
        print(f"hits_15k = {entry['strobes']}")
        report("cycles", entry.get("cycles"))
        report(f"sample_delay_{phase}_ns", entry.get("sample_delay") and entry["sample_delay"] * 1e9, "{:.1f}")

    pedestals = [quiet["pedestal"]["code"]] + [quiet[f"pedestal_{cycles}"]["code"] for cycles in SPREAD_CYCLES[1:]]
    print(f"pedestal codes {pedestals}", file=sys.stderr)
    report("baseline_spread_lsb", None if None in pedestals else max(pedestals) - min(pedestals))

    recovery = runs["recovery"][0]
    report("full_scale_code", recovery["full_scale"]["code"])
    report("recovery_lsb", recovery_error((quiet["pedestal"]["code"], quiet["after_edge"]["code"]),
                                          (recovery["pedestal"]["code"], recovery["signal"]["code"])))

    # A strobe between the overload's conversion and the next hit lands in that hit's window
    report("overload_code", recovery["overload"]["code"])
    print(f"overload_strobes = {recovery['overload']['strobes']}")
    print(f"after_overload_strobes = {recovery['after_overload']['strobes']}")
    report("overload_recovery_lsb", recovery_error((quiet["late"]["code"],), (recovery["after_overload"]["code"],)))


if __name__ == "__main__":
    try:
        main()
    except (ChannelError, WaveformError, calibration.CalibrationError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
