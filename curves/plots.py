#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet curves and records from recorded runs
# ==============================================================================
"""Read the run folders that signoff sim leaves for the curve targets, check
every point against the figures that the benches printed, and write the
PNG curves and their Markdown records in doc/."""

import argparse
import csv
import datetime
import importlib
import io
import math
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "curves"))

import port_sweep  # noqa: E402
from analysis import compression, extrapolation, intercept, settling  # noqa: E402
from analysis.pole import pole_gain_db  # noqa: E402
from analysis.tone import gain_db, tone  # noqa: E402
from analysis.waveform import AnalysisError, read  # noqa: E402

CORNERS      = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PORT_CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIG       = ROOT / "signoff" / "mixer.toml"

# Conversion gain window and IIP3 stretch limit of the specification
GAIN_MIN = 3.0
GAIN_MAX = 9.0
IIP3_MIN = -6.0

# Gated clock edges at which the controller reads cmp, MSB first, counted
# from the edge that takes the start
DECISION_EDGES = (8, 12, 16, 20, 24)

# Agreement asked of a recomputed figure and the one the bench printed
SAME_DB  = 0.01
SAME_NS  = 0.5
SAME_MV  = 0.01
SAME_MHZ = 0.1

FIGURE_SIZE    = (6.0, 4.0)
FIGURE_DPI     = 100
PALETTE_COLORS = 64


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_values(out):
    """Rows of spec/values.csv as (row, corner, conditions, value)."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise CurveError(f"{path} is missing; the run did not finish")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CurveError(f"{path} has no row, where and value columns")

    found = []
    for row in rows:
        corner, conditions = parse_where(row["where"])
        try:
            value = float(row["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CurveError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}")
        found.append((row["row"], corner, conditions, value))
    return found


def parse_where(where):
    """'tt code=16.0' as ('tt', {'code': 16.0}). Mismatch samples are refused."""
    words = where.split()
    if not words or "sample" in words:
        raise CurveError(f"cannot read the run point {where!r}")
    conditions = {}
    for word in words[1:]:
        name, equal, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise CurveError(f"cannot read the condition {word!r} of {where!r}") from None
        if not equal:
            raise CurveError(f"cannot read the condition {word!r} of {where!r}")
    return words[0], conditions


def where_text(corner, conditions):
    return " ".join([corner, *(f"{name}={value}" for name, value in conditions.items())])


def run_folder(out, bench, corner, conditions=None):
    """The folder that signoff names after the run point."""
    name = re.sub(r"[^\w.+-]", "_", where_text(corner, conditions or {}))
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise CurveError(f"{folder} is missing")
    return folder


def printed(path):
    """The 'name = number' lines of a bench log."""
    if not Path(path).is_file():
        raise CurveError(f"{path} is missing")
    return {match[1].lower(): float(match[2]) for match in
            re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                        Path(path).read_text(errors="replace"))}


def deck_param(path, name):
    """The last value given to a parameter in a deck that signoff ran."""
    if not Path(path).is_file():
        raise CurveError(f"{path} is missing")
    found = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", Path(path).read_text())
    if not found:
        raise CurveError(f"{path} never sets {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise CurveError(f"{path} sets {name} to {found[-1]!r}") from None


def netlist_source(folder):
    """Whether the run simulated the analog level as extracted from its layout."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if re.search(r"(?m)^\* mixer, extracted", text):
        return "extracted analog level"
    if re.search(r"(?im)^\.subckt mixer\b", text):
        return "schematic analog level"
    raise CurveError(f"{path} holds no mixer")


def one_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise CurveError(f"the runs mix netlists: {', '.join(sorted(sources))}")
    return sources.pop()


def need(condition, message):
    if not condition:
        raise CurveError(message)


def post_settings(bench, module, config=CONFIG):
    """The arguments that a bench of the sign-off gives analysis.MODULE, read
    by that module's own parser, so that every point is measured as the
    bench measures it. A shell default such as ${SIGNOFF_RF_DBM:--20} stands
    as its default."""
    entries = [entry for entry in tomllib.loads(Path(config).read_text()).get("bench", [])
               if entry.get("name") == bench]
    need(len(entries) == 1, f"{config} has {len(entries)} benches named {bench}")
    words = shlex.split(entries[0].get("post") or entries[0].get("command", ""))
    if "--post" in words:
        words = shlex.split(words[words.index("--post") + 1])
    need(words[:3] == ["python3", "-m", f"analysis.{module}"], f"bench {bench} does not measure with analysis.{module}")
    words = [re.sub(r"\$\{\w+:-([^}]*)\}", r"\1", word) for word in words[3:]]
    return importlib.import_module(f"analysis.{module}").build_parser().parse_args(words)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_table(runs, source):
    """Rows for each (command, exit status, --out folder) and the netlist."""
    lines = ["| item | value |", "|---|---|", f"| commit | {revision()} |", f"| netlist | {source} |"]
    for command, status, out in runs:
        values = Path(out) / "spec" / "values.csv"
        finished = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
        lines += [f"| command | `{command}` |",
                  f"| finished | {finished:%Y-%m-%d %H:%M} UTC, exit status {status} |"]
    return lines


def paragraph(*parts):
    """Lines of at most 78 characters. Code spans are never broken, so a
    formula cannot start a line with a list marker."""
    text = re.sub(r"`[^`]*`", lambda span: span[0].replace(" ", "\0"), " ".join(parts))
    return textwrap.fill(text, 78, break_on_hyphens=False).replace("\0", " ").split("\n")


def provenance(source):
    if source == "extracted analog level":
        return ("Every figure is a transistor-level transient with the whole analog level (core, LO bias,"
                " reference divider, comparator and RF termination) extracted from its layout.")
    return f"Every figure is a transistor-level transient with the {source}."


def number(value, digits=2):
    return f"{value:.{digits}f}"


# ------------------------------------------------------------------------------
# Plot helpers
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(figure, path):
    from PIL import Image

    # Line plots need few colours, and a palette makes the file several times smaller.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLORS).save(path, optimize=True)


# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

TWOTONE_DECK = "twotone.sp"


def twotone_points(out, expected):
    """Per input power: the stored code, fundamental and both products (dBV)
    and the point IIP3s."""
    settings = post_settings("twotone", "intercept")
    need(len(settings.im3_freq) == 2, "the twotone bench reads not two IM3 products")
    points = []
    for row, corner, conditions, value in read_values(out):
        if row != "iip3":
            continue
        need(set(conditions) == {"rf_dbm"}, f"the iip3 run at {where_text(corner, conditions)} is not a power sweep")
        level = conditions["rf_dbm"]
        folder = run_folder(out, "twotone", corner, conditions)
        deck = folder / TWOTONE_DECK
        need(deck_param(deck, "rf_dbm") == level, f"{deck} does not end at rf_dbm={level}")
        figures = printed(folder / "command.log")
        need("code" in figures, f"{folder}/command.log has no code")
        need(deck_param(deck, "code") == figures["code"], f"{deck} does not run at the stored code {figures['code']:g}")

        waveform = read(folder / Path(settings.file).name)
        fundamental, products = intercept.tones(waveform, settings.signal, settings.start, settings.stop,
                                                settings.fund_freq, settings.im3_freq)
        each = [intercept.iip3_dbm(level, fundamental, [product]) for product in products]
        need(abs(min(each) - value) <= SAME_DB,
             f"at {level:g} dBm the post printed iip3_dbm = {value:.4g}, recomputed {min(each):.4g}")
        points.append(dict(level=level, folder=folder, settings=settings, code=int(figures["code"]),
                           fundamental=gain_db(fundamental, 1.0),
                           products=[gain_db(product, 1.0) for product in products], iip3=each))

    levels = [point["level"] for point in points]
    need(len(set(levels)) == len(levels), "two runs share one input power")
    missing = [f"{level:g}" for level in expected if level not in levels]
    need(not missing, f"{out} has no twotone run at {', '.join(missing)} dBm")
    # Every run calibrates at the same corner before its tones, so one code is expected.
    codes = sorted({point["code"] for point in points})
    need(len(codes) == 1, f"the twotone runs stored codes {', '.join(map(str, codes))}")
    return sorted(points, key=lambda point: point["level"])


def twotone_fit(points, fit_to_dbm):
    used = [point for point in points if point["level"] <= fit_to_dbm]
    need(len(used) >= 2, f"fewer than 2 points at or below {fit_to_dbm:g} dBm to fit")
    levels = [point["level"] for point in used]
    fundamental = [point["fundamental"] for point in used]
    fits = []
    for index, frequency in enumerate(points[0]["settings"].im3_freq):
        products = [point["products"][index] for point in used]
        iip3, oip3 = extrapolation.intercept(levels, fundamental, products)
        fits.append(dict(frequency=frequency, iip3=iip3, oip3=oip3,
                         slope=extrapolation.fit_line(levels, products)[0],
                         line=extrapolation.fit_line(levels, products, 3.0)))
    return dict(levels=levels, fundamental_slope=extrapolation.fit_line(levels, fundamental)[0],
                fundamental_line=extrapolation.fit_line(levels, fundamental, 1.0), products=fits)


def twotone_plot(points, fit, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    levels = np.array([point["level"] for point in points])
    worst = min(fit["products"], key=lambda product: product["iip3"])
    span = np.array([levels[0], max(worst["iip3"], levels[-1]) + 2])

    axes.plot(levels, [point["fundamental"] for point in points], "o", color="C0",
              label=f"fundamental, {points[0]['settings'].fund_freq / 1e6:.0f} MHz")
    settings = points[0]["settings"]
    for index, (marker, color) in enumerate((("s", "C3"), ("^", "C1"))):
        frequency = settings.im3_freq[index]
        axes.plot(levels, [point["products"][index] for point in points], marker, color=color,
                  label=f"IM3, {frequency / 1e6:.0f} MHz")
    slope, offset = fit["fundamental_line"]
    axes.plot(span, slope * span + offset, "-", color="C0", alpha=0.6, label="slope 1 fit")
    slope, offset = worst["line"]
    axes.plot(span, slope * span + offset, "--", color="C3", alpha=0.6,
              label=f"slope 3 fit, {worst['frequency'] / 1e6:.0f} MHz")
    axes.plot([worst["iip3"]], [worst["oip3"]], "k*", markersize=8,
              label=f"IIP3 {worst['iip3']:.1f} dBm")
    axes.axvspan(levels[0] - 1, fit["levels"][-1] + 0.5, color="0.9", zorder=0, label="fitted points")

    axes.set_xlabel("RF input power per tone (dBm, available)")
    axes.set_ylabel("IF tone (dBV, peak, differential)")
    axes.set_title(f"Two-tone intermodulation, tt, {source}")
    axes.legend(loc="lower right", fontsize=7)
    save(figure, path)
    plt.close(figure)


def twotone_page(points, fit, source, run_lines, fit_to_dbm):
    worst = min(fit["products"], key=lambda product: product["iip3"])
    levels = fit["levels"]
    settings = points[0]["settings"]
    lines = [
        "# Two-tone intermodulation",
        "",
        *paragraph(
            "Two tones of equal available power at 1.90 and 1.91 GHz drive the 50 ohm RF port of the whole",
            "mixer at tt, with the LO at 0 dBm per port. Every run first calibrates with the controller",
            f"co-simulated and then holds the stored code on the code pins, which was {points[0]['code']}",
            "in every run. The fundamental at",
            f"{settings.fund_freq / 1e6:g} MHz and the third-order products at",
            " and ".join(f"{frequency / 1e6:g}" for frequency in settings.im3_freq),
            "MHz are read from the differential IF over",
            f"{1e9 * settings.start:g} to {1e9 * settings.stop:g} ns, where every tone falls on an exact bin.",
            "Levels are the peak differential IF in dBV.",
            provenance(source),
            "The sweep is recorded here and is not part of CI. This page and doc/twotone.png are generated",
            "by curves/plots.py (`make twotone`)."),
        "",
        "## 1 Run",
        "",
        "The table below gives the run that made this page.",
        "",
        *run_lines,
        "",
        "## 2 Tones against input power",
        "",
        *paragraph(
            "Each input power is one calibrated run of bench twotone. The intercept of a point is",
            "`Pin + (P_fund - P_im3) / 2`. The lower of the two products sets the figure that the bench",
            "prints, and every point is checked here against that figure. The stretch row iip3 of the",
            "sign-off is this figure at -20 dBm, the deck's own power."),
        "",
        "| Pin (dBm) | fundamental (dBV) | IM3 90 MHz (dBV) | IM3 120 MHz (dBV) "
        "| IIP3 from 90 MHz (dBm) | IIP3 from 120 MHz (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for point in points:
        lines.append(f"| {point['level']:g} | {number(point['fundamental'])} | {number(point['products'][0])} "
                     f"| {number(point['products'][1])} | {number(point['iip3'][0])} | {number(point['iip3'][1])} |")
    lines += [
        "",
        "## 3 Extrapolated intercept",
        "",
        *paragraph(
            "A slope-1 line is fitted to the fundamental and a slope-3 line to each product over the",
            f"{len(levels)} points from {levels[0]:g} to {levels[-1]:g} dBm (at or below {fit_to_dbm:g} dBm),",
            "and the intercept is where the two lines cross. The free slopes of the same points are given",
            "to show how closely they follow the small-signal slopes. The free slope of the fundamental",
            f"is {fit['fundamental_slope']:.2f}."),
        "",
        "| product | free slope | IIP3 (dBm) | OIP3 (dBV) |",
        "|---|---|---|---|",
    ]
    for product in fit["products"]:
        lines.append(f"| {product['frequency'] / 1e6:.0f} MHz | {product['slope']:.2f} "
                     f"| {number(product['iip3'])} | {number(product['oip3'])} |")
    verdict = "meets" if worst["iip3"] >= IIP3_MIN else "misses"
    lines += [
        "",
        *paragraph(
            f"The extrapolated IIP3 is {worst['iip3']:.2f} dBm, set by the {worst['frequency'] / 1e6:.0f} MHz",
            f"product, which {verdict} the stretch limit of at least {IIP3_MIN:g} dBm."),
    ]
    return "\n".join(lines) + "\n"


def make_twotone(arguments):
    levels = [float(word) for word in arguments.levels.split(",")]
    points = twotone_points(arguments.run, levels)
    fit = twotone_fit(points, arguments.fit_to_dbm)
    source = one_source(point["folder"] for point in points)
    run_lines = run_table(zip(arguments.command, arguments.status, [arguments.run]), source)
    twotone_plot(points, fit, source, arguments.doc / "twotone.png")
    (arguments.doc / "twotone.md").write_text(twotone_page(points, fit, source, run_lines, arguments.fit_to_dbm))


# ------------------------------------------------------------------------------
# Gain against code
# ------------------------------------------------------------------------------

def code_sweep(out, codes):
    """Gain (dB) by corner and code, from the function_typical row of a code sweep."""
    gains, folders = {}, []
    for row, corner, conditions, value in read_values(out):
        if row != "function_typical":
            continue
        need(set(conditions) == {"code"}, f"the pins run at {where_text(corner, conditions)} is not a code sweep")
        code = conditions["code"]
        folder = run_folder(out, "pins", corner, conditions)
        need(deck_param(folder / "run.sp", "code") == code, f"{folder}/run.sp does not end at code={code:g}")
        need((corner, int(code)) not in gains, f"two runs at {corner} code {code:g}")
        gains[corner, int(code)] = value
        folders.append(folder)

    missing = [f"{corner} code {code}" for corner in CORNERS for code in codes if (corner, code) not in gains]
    if missing:
        raise CurveError(f"{out} lacks {len(missing)} runs, the first at {missing[0]}")
    return gains, folders


def calibrated_codes(out):
    """Code and gain (dB) by corner, from the gain bench."""
    found, folders = {}, []
    for row, corner, conditions, value in read_values(out):
        if row != "conversion_gain":
            continue
        need(not conditions, f"the gain run at {where_text(corner, conditions)} sets conditions")
        folder = run_folder(out, "gain", corner)
        figures = printed(folder / "command.log")
        need("code" in figures and "gain_db" in figures, f"{folder}/command.log has no code and gain_db")
        need(abs(figures["gain_db"] - value) <= SAME_DB, f"{folder}: the gain printed and judged differ")
        found[corner] = (int(figures["code"]), value)
        folders.append(folder)
    missing = [corner for corner in CORNERS if corner not in found]
    need(not missing, f"{out} has no calibrated gain at {', '.join(missing)}")
    return found, folders


def gain_code_plot(gains, codes, calibrated, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        axes.plot(codes, [gains[corner, code] for code in codes], ".-", color=color, label=corner)
        code, gain = calibrated[corner]
        axes.plot([code], [gain], "o", markersize=8, markerfacecolor="none", markeredgecolor=color,
                  markeredgewidth=1.5)
    axes.plot([], [], "o", markerfacecolor="none", markeredgecolor="0.3", label="calibrated code")
    for limit in (GAIN_MIN, GAIN_MAX):
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("DAC code")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against code at -40 dBm, {source}")
    axes.legend(loc="lower right", fontsize=7, ncol=2)
    save(figure, path)
    plt.close(figure)


def gain_code_page(gains, codes, calibrated, source, run_lines):
    outside = [f"{corner} {code}" for corner in CORNERS for code in codes
               if not GAIN_MIN <= gains[corner, code] <= GAIN_MAX]
    lines = [
        "# Conversion gain against code",
        "",
        *paragraph(
            "The DAC code sets the tail current of the transconductor, and with it the conversion gain.",
            "Each point is one run of bench pins, with the code on the code pins, -40 dBm of RF at",
            "1.9 GHz and the LO at 0 dBm per port. The gain is the 100 MHz differential IF over the",
            "1.9 GHz tone at M1's gate. The code that calibration chooses at each corner is marked,",
            "with the gain that bench gain measured at it after the co-simulated controller trimmed",
            "the replica.",
            provenance(source),
            "The sweep is recorded here and is not part of CI. This page and doc/gain-code.png are",
            "generated by curves/plots.py (`make gain-code`)."),
        "",
        "## 1 Run",
        "",
        *paragraph(
            "The table below gives the runs that made this page. The code sweep holds every point to",
            "the window of row function_typical, which is judged at code 16 alone, so it exits with 1",
            "wherever a code leaves that window."),
        "",
        *run_lines,
        "",
        "## 2 Calibrated code",
        "",
        "The code chosen by calibration and the gain measured at it are given below.",
        "",
        "| corner | code | gain (dB) |",
        "|---|---|---|",
    ]
    lines += [f"| {corner} | {calibrated[corner][0]} | {number(calibrated[corner][1])} |" for corner in CORNERS]
    lines += [
        "",
        "## 3 Gain against code",
        "",
        "The gain in dB at every code of the sweep is given below.",
        "",
        "| code | " + " | ".join(CORNERS) + " |",
        "|---" * (len(CORNERS) + 1) + "|",
    ]
    lines += [f"| {code} | " + " | ".join(number(gains[corner, code]) for corner in CORNERS) + " |"
              for code in codes]
    lines += ["", *paragraph(
        f"The points outside the window of {GAIN_MIN:g} to {GAIN_MAX:g} dB are",
        (", ".join(outside) if outside else "none") + " (corner and code).")]
    return "\n".join(lines) + "\n"


def make_gain_code(arguments):
    codes = sorted({int(word) for word in arguments.codes.split(",")})
    gains, sweep_folders = code_sweep(arguments.run, codes)
    calibrated, calibrated_folders = calibrated_codes(arguments.calibrated)
    source = one_source(sweep_folders + calibrated_folders)
    run_lines = run_table(zip(arguments.command, arguments.status, [arguments.run, arguments.calibrated]), source)
    gain_code_plot(gains, codes, calibrated, source, arguments.doc / "gain-code.png")
    (arguments.doc / "gain-code.md").write_text(gain_code_page(gains, codes, calibrated, source, run_lines))


# ------------------------------------------------------------------------------
# Gain against RF power, wake and calibration at tt
# ------------------------------------------------------------------------------

def judged(out, row, corner="tt"):
    values = [value for name, at, conditions, value in read_values(out)
              if name == row and at == corner and not conditions]
    need(len(values) == 1, f"{out} holds {len(values)} values of {row} at {corner}")
    return values[0]


def staircase_gains(out):
    folder = run_folder(out, "compression", "tt")
    settings = post_settings("compression", "compression")
    levels = compression.levels(settings)
    gains = compression.step_gains(read(folder / settings.file), settings.signal, settings.freq, levels,
                                   settings.begin, settings.duration, settings.window)
    p1db, small_signal = compression.input_p1db(levels, gains, settings.small_signal_steps)
    value = judged(out, "input_p1db")
    need(abs(p1db - value) <= SAME_DB, f"the post printed p1db_dbm = {value:.4g}, recomputed {p1db:.4g}")
    return dict(folder=folder, settings=settings, levels=levels, change=gains - small_signal, p1db=p1db)


def wake_envelope(out):
    folder = run_folder(out, "wake", "tt")
    settings = post_settings("wake", "settling")
    waveform = read(folder / settings.file)
    period = 1 / settings.freq
    enable = settings.enable
    final, _ = tone(waveform, settings.signal, settings.freq, settings.final_from, settings.final_to)

    # Windows start five periods ahead of enable for the plot, on the grid of
    # the bench's own, which alone are judged.
    ends, amplitudes = settling.envelope(waveform, settings.signal, settings.freq, enable - 5 * period,
                                         settings.final_to, settings.stride)
    after = ends - period >= enable - 1e-6 * period
    wake = settling.wake_time(ends[after], amplitudes[after], period, final, enable, settings.final_from)
    value = judged(out, "wake_time")
    need(abs(wake * 1e9 - value) <= SAME_NS, f"the post printed wake_ns = {value:.4g}, recomputed {wake * 1e9:.4g}")
    return dict(folder=folder, ends=ends, amplitudes=amplitudes, final=final, wake=wake, enable=enable,
                frequency=settings.freq)


def calibration_trace(out):
    folder = run_folder(out, "calibration_trace", "tt")
    figures = printed(folder / "command.log")
    need("code" in figures and "cycles" in figures, f"{folder}/command.log has no code and cycles")
    waveform = read(folder / "calibration.txt")
    supply = waveform.column("v(vdd)")
    bits = [waveform.column(f"v(code{bit})") > supply / 2 for bit in range(5)]
    code = sum(bit_high.astype(int) << index for index, bit_high in enumerate(bits))
    enabled = waveform.column("v(cal_en)") > supply / 2
    need(enabled.any(), "cal_en never rose in the trace")
    need(int(code[-1]) == int(figures["code"]), f"the trace ends at code {int(code[-1])}, the deck printed {figures['code']:g}")

    # A high cmp clears the bit, so the decisions must agree with the stored code.
    time = waveform.scale
    clock = waveform.column("v(cal_clk)") > supply / 2
    rising = time[1:][clock[1:] & ~clock[:-1]]
    need(rising.size > DECISION_EDGES[-1], f"the trace holds {rising.size} cal_clk edges")
    decisions = []
    for edge in rising[list(DECISION_EDGES)]:
        at = np.searchsorted(time, edge - 0.5e-9)
        decisions.append((edge, bool(waveform.column("v(cmp)")[at] > supply[at] / 2)))
    final = int(figures["code"])
    cleared = [not final >> bit & 1 for bit in range(4, -1, -1)]
    need([high for _, high in decisions] == cleared,
         f"cmp at the decision edges does not give the stored code {final}")

    # cycles, counted from the clk edge that starts the run to cal_done rising
    clk = waveform.column("v(clk)") > supply / 2
    clk_edges = time[1:][clk[1:] & ~clk[:-1]]
    done = waveform.column("v(cal_done)") > supply / 2
    done_edges = time[1:][done[1:] & ~done[:-1]]
    first = clk_edges[clk_edges >= rising[0] - 1e-9]
    finished = done_edges[done_edges > rising[0]]
    need(first.size and finished.size, "the trace shows no end of the run")
    cycles = round((finished[0] - first[0]) / np.median(np.diff(clk_edges)))
    need(cycles == figures["cycles"], f"the trace gives {cycles} cycles, the deck printed {figures['cycles']:g}")
    return dict(folder=folder, time=time, drop=1e3 * (supply - waveform.column("v(xdut.rep)")),
                tap=1e3 * (supply - waveform.column("v(xdut.tap)")), code=code, enabled=enabled,
                cmp=waveform.column("v(cmp)"), cal_clk=waveform.column("v(cal_clk)"),
                decisions=decisions, final=final, cycles=cycles)


def same_figure(name):
    """Agreement asked of a port sweep figure, by its unit."""
    if name.endswith("_mv"):
        return SAME_MV
    if name.endswith("_mhz"):
        return SAME_MHZ
    return SAME_DB


def port_runs(out):
    """Each corner's stored code, measurements by RF frequency and figures,
    every one recomputed from the waveforms of its run and checked against
    what the bench printed. The single-pole fit is checked at tt alone."""
    corners = {}
    for corner in PORT_CORNERS:
        folder = run_folder(out, "port_sweep", corner)
        figures = printed(folder / "command.log")
        need("code" in figures, f"{folder}/command.log has no code")
        points = {}
        for f_rf in port_sweep.frequencies():
            run = folder / port_sweep.run_name(f_rf)
            deck = run / port_sweep.DECK.name
            need(deck_param(deck, "f_rf") == f_rf, f"{deck} does not end at f_rf={f_rf:g}")
            need(deck_param(deck, "code") == figures["code"],
                 f"{deck} does not run at the stored code {figures['code']:g}")
            points[f_rf] = port_sweep.measure(read(run / port_sweep.TONES), f_rf)

        found = port_sweep.port_figures(points)
        if corner == "tt":
            found |= port_sweep.pole_figures({f_rf: points[f_rf]["gain_db"] for f_rf in port_sweep.RF_GAIN})
        for name, value in found.items():
            need(name in figures, f"{folder}/command.log has no {name}")
            need(abs(figures[name] - value) <= same_figure(name),
                 f"at {corner} the bench printed {name} = {figures[name]:.6g}, recomputed {value:.6g}")
        corners[corner] = dict(folder=folder, code=int(figures["code"]), points=points, figures=found)
    return corners


def gain_rf_plot(staircase, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(staircase["levels"], staircase["change"], ".-", color="C0")
    axes.axhline(-1, color="0.4", linestyle=":", linewidth=1)
    axes.plot([staircase["p1db"]], [-1], "k*", markersize=8, label=f"input P1dB {staircase['p1db']:.1f} dBm")
    axes.set_xlabel("RF input power (dBm, available)")
    axes.set_ylabel("gain change from small signal (dB)")
    axes.set_title(f"Gain against RF power, tt, {source}")
    axes.legend(loc="lower left", fontsize=7)
    save(figure, path)
    plt.close(figure)


def wake_plot(wake, source, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(1e9 * wake["ends"], 1e3 * wake["amplitudes"], color="C0",
              label=f"{wake['frequency'] / 1e6:g} MHz amplitude")
    band = 1e3 * wake["final"] * np.array([10 ** (-1 / 20), 10 ** (1 / 20)])
    axes.axhspan(*band, color="C2", alpha=0.25, label="within 1 dB of final")
    axes.axvline(1e9 * wake["enable"], color="0.3", linestyle=":", linewidth=1, label="enable rises")
    settled = wake["enable"] + wake["wake"]
    axes.axvline(1e9 * settled, color="C3", linestyle="--", linewidth=1,
                 label=f"settled, {1e9 * wake['wake']:.0f} ns after enable")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("IF amplitude (mV, peak, differential)")
    axes.set_title(f"Wake from power-down with the stored code, tt, {source}")
    axes.legend(loc="lower right", fontsize=7)
    save(figure, path)
    plt.close(figure)


def calibration_plot(trace, source, path):
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=FIGURE_SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1.3, 1]})
    time = 1e9 * trace["time"]
    enabled = trace["enabled"]
    top.plot(time[enabled], trace["drop"][enabled], color="C0", label="replica drop")
    top.plot(time[enabled], trace["tap"][enabled], color="C1", label="tap")
    top.set_ylabel("below VDD (mV)")
    top.legend(loc="upper right", fontsize=7)

    middle.step(time, trace["code"], where="post", color="C2")
    middle.set_ylabel("code")
    middle.set_ylim(-1, 33)
    middle.set_yticks([0, 8, 16, 24, 32])

    bottom.plot(time, trace["cal_clk"], color="0.7", linewidth=0.6, label="cal_clk")
    bottom.plot(time, trace["cmp"], color="C3", linewidth=0.9, label="cmp")
    for edge, high in trace["decisions"]:
        bottom.plot([1e9 * edge], [1.9], "v", color="C3" if high else "C0", markersize=5)
    bottom.plot([], [], "v", color="C3", markersize=5, label="read high, bit cleared")
    bottom.plot([], [], "v", color="C0", markersize=5, label="read low, bit kept")
    bottom.set_ylabel("V")
    bottom.set_ylim(-0.2, 2.2)
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=6, ncol=2)

    top.set_title(f"Calibration at tt, code {trace['final']} in {trace['cycles']} cycles, {source}")
    save(figure, path)
    plt.close(figure)


def port_plot(ports, source, path):
    plt = pyplot()
    figure, (gain_axes, loss_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    typical = ports["tt"]
    found = typical["figures"]
    intermediate = (np.array(port_sweep.RF_GAIN) - port_sweep.F_LO) / 1e6
    span = np.linspace(0, max(intermediate[-1], found["if_1db_mhz"]) * 1.1, 200)
    gain_axes.plot(intermediate, [typical["points"][f_rf]["gain_db"] for f_rf in port_sweep.RF_GAIN], "o",
                   color="C0", label="tt")
    gain_axes.plot(span, pole_gain_db(span, found["flat_gain_db"], found["pole_mhz"]), "-", color="C0",
                   alpha=0.6, label=f"single pole, {found['pole_mhz']:.0f} MHz")
    gain_axes.plot([found["if_1db_mhz"]], [found["flat_gain_db"] - port_sweep.DROP_DB], "k*", markersize=8,
                   label=f"-1 dB at {found['if_1db_mhz']:.0f} MHz")
    gain_axes.set_xlabel("IF (MHz), LO at 1.8 GHz")
    gain_axes.set_ylabel("conversion gain (dB)")
    gain_axes.set_title("Gain against IF, tt")
    gain_axes.legend(loc="lower left", fontsize=7)

    band = np.array(port_sweep.RF_BAND)
    for index, corner in enumerate(PORT_CORNERS):
        loss_axes.plot(band / 1e9, [ports[corner]["points"][f_rf]["return_loss_db"] for f_rf in band], ".-",
                       color=f"C{index}", label=corner)
    loss_axes.set_xlabel("RF (GHz)")
    loss_axes.set_ylabel("return loss (dB)")
    loss_axes.set_title("RF port return loss")
    loss_axes.legend(loc="best", fontsize=7)

    figure.suptitle(f"Calibrated code, {source}", fontsize=8)
    save(figure, path)
    plt.close(figure)


def port_section(ports, source):
    """Section 3 of the page, on the port sweep."""
    typical = ports["tt"]
    found = typical["figures"]
    fitted = [(f_rf, typical["points"][f_rf]["gain_db"]) for f_rf in port_sweep.RF_GAIN]
    outside = [f"{(f_rf - port_sweep.F_LO) / 1e6:g} MHz" for f_rf, gain in fitted if not GAIN_MIN <= gain <= GAIN_MAX]
    highest = (port_sweep.RF_GAIN[-1] - port_sweep.F_LO) / 1e6
    reach = ("beyond the highest IF measured, so it rests on the fit" if found["if_1db_mhz"] > highest
             else "inside the span measured")
    start, stop = port_sweep.WINDOW
    lines = [
        "## 3 Gain against IF, RF return loss and LO feedthrough",
        "",
        *paragraph(
            "These figures come from bench port_sweep of curves/mixer_curves.toml, the last run of the",
            f"table in section 1, on the {source}. At each of {', '.join(PORT_CORNERS)} it calibrates",
            "once and then runs bench/port_tones.sp at the stored code for each RF frequency, with",
            "-40 dBm of RF at the 50 ohm port and 0 dBm of LO at 1.8 GHz on each LO port. Tones are read",
            f"over {1e9 * start:g} to {1e9 * stop:g} ns, which holds whole periods of the LO, the RF and",
            "the IF. Each figure is recomputed here from the run's waveforms and checked against the",
            "figure that the bench printed. The plot is doc/port.png."),
        "",
        "### 3.1 Gain against IF at tt",
        "",
        *paragraph(
            "The gain is the differential IF over the RF tone at M1's gate, as in bench gain. The fit",
            "column gives the single pole `G0 / sqrt(1 + (f / fp)^2)` fitted to the four gains."),
        "",
        "| RF (GHz) | IF (MHz) | gain (dB) | fit (dB) |",
        "|---|---|---|---|",
    ]
    for f_rf, gain in fitted:
        f_if = (f_rf - port_sweep.F_LO) / 1e6
        model = float(pole_gain_db(f_if, found["flat_gain_db"], found["pole_mhz"]))
        lines.append(f"| {f_rf / 1e9:.3f} | {f_if:g} | {number(gain)} | {number(model)} |")
    lines += [
        "",
        *paragraph(
            f"The fit gives G0 = {found['flat_gain_db']:.2f} dB and fp = {found['pole_mhz']:.0f} MHz, within",
            f"{found['fit_error_db']:.3f} dB of every point. The gain falls 1 dB below G0 at",
            f"{found['if_1db_mhz']:.0f} MHz of IF, {reach}.",
            (f"The gains at {', '.join(outside)} of IF lie outside" if outside else "Every gain lies inside"),
            f"the window of {GAIN_MIN:g} to {GAIN_MAX:g} dB."),
        "",
        "### 3.2 RF port return loss",
        "",
        *paragraph(
            "Gamma is `2 V(rf) / E - 1`, from the complex tone of v(rf) over the 50 ohm source's EMF,",
            "with the core at its stored code and the LO running. The return loss is",
            "`-20 log10 |Gamma|`, in dB."),
        "",
        "| RF (GHz) | " + " | ".join(PORT_CORNERS) + " |",
        "|---" * (len(PORT_CORNERS) + 1) + "|",
    ]
    for f_rf in port_sweep.RF_BAND:
        lines.append(f"| {f_rf / 1e9:.3f} | "
                     + " | ".join(number(ports[corner]["points"][f_rf]["return_loss_db"]) for corner in PORT_CORNERS)
                     + " |")
    lines.append("| worst | " + " | ".join(
        f"{number(ports[corner]['figures']['worst_return_loss_db'])} at "
        f"{ports[corner]['figures']['worst_return_loss_mhz']:g} MHz" for corner in PORT_CORNERS) + " |")
    lines += [
        "",
        "### 3.3 LO feedthrough at the IF pins",
        "",
        *paragraph(
            "The 1.8 GHz tone at the IF pins, with the RF at 1.9 GHz, is given in mV peak, differential",
            "as v(if_p) - v(if_n) and common mode as their mean, with the code that each corner stored."),
        "",
        "| corner | code | differential (mV) | common mode (mV) |",
        "|---|---|---|---|",
    ]
    for corner in PORT_CORNERS:
        figures = ports[corner]["figures"]
        lines.append(f"| {corner} | {ports[corner]['code']} | {number(figures['lo_feedthrough_differential_mv'], 1)} "
                     f"| {figures['lo_feedthrough_common_mv']:.3g} |")
    return lines


def curves_page(staircase, wake, trace, sources, run_lines, ports):
    step = staircase["settings"]
    decisions = " ".join("1" if high else "0" for _, high in trace["decisions"])
    worst_loss = min(ports[corner]["figures"]["worst_return_loss_db"] for corner in PORT_CORNERS)
    lines = [
        "# Curves at tt",
        "",
        *paragraph(
            "The gain against RF power, the wake from power-down and one calibration are drawn from",
            "recorded runs at tt of the benches compression and wake of the sign-off and of a",
            "calibration that writes its waveforms. The gain against IF, the RF port's return loss and",
            "the LO feedthrough come from a port sweep at tt, ss_cold and ff_hot.",
            provenance(sources["trace"]),
            "The runs are recorded here and are not part of CI. This page and its plots are generated",
            "by curves/plots.py (`make curves`)."),
        "",
        "## 1 Runs",
        "",
        "The table below gives the runs that made this page.",
        "",
        *run_lines,
        "",
        "## 2 Curves",
        "",
        *paragraph(
            "Each plot is listed with the netlist that it comes from and its figure, which is checked",
            "against the figure that the bench printed."),
        "",
        "| plot | bench | netlist | figure |",
        "|---|---|---|---|",
        f"| doc/gain-rf.png | compression | {sources['compression']} | input P1dB {staircase['p1db']:.2f} dBm |",
        f"| doc/wake.png | wake | {sources['wake']} | wake time {1e9 * wake['wake']:.1f} ns |",
        f"| doc/calibration.png | calibration_trace | {sources['trace']} "
        f"| code {trace['final']} after {trace['cycles']} cycles |",
        f"| doc/port.png | port_sweep | {sources['ports']} | -1 dB IF {ports['tt']['figures']['if_1db_mhz']:.0f} MHz "
        f"at tt, worst return loss {worst_loss:.2f} dB |",
        "",
        *paragraph(
            f"The gain of each {1e9 * step.duration:g} ns step of the staircase is taken over its last",
            f"{1e9 * step.window:g} ns and given against the mean of the first {step.small_signal_steps} steps.",
            f"The wake plot gives the {wake['frequency'] / 1e6:g} MHz amplitude over one-period",
            "windows, placed at the end of each window. The calibration plot shows the replica drop and",
            "the tap while cal_en is high, and marks the comparator's level at each edge where a bit is",
            f"decided (from the MSB: {decisions}, where 1 clears the bit)."),
        "",
        *port_section(ports, sources["ports"]),
    ]
    return "\n".join(lines) + "\n"


def make_curves(arguments):
    staircase = staircase_gains(arguments.run)
    wake = wake_envelope(arguments.run)
    trace = calibration_trace(arguments.trace)
    ports = port_runs(arguments.ports)
    port_folders = [ports[corner]["folder"] for corner in PORT_CORNERS]
    sources = {"compression": netlist_source(staircase["folder"]), "wake": netlist_source(wake["folder"]),
               "trace": netlist_source(trace["folder"]), "ports": one_source(port_folders)}
    source = one_source([staircase["folder"], wake["folder"], trace["folder"], *port_folders])
    run_lines = run_table(zip(arguments.command, arguments.status, [arguments.run, arguments.trace, arguments.ports]),
                          source)
    gain_rf_plot(staircase, sources["compression"], arguments.doc / "gain-rf.png")
    wake_plot(wake, sources["wake"], arguments.doc / "wake.png")
    calibration_plot(trace, sources["trace"], arguments.doc / "calibration.png")
    port_plot(ports, sources["ports"], arguments.doc / "port.png")
    (arguments.doc / "curves.md").write_text(curves_page(staircase, wake, trace, sources, run_lines, ports))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the pages and plots")
    parser.add_argument("--command", action="append", default=[], required=True,
                        help="a command that made the runs, once for each")
    parser.add_argument("--status", action="append", type=int, default=[], help="its exit status, in order")
    targets = parser.add_subparsers(dest="target", required=True)

    target = targets.add_parser("twotone", help="doc/twotone.md and doc/twotone.png")
    target.add_argument("run", type=Path, help="--out folder of the power sweep")
    target.add_argument("--levels", required=True, help="the swept input powers (dBm), with commas")
    target.add_argument("--fit-to-dbm", type=float, required=True, help="highest input power of the fit")
    target.set_defaults(make=make_twotone)

    target = targets.add_parser("gain-code", help="doc/gain-code.md and doc/gain-code.png")
    target.add_argument("run", type=Path, help="--out folder of the code sweep")
    target.add_argument("calibrated", type=Path, help="--out folder of the gain bench at every corner")
    target.add_argument("--codes", required=True, help="the swept codes, with commas")
    target.set_defaults(make=make_gain_code)

    target = targets.add_parser("curves", help="doc/gain-rf.png, doc/wake.png, doc/calibration.png, doc/port.png, "
                                               "doc/curves.md")
    target.add_argument("run", type=Path, help="--out folder of the compression and wake runs")
    target.add_argument("trace", type=Path, help="--out folder of the calibration trace")
    target.add_argument("ports", type=Path, help="--out folder of the port sweep")
    target.set_defaults(make=make_curves)

    arguments = parser.parse_args(argv)
    if len(arguments.status) != len(arguments.command):
        parser.error("give one --status for each --command")
    arguments.make(arguments)


if __name__ == "__main__":
    try:
        main()
    except (CurveError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
