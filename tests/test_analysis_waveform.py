# ==============================================================================
# test_analysis_waveform.py : wrdata reader and command conventions
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis.waveform import AnalysisError, parse_expression, read, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "analysis"
TOOLS = ["tone", "compression", "intercept", "noise", "settling"]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_ngspice_table():
    waveform = read(CASES / "tran_tone.txt")
    assert waveform.names == ["time", "v(if_p)", "v(if_n)", "i(vdd)"]
    assert len(waveform) == 21
    assert waveform.step == pytest.approx(1e-9, rel=1e-9)


def test_difference_of_columns():
    waveform = read(CASES / "tran_tone.txt")
    time = waveform.scale
    expected = 0.123 * np.cos(2 * np.pi * 100e6 * time + 0.7)
    assert np.allclose(waveform.signal("v(if_p)-v(if_n)"), expected, atol=2e-8)
    assert np.allclose(waveform.signal("v(if_n)-v(if_p)"), -expected, atol=2e-8)


def test_reads_noise_table():
    waveform = read(CASES / "noise_state_p.txt")
    assert waveform.names[0] == "frequency"
    assert waveform.step is None
    assert waveform.scale[20] == pytest.approx(100e6)


def test_print_rounding_is_not_a_step_error(tmp_path):
    time = np.arange(200001) * 5e-12
    write(tmp_path / "long.txt", ["time", "v(a)"], [time, np.zeros_like(time)])
    assert read(tmp_path / "long.txt").step == pytest.approx(5e-12, rel=1e-9)


@pytest.mark.parametrize("expression, terms", [
    ("v(if_p)-v(if_n)", [(1, "v(if_p)"), (-1, "v(if_n)")]),
    ("-i(vdd)",         [(-1, "i(vdd)")]),
    ("i(va) + i(vb)",   [(1, "i(va)"), (1, "i(vb)")]),
    ("v(x1.n-1)",       [(1, "v(x1.n-1)")]),
])
def test_expressions(expression, terms):
    assert parse_expression(expression) == terms


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing.txt",        "no such file"),
    ("empty.txt",          "empty file"),
    ("header_only.txt",    "fewer than 2 data rows"),
    ("garbled_count.txt",  ":7: 3 values, expected 4"),
    ("garbled_value.txt",  ":7: '1.4x0000e+00' is not a number"),
    ("nonuniform.txt",     "time step is not uniform"),
    ("no_singlescale.txt", "appears twice"),
    ("repeated_scale_differs.txt", "differs from the first"),
])
def test_refused_files(case, message):
    with pytest.raises(AnalysisError, match=message.replace("(", r"\(").replace("+", r"\+")):
        read(CASES / case)


def test_one_sample_off_grid(tmp_path):
    time = np.arange(101) * 1e-9
    time[50] += 0.05e-9
    write(tmp_path / "skewed.txt", ["time", "v(a)"], [time, np.zeros_like(time)])
    with pytest.raises(AnalysisError, match="not uniform"):
        read(tmp_path / "skewed.txt")


def test_missing_column():
    waveform = read(CASES / "tran_tone.txt")
    with pytest.raises(AnalysisError, match=r"no column 'v\(if\)'"):
        waveform.signal("v(if_p)-v(if)")


@pytest.mark.parametrize("expression", ["v(if_p)--v(if_n)", "v(if_p)-", "v(if_p", ""])
def test_garbled_expression(expression):
    waveform = read(CASES / "tran_tone.txt")
    with pytest.raises(AnalysisError, match="cannot read signal expression"):
        waveform.signal(expression)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (10e-9, 21e-9), (10e-9, 5e-9)])
def test_window_outside_data(start, stop):
    waveform = read(CASES / "tran_tone.txt")
    with pytest.raises(AnalysisError, match="window"):
        waveform.window(start, stop)


def test_window_is_half_open():
    waveform = read(CASES / "tran_tone.txt")
    samples = waveform.window(5e-9, 15e-9)
    assert (samples.start, samples.stop) == (5, 15)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command(tool, *arguments):
    return subprocess.run([sys.executable, "-m", f"analysis.{tool}", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("tool", TOOLS)
def test_command_refuses_missing_file(tool):
    arguments = {
        "tone":        ["--signal", "v(a)", "--freq", "1e8", "--from", "0", "--to", "1e-8"],
        "compression": ["--signal", "v(a)", "--freq", "1e8", "--start-dbm", "-30", "--step-db", "1",
                        "--steps", "31", "--from", "0", "--duration", "3e-8", "--window", "2e-8"],
        "intercept":   ["--signal", "v(a)", "--pin", "-30", "--from", "0", "--to", "1e-7",
                        "--fund-freq", "1e8", "--im3-freq", "9e7"],
        "noise":       ["--gain", "2", "--freq", "1e8", "--units", "V/rtHz", "--state", "1"],
        "settling":    ["--signal", "v(a)", "--freq", "1e8", "--enable", "3e-7",
                        "--final-from", "9e-7", "--final-to", "1e-6"],
    }[tool]
    result = command(tool, *arguments, str(CASES / "missing.txt"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert "no such file" in result.stderr


@pytest.mark.parametrize("tool", TOOLS)
def test_command_refuses_bad_usage(tool):
    result = command(tool, "--no-such-option")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


def test_command_prints_figure_lines():
    result = command("tone", str(CASES / "tran_tone.txt"), "--signal", "v(if_p)-v(if_n)",
                     "--freq", "100e6", "--from", "0", "--to", "20e-9", "--name", "if_amp")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == "if_amp = 0.123\n"
