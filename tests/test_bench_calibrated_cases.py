# ==============================================================================
# test_bench_calibrated_cases.py : measuring cases after one calibration
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import calibrated  # noqa: E402


def test_parameters_keep_the_text_after_the_first_equals():
    assert calibrated.parameters(["lo_on=0", "label=a=b"]) == {"lo_on": "0", "label": "a=b"}


@pytest.mark.parametrize("item", ["lo_on", "=0", "lo_on="])
def test_parameter_without_name_or_value_fails(item):
    with pytest.raises(calibrated.BenchError, match="not NAME=VALUE"):
        calibrated.parameters([item])


def test_case_takes_the_one_figure_of_its_post_command():
    assert calibrated.case_figure("lo_rf_db = 63.25\n", "lo_rf_imbalanced_db") == 63.25


@pytest.mark.parametrize("text", ["", "lo_rf_db = 63.25\ngain_db = 6.1\n"])
def test_case_with_other_than_one_figure_fails(text):
    with pytest.raises(calibrated.BenchError, match="not one"):
        calibrated.case_figure(text, "floor_db")


def test_post_command_runs_in_the_case_folder(tmp_path):
    assert calibrated.post("pwd", tmp_path).strip() == str(tmp_path)
    with pytest.raises(calibrated.BenchError, match=tmp_path.name):
        calibrated.post("exit 3", tmp_path)
