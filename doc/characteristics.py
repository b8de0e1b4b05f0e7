#!/usr/bin/env python3
# ==============================================================================
# characteristics.py : datasheet tables from a sign-off run's values
# ==============================================================================
"""Write the electrical characteristics of doc/datasheet.md from the
values.csv files of one sign-off run. The tables replace the text between
the datasheet's two markers, and name the run given on the command line."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"

# Netlist behind each bench's figures
EXTRACTED = "extracted analog level"
SOURCES = {
    "pins": EXTRACTED, "gain": EXTRACTED, "calibration": EXTRACTED, "compression": EXTRACTED,
    "isolation": EXTRACTED, "power": EXTRACTED, "wake": EXTRACTED, "twotone": EXTRACTED, "drift": EXTRACTED,
    "gain_lo_low": EXTRACTED, "tracking": EXTRACTED, "comparator": EXTRACTED,
    "core": "extracted core alone",
    "powerdown": "extracted analog level, controller as kit cells",
    "model": "model",
    "noise": "estimate, schematics of the analog level",
    "lo_drive": "schematics of the pair and lo_bias",
    "stress": "drawn fingers with the kit's stress model",
    "logic": "RTL and routed netlist",
    "flow": "routed netlist",
}


class TableError(Exception):
    pass


def load_rows(configuration):
    """Every [[spec]] row of a configuration and its includes, by name."""
    data = tomllib.loads(configuration.read_text())
    rows = {}
    included = data.get("include")
    if included:
        rows |= load_rows(ROOT / included)
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise TableError(f"{path}: unreadable record {record}") from None
                values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    except FileNotFoundError:
        raise TableError(f"no such file: {path}") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def worst(row, numbers):
    """Index of the value with the least margin to the row's limits."""
    low, high = row.get("min"), row.get("max")
    margins = [min(value - low if low is not None else float("inf"),
                   high - value if high is not None else float("inf")) for value in numbers]
    return margins.index(min(margins))


def table(rows, values):
    lines = ["| row | limit | min | typ | max | unit | where | source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in values:
            raise TableError(f"the run has no value of row {name}")
        found = values[name]
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        typical = typical or [value for where, value, _ in found if where.startswith("tt sample")]
        worst_where = found[worst(row, numbers)][0]
        bench = row["figure"].split(".")[0]
        statistic = row.get("statistic")
        kind = "stretch, " if row.get("stretch") else ""
        corners = row.get("corners", [])
        where = f"at {corners[0]}" if len(corners) == 1 else "a corner"
        samples = f", {row['samples']} samples {where}" if row.get("samples") else ""
        lines.append("| {} | {} | {} | {} | {} | {} | {} | {}{}{}{} |".format(
            name, limit_text(row), number(min(numbers)),
            number(sum(typical) / len(typical)) if typical else "", number(max(numbers)), found[0][2],
            worst_where if len(found) > 1 else found[0][0],
            kind, SOURCES.get(bench, "unknown"), samples, f", {statistic}" if statistic else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's name, for example 'CI run of commit abc1234, 2026-12-25'")
    parser.add_argument("--mixer", type=Path, required=True, help="values.csv of signoff/mixer.toml")
    parser.add_argument("--core", type=Path, required=True, help="values.csv of signoff/mixer_core.toml")
    parser.add_argument("--analog", type=Path, required=True, help="values.csv of signoff/mixer_analog.toml")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args(argv)

    mixer_rows = load_rows(ROOT / "signoff" / "mixer.toml")
    core_rows = load_rows(ROOT / "signoff" / "mixer_core.toml")
    analog_rows = load_rows(ROOT / "signoff" / "mixer_analog.toml")
    text = "\n\n".join([
        f"<!-- written by doc/characteristics.py from the values of the {arguments.run} -->",
        f"The figures below are from the {arguments.run}. Min and max run over the corners "
        "and mismatch samples that each row names, typ is the nominal tt part, and where "
        "names the case nearest a limit. A sampled row's typ is the mean of its tt samples. "
        "Limits are the specification's or the project's own.",
        table(mixer_rows, read_values(arguments.mixer)),
        "The drawn core alone, from its own configuration in the same run:",
        table(core_rows, read_values(arguments.core)),
        "The drawn analog level, from its own configuration in the same run:",
        table(analog_rows, read_values(arguments.analog)),
    ])

    sheet = arguments.datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(sheet):
        raise TableError(f"{arguments.datasheet} has no characteristics markers")
    arguments.datasheet.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", sheet))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
