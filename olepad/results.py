"""Results tables from the last sign-off runs"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

CONFIGS = ["olepad", "csa", "disc", "trim_dac"]
TITLES = {
    "olepad": "Channel (every locked row)",
    "csa": "CSA block",
    "disc": "Discriminator block",
    "trim_dac": "Trim DAC block",
}


CORNERS = ["tt", "ss_cold", "ff_hot"]
# Benches whose figures come from the logic or the model, not from the netlists alone
SOURCES = {
    "logic": "control logic and model",
    "reset": "control logic",
    "flow": "routed control logic",
    "linearity": "model, with DAC weights from {netlist}",
    "model": "model against {netlist}",
}
DATASHEET_START = "<!-- results by corner:"
DATASHEET_END = "<!-- end of results by corner -->"


class ResultsError(ValueError):
    pass


def load_config(path):
    """Rows, benches and library cells of a configuration and the files it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, benches = list(config.get("spec", [])), list(config.get("bench", []))
    cells = list(config.get("library", {}).get("cells", []))
    if "include" in config:
        included = load_config(Path(path).parent.parent / config["include"])
        rows = included["rows"] + rows
        benches += included["benches"]
        cells += included["cells"]
    return {"rows": rows, "benches": benches, "cells": cells}


def netlists(folder):
    """Cells of a run split into extracted and schematic, from the netlists it simulated."""
    found = sorted(path.name for path in (folder / "netlists").glob("*.spice"))
    if not found:
        raise ResultsError(f"no netlists in {folder}")
    schematic = {name.split(".")[0] for name in found if name.endswith(".schematic.spice")}
    extracted = {name.split(".")[0] for name in found if not name.endswith(".schematic.spice")}
    return extracted, schematic


def netlist_of(row, config, extracted, schematic):
    """Which netlists a row's bench simulates, or the model or logic it runs, in words."""
    bench_name = row["figure"].split(".")[0]
    bench = next((bench for bench in config["benches"] if bench["name"] == bench_name), None)
    if bench is None:
        return "not built"
    if bench_name in SOURCES:
        return SOURCES[bench_name].format(netlist=cells_of(bench, config, extracted, schematic))
    return cells_of(bench, config, extracted, schematic)


def cells_of(bench, config, extracted, schematic):
    """The netlists of a bench's cells, in words."""
    cells = bench.get("cell") or config["cells"]
    cells = [cells] if isinstance(cells, str) else cells
    parts = []
    drawn = [cell for cell in cells if cell in extracted]
    plain = [cell for cell in cells if cell in schematic]
    if drawn:
        parts.append("extracted " + ", ".join(drawn))
    if plain:
        parts.append("schematic " + ", ".join(plain))
    return "; ".join(parts) or "no cell"


def section(name, folder, config_path):
    """One configuration's verdict, figures and table, as Markdown lines."""
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    if not report_path.exists() or not table_path.exists():
        raise ResultsError(f"no finished run of signoff/{name}.toml in {folder}")
    report = json.loads(report_path.read_text())
    table = table_path.read_text().strip().splitlines()
    if not table or not table[0].startswith("| Row |"):
        raise ResultsError(f"{table_path} is not a results table")

    # Add the netlist of each row, found by its description
    config = load_config(config_path)
    extracted, schematic = netlists(folder)
    by_about = {row.get("about", row["name"]): row for row in config["rows"]}
    lines = [table[0] + " Netlist |", table[1] + "---|"]
    for line in table[2:]:
        about = line.split("|")[1].strip()
        row = by_about.get(about)
        if row is None:
            raise ResultsError(f"no row of signoff/{name}.toml is described as {about!r}")
        lines.append(line + f" {netlist_of(row, config, extracted, schematic)} |")

    text = [f"## {TITLES[name]}", "", f"`signoff run signoff/{name}.toml` ended {report['verdict']}."]
    areas = {key: value for key, value in report.get("figures", {}).items() if key.endswith("area_um2")}
    for key, value in sorted(areas.items()):
        text.append(f"The drawn area ({key}) is {value:g} um2.")
    return text + [""] + lines + [""]


def span(values):
    """One figure, or the least and greatest of several, as text."""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def read_values(folder):
    """A run's values.csv as {row: {corner: [values]}}."""
    values_path = folder / "spec" / "values.csv"
    if not values_path.exists():
        raise ResultsError(f"no values.csv in {folder / 'spec'}")
    found = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ResultsError(f"{values_path}: unreadable record {record}") from error
            corner = record["where"].split()[0] if record["where"] else ""
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def by_corner(folder, config_path):
    """Rows of a run as a Markdown table with one column a corner, from its values.csv."""
    found = read_values(folder)
    config = load_config(config_path)
    extracted, schematic = netlists(folder)

    # Keep the configuration's order, one line a row
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in config["rows"]:
        corners = found.get(row["name"], {})
        cells = [span(corners[corner]) if corner in corners else "" for corner in CORNERS]
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        about = row.get("about", row["name"])
        lines.append(f"| {about} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {netlist_of(row, config, extracted, schematic)} |")
    return lines


def trim_margin(folder):
    """The trim reach against the untrimmed spread and the largest untrimmed error, as a sentence."""
    found = read_values(folder)
    needed = ("trim_range_below", "trim_range_above", "untrimmed_spread", "untrimmed_error")
    missing = [name for name in needed if not found.get(name)]
    if missing:
        raise ResultsError(f"{folder / 'spec' / 'values.csv'} has no {', '.join(missing)}")
    reach = min(min(values) for name in needed[:2] for values in found[name].values())
    sigmas = found["untrimmed_spread"]
    errors = [value for values in found["untrimmed_error"].values() for value in values]
    largest = max(errors, key=abs)
    parts = [f"{reach / sigmas[corner][0]:.2f} sigma at {corner}" for corner in CORNERS if corner in sigmas]
    beyond = ", beyond that reach" if abs(largest) > reach else ""
    return (f"Trim margin, on the trim search's channel core: the least reach of the trim DAC step bench, {reach:.4g} mV (rows trim_range_below "
            f"and trim_range_above, every corner), is {' and '.join(parts)} of the untrimmed spread, and the "
            f"largest untrimmed error of the {len(errors)} samples is {largest:+.4g} mV (row untrimmed_error)"
            f"{beyond}.")


def write_block(path, table, label):
    """Replace the results block of a document (the datasheet or the README) with a new table."""
    text = Path(path).read_text()
    if DATASHEET_START not in text or DATASHEET_END not in text:
        raise ResultsError(f"{path} has no results block")
    head, rest = text.split(DATASHEET_START, 1)
    marker, _ = rest.split("\n", 1)
    _, tail = rest.split(DATASHEET_END, 1)
    block = [DATASHEET_START + marker, "", f"Run: {label}.", ""] + table + ["", DATASHEET_END]
    Path(path).write_text(head + "\n".join(block) + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--label", default="the last run in build/signoff", help="which run made the tables")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()

    lines = ["# Results", "",
             "This file is written by `make results` (olepad/results.py) from the tables of the last",
             "`signoff run` of each configuration. The Netlist column names the netlists that each row's",
             "bench simulated, from the run's own netlist folder: the extracted layout of the drawn",
             "blocks and the schematic of the others. signoff's Status column says \"on the schematic\"",
             "whenever any cell of a bench is a schematic.", "",
             f"Run: {args.label}.", ""]
    try:
        for name in CONFIGS:
            lines += section(name, Path(args.runs) / name, Path("signoff") / f"{name}.toml")
        table = by_corner(Path(args.runs) / "olepad", Path("signoff") / "olepad.toml")
        table += ["", trim_margin(Path(args.runs) / "olepad")]
        lines += [table[-1], ""]
        for path in (args.datasheet, args.readme):
            write_block(path, table, args.label)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(lines))
    print(f"results: wrote {args.out} and the results blocks of {args.datasheet} and {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
