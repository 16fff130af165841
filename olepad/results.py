"""Results tables from the last sign-off runs"""

import argparse
import json
import sys
from pathlib import Path

CONFIGS = ["olepad", "csa", "disc", "trim_dac"]
TITLES = {
    "olepad": "Channel (every locked row)",
    "csa": "CSA block",
    "disc": "Discriminator block",
    "trim_dac": "Trim DAC block",
}


class ResultsError(ValueError):
    pass


def section(name, folder):
    """One configuration's verdict, figures and table, as Markdown lines."""
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    if not report_path.exists() or not table_path.exists():
        raise ResultsError(f"no finished run of signoff/{name}.toml in {folder}")
    report = json.loads(report_path.read_text())
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        raise ResultsError(f"{table_path} is not a results table")

    lines = [f"## {TITLES[name]}", "", f"`signoff run signoff/{name}.toml` ended {report['verdict']}."]
    areas = {key: value for key, value in report.get("figures", {}).items() if key.endswith("area_um2")}
    for key, value in sorted(areas.items()):
        lines.append(f"The drawn area ({key}) is {value:g} um2.")
    return lines + ["", table, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc/results.md")
    args = parser.parse_args()

    lines = ["# Results", "",
             "This file is written by `make results` (olepad/results.py) from the tables of the last",
             "`signoff run` of each configuration. The Status column names the netlist of each figure:",
             "the schematic, or the extracted layout where the block is drawn.", ""]
    try:
        for name in CONFIGS:
            lines += section(name, Path(args.runs) / name)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(lines))
    print(f"results: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
