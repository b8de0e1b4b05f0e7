# ==============================================================================
# test_doc_characteristics.py : datasheet table writer
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("numbers, index", [([4.5, 8.8], 1), ([8.8, 4.5], 0), ([3.2, 8.0], 0)])
def test_worst_is_nearest_either_limit(numbers, index):
    assert characteristics.worst({"min": 3, "max": 9}, numbers) == index


@pytest.mark.parametrize("numbers, index", [([99.6, 104.0], 0), ([104.0, 99.6], 1)])
def test_worst_of_a_lower_limit(numbers, index):
    assert characteristics.worst({"min": 30}, numbers) == index


@pytest.mark.parametrize("numbers, index", [([97.0, 117.0], 1), ([117.0, 97.0], 0)])
def test_worst_of_an_upper_limit(numbers, index):
    assert characteristics.worst({"max": 200}, numbers) == index


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_gives_min_typ_max_and_worst(tmp_path):
    path = values_file(tmp_path, "gain,tt,5.8,dB,schematic\ngain,ss_hot,4.9,dB,schematic\n"
                                 "gain,ss_cold,7.5,dB,schematic\n")
    rows = {"gain": {"name": "gain", "figure": "gain.gain_db", "min": 3, "max": 9}}
    line = characteristics.table(rows, characteristics.read_values(path)).splitlines()[2]
    assert line == "| gain | 3 to 9 | 4.9 | 5.8 | 7.5 | dB | ss_cold | extracted analog level |"


def test_sampled_typ_is_the_mean_of_tt_samples(tmp_path):
    path = values_file(tmp_path, "drop,tt sample 1,196,mV,schematic\ndrop,tt sample 2,204,mV,schematic\n")
    rows = {"drop": {"name": "drop", "figure": "calibration.drop_mv", "min": 160, "max": 240, "samples": 2}}
    line = characteristics.table(rows, characteristics.read_values(path)).splitlines()[2]
    assert "| 196 | 200 | 204 |" in line


def test_samples_name_a_single_corner(tmp_path):
    path = values_file(tmp_path, "offset,tt sample 1,-3,mV,layout\noffset,tt sample 2,4,mV,layout\n")
    row = {"name": "offset", "figure": "comparator.trip_mv", "max": 8, "samples": 2}
    every = characteristics.table({"offset": row}, characteristics.read_values(path)).splitlines()[2]
    one = characteristics.table({"offset": row | {"corners": ["tt"]}},
                                characteristics.read_values(path)).splitlines()[2]
    assert every.endswith(", 2 samples a corner |")
    assert one.endswith(", 2 samples at tt |")


def test_row_without_a_value_fails(tmp_path):
    path = values_file(tmp_path, "gain,tt,5.8,dB,schematic\n")
    rows = {"wake": {"name": "wake", "figure": "wake.wake_ns", "max": 200}}
    with pytest.raises(characteristics.TableError):
        characteristics.table(rows, characteristics.read_values(path))


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(tmp_path / "absent.csv")
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(values_file(tmp_path, "gain,tt,high,dB,schematic\n"))
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(values_file(tmp_path, ""))
