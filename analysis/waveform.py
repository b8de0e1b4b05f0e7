# ==============================================================================
# waveform.py : ngspice wrdata tables and command plumbing
# ==============================================================================
"""Tables written by ngspice's wrdata after `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names, then rows of numbers.
The first column is the scale, time for a linearized transient or
frequency for a .noise run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SCALES = ("time", "frequency")

# wrdata prints 9 significant digits, so a time of 1 us is rounded to about
# 5e-15 s. The grid check allows that rounding on top of 1% of a step.
STEP_TOLERANCE  = 0.01
PRINT_PRECISION = 1e-8

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class AnalysisError(Exception):
    """An input or a result that no figure can be taken from."""


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class Waveform:
    """One table, with its columns by vector name."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self.data = data
        self.scale = data[:, 0]
        self.step = None
        if self.names[0] == "time":
            self.step = (self.scale[-1] - self.scale[0]) / (len(self.scale) - 1)

    def __len__(self):
        return len(self.scale)

    def column(self, name):
        if name not in self.names:
            raise AnalysisError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, self.names.index(name)]

    def signal(self, expression):
        """A column, or a sum and difference of columns such as v(if_p)-v(if_n)."""
        if expression in self.names:
            return self.column(expression)

        total = np.zeros(len(self))
        for sign, name in parse_expression(expression):
            total = total + sign * self.column(name)
        return total

    def window(self, start, stop):
        """Slice of the samples with start <= time < stop."""
        if self.step is None:
            raise AnalysisError(f"{self.path}: a window needs a time scale, not {self.names[0]}")
        if not stop > start:
            raise AnalysisError(f"window [{start:.6g}, {stop:.6g}] s is empty or reversed")

        first, last = self.scale[0], self.scale[-1]
        margin = STEP_TOLERANCE * self.step
        if start < first - margin or stop > last + margin:
            raise AnalysisError(
                f"window [{start:.6g}, {stop:.6g}] s is not inside the data "
                f"[{first:.6g}, {last:.6g}] s of {self.path}")

        begin = math.ceil((start - first) / self.step - STEP_TOLERANCE)
        end = math.ceil((stop - first) / self.step - STEP_TOLERANCE)
        if end - begin < 2:
            raise AnalysisError(f"window [{start:.6g}, {stop:.6g}] s holds fewer than 2 samples")
        return slice(max(begin, 0), min(end, len(self)))


def parse_expression(expression):
    """Split 'a-b+c' at signs outside parentheses into (sign, name) terms."""
    text = expression.replace(" ", "")
    terms = []
    sign, begin, depth = 1, 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif depth == 0 and character in "+-":
            name = text[begin:index]
            if name:
                terms.append((sign, name))
            elif index > 0:
                break
            sign = 1 if character == "+" else -1
            begin = index + 1
        if depth < 0:
            break
    else:
        name = text[begin:]
        if name and depth == 0:
            terms.append((sign, name))
            return terms
    raise AnalysisError(f"cannot read signal expression {expression!r}")


def read(path):
    """Read one wrdata table, refusing anything that is not a clean grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AnalysisError(f"no such file: {path}") from None
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error.strerror}") from None

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise AnalysisError(f"{path}: empty file")
    names = numbered[0][1]
    if names[0] not in SCALES:
        raise AnalysisError(
            f"{path}: first column is {names[0]!r}, not time or frequency "
            "(write with wr_vecnames and wr_singlescale)")
    # `wrdata all` repeats the scale as the second column
    repeats_scale = len(names) > 1 and names[1] == names[0]
    if repeats_scale:
        names = [names[0], *names[2:]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise AnalysisError(
            f"{path}: column {repeated[0]!r} appears twice (write with wr_singlescale)")

    # rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise AnalysisError(f"{path}: fewer than 2 data rows")
    if repeats_scale:
        for number, fields in rows:
            if len(fields) > 1 and fields[1] != fields[0]:
                raise AnalysisError(f"{path}:{number}: the repeated {names[0]} column differs from the first")
        rows = [(number, [fields[0], *fields[2:]]) for number, fields in rows]
    for number, fields in rows:
        if len(fields) != len(names):
            raise AnalysisError(
                f"{path}:{number}: {len(fields)} values, expected {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in rows:
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise AnalysisError(f"{path}:{number}: {field!r} is not a number")

    # scale
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise AnalysisError(f"{path}:{rows[index][0]}: {names[0]} does not increase")
    if names[0] == "time":
        step = (scale[-1] - scale[0]) / (len(scale) - 1)
        grid = scale[0] + step * np.arange(len(scale))
        error = np.abs(scale - grid)
        allowed = STEP_TOLERANCE * step + PRINT_PRECISION * np.max(np.abs(scale))
        if np.max(error) > allowed:
            index = int(np.argmax(error))
            raise AnalysisError(
                f"{path}:{rows[index][0]}: time step is not uniform "
                f"(sample is {error[index] / step:.3g} steps off the grid; linearize before wrdata)")

    return Waveform(path, names, data)


def write(path, names, columns):
    """Write columns in the layout of ngspice's wrdata."""
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        for row in table:
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

class ArgumentParser(argparse.ArgumentParser):
    """Parser whose usage errors follow the commands' error convention."""

    def error(self, message):
        raise AnalysisError(message)


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def format_figure(name, value):
    if not FIGURE_NAME.match(name):
        raise AnalysisError(f"{name!r} is not a figure name")
    if not math.isfinite(value):
        raise AnalysisError(f"{name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def run(build_parser, measure, argv=None):
    """Parse, measure and print figures; on failure print error: and return 1."""
    try:
        arguments = build_parser().parse_args(argv)
        lines = [format_figure(name, value) for name, value in measure(arguments)]
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0
