"""One conversion of the channel: a pedestal and a 15,000 e- hit."""

import os
import sys
from pathlib import Path

from olepad.channel import (EARLIEST_PEDESTAL, ELECTRONS, NOMINAL_GAIN, Bench, ChannelError, Plan, difference,
                            read_conversions, refs_for)
from olepad.waveform import WaveformError, require_stop


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(folder)

    # Set the references from the hold baseline
    baseline, release = bench.baseline()
    print(f"hold baseline {baseline:.4f} V, start-up reset released at edge {release}")

    # Convert a pedestal and a hit in one transient
    plan = Plan(release)
    plan.pedestal("pedestal", EARLIEST_PEDESTAL)
    plan.hit("signal", ELECTRONS)
    waves = bench.simulate("conversion", refs_for(baseline), plan, NOMINAL_GAIN)
    require_stop(waves, plan.stop)
    found = read_conversions(waves, plan, bench.vddd)
    for label in ("pedestal", "signal"):
        if found[label]["strobes"] != 1:
            raise ChannelError(f"{label}: {found[label]['strobes']} valid strobes, not one")
    print(f"pedestal_code = {found['pedestal']['code']}")
    print(f"signal_code = {found['signal']['code']}")
    print(f"code_15k = {difference(found['signal'], found['pedestal'])}")


if __name__ == "__main__":
    try:
        main()
    except (ChannelError, WaveformError) as error:
        print(f"single: {error}", file=sys.stderr)
        sys.exit(1)
