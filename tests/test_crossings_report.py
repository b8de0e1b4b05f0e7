# ==============================================================================
# test_crossings_report.py : the crossing run's document
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "crossings"))

import report  # noqa: E402


def page(folder=CASES):
    values = report.read_values(folder / "values.csv")
    corners = report.read_corners(CASES / "corners.toml")
    return report.document(report.read_report(folder / "report.json"), values, corners, "make crossings", ROOT)


def row(text, corner):
    return next(line for line in text.split("\n") if line.startswith(f"| {corner} |")).strip("| ").split(" | ")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_each_corner_gets_its_own_figures():
    cold, hot = row(page(), "cold"), row(page(), "hot")
    assert cold[1:7] == ["ss", "1.62", "-40", "low R, low C", "9", "168.2"]
    assert cold[7:10] == ["17 0", "192.4 to 200.2", "7.25"]
    assert hot[5:8] == ["10", "233.0", "5"]
    assert hot[8] == "not measured" and hot[9].startswith("4.30")


def test_a_miss_stands_in_the_rows():
    text = page()
    assert "| verdict | FAIL |" in text
    assert "| dac_headroom | fail | 0 code (at least 1, at most 30) at cold sample 2 |" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    shutil.copy(CASES / "report.json", tmp_path)
    with pytest.raises(report.ReportError, match="missing"):
        page(tmp_path)


def test_garbled_value_fails(tmp_path):
    shutil.copy(CASES / "report.json", tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value\nconversion_gain,cold,fast\n")
    with pytest.raises(report.ReportError, match="not a number"):
        page(tmp_path)


def test_report_without_spec_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"name": "x", "verdict": "PASS", "checks": {}}')
    shutil.copy(CASES / "values.csv", tmp_path)
    with pytest.raises(report.ReportError, match="no spec"):
        page(tmp_path)
