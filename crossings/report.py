#!/usr/bin/env python3
# ==============================================================================
# report.py : write the crossing run's results as a document
# ==============================================================================
"""Read a crossing run's report.json and spec/values.csv and write a Markdown
page with each corner's settings, the measured load resistance, the
calibrated codes and the rows' figures, misses included."""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing; the run did not finish")
    report = json.loads(path.read_text())
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no '{key}'")
    if "spec" not in report["checks"]:
        raise ReportError(f"{path} holds no spec check")
    return report


def read_values(path):
    """Row values by row and corner, samples gathered under their corner."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ReportError(f"{path} has no row, where and value columns")
    for row in rows:
        corner = row["where"].split(" sample ")[0]
        try:
            value = float(row["value"])
        except ValueError as error:
            raise ReportError(f"{path}: {row['row']} at {row['where']} is not a number") from error
        if not math.isfinite(value):
            raise ReportError(f"{path}: {row['row']} at {row['where']} is {row['value']}")
        values[row["row"]][corner].append(value)
    return values


def read_corners(config):
    data = tomllib.loads(config.read_text())
    corners = data.get("corner", [])
    if not corners:
        raise ReportError(f"{config} names no corner")
    return corners


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def span(numbers, digits):
    if not numbers:
        return "not measured"
    low, high = min(numbers), max(numbers)
    if len(numbers) == 1 or low == high:
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def codes(numbers):
    if not numbers:
        return "not measured"
    return " ".join(str(int(value)) for value in numbers)


def revision(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def document(report, values, corners, command, root):
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    lines = [
        "# Corner crossings",
        "",
        "The calibration and gain benches of the sign-off are run at the crossings of",
        "the specification's ranges, with the resistor and capacitor corners set apart",
        "from the process and IBIAS at the ends of its tolerance on two of them. Every",
        "figure is a transistor-level simulation with the co-simulated controller.",
        "This run is recorded here and is not part of CI.",
        "",
        "## 1 Run",
        "",
        "The table below gives the run that made this page.",
        "",
        "| item | value |",
        "|---|---|",
        f"| date | {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC |",
        f"| command | `{command}` |",
        f"| commit | {revision(root)} |",
        f"| verdict | {report['verdict']} |",
        "",
        "## 2 Corners and results",
        "",
        "Each crossing is listed with its settings and its figures. Rc is measured",
        "at the loads of the simulated circuit. Codes and drops cover the mismatch",
        "samples, and the gain is that of the nominal part.",
        "",
        "| corner | process | VDD (V) | T (C) | R and C | IBIAS (uA) | Rc (ohm) | codes | drop (mV) | gain (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        name = corner["name"]
        ibias = 1e6 * corner.get("params", {}).get("ibias_dc", 10e-6)
        passives = f"{corner.get('res', 'nominal')} R, {corner.get('cap', 'nominal')} C"
        lines.append(
            f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | {passives} "
            f"| {ibias:.0f} | {span(values['load_rc'][name], 1)} | {codes(values['dac_headroom'][name])} "
            f"| {span(values['cal_drop'][name], 1)} | {span(values['conversion_gain'][name], 2)} |")
    lines += [
        "",
        "## 3 Rows",
        "",
        "The rows are judged as in the sign-off, and every miss stands as printed.",
        "",
        "| row | status | result |",
        "|---|---|---|",
    ]
    for name, item in items.items():
        text = item.get("text", "").replace("|", "/")
        lines.append(f"| {name} | {item.get('status', 'unknown')} | {text} |")
    if not items:
        lines.append("| none | error | the run judged no row |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="build/signoff/NAME/report.json")
    parser.add_argument("--config", type=Path, required=True, help="the crossing configuration")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()

    report = read_report(arguments.report)
    values = read_values(arguments.report.parent / "spec" / "values.csv")
    corners = read_corners(arguments.config)
    root = Path(__file__).resolve().parent.parent
    arguments.output.write_text(document(report, values, corners, arguments.command, root))


if __name__ == "__main__":
    try:
        main()
    except (ReportError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
