# ==============================================================================
# test_analysis_intercept.py : two-tone IIP3
# ==============================================================================

import math

import numpy as np
import pytest

from analysis import intercept
from analysis.intercept import iip3_dbm
from analysis.waveform import AnalysisError, write

STEP = 50e-12
F1   = 100e6
F2   = 110e6
LOW  = 90e6
HIGH = 120e6


def two_tone_file(path, low_product, high_product):
    time = np.arange(4001) * STEP
    signal = (0.1 * np.cos(2 * np.pi * F1 * time) + 0.1 * np.cos(2 * np.pi * F2 * time + 0.5)
              + low_product * np.cos(2 * np.pi * LOW * time + 1.0)
              + high_product * np.cos(2 * np.pi * HIGH * time - 2.0))
    write(path, ["time", "v(if_p)", "v(if_n)"], [time, 1.4 + signal / 2, 1.4 - signal / 2])
    return path


def figure(capsys, *arguments):
    status = intercept.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    name, value = captured.out.split(" = ")
    assert name == "iip3_dbm"
    return float(value)


# ------------------------------------------------------------------------------
# From amplitudes
# ------------------------------------------------------------------------------

def test_single_product():
    assert iip3_dbm(-30, 0.1, [1e-4]) == pytest.approx(-30 + 30)


@pytest.mark.parametrize("products", [[1e-4, 4e-4], [4e-4, 1e-4]])
def test_worse_sideband_in_both_orders(products):
    expected = -30 + 20 * math.log10(0.1 / 4e-4) / 2
    assert iip3_dbm(-30, 0.1, products) == pytest.approx(expected)


def test_command_from_amplitudes(capsys):
    value = figure(capsys, "--pin", "-30", "--fund", "0.1", "--im3", "4e-4", "--im3", "1e-4")
    assert value == pytest.approx(-30 + 20 * math.log10(0.1 / 4e-4) / 2, abs=1e-4)


def test_zero_product():
    with pytest.raises(AnalysisError, match="not positive"):
        iip3_dbm(-30, 0.1, [1e-4, 0.0])


# ------------------------------------------------------------------------------
# From a waveform
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low_product, high_product", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_waveform_sidebands_in_both_orders(capsys, tmp_path, low_product, high_product):
    path = two_tone_file(tmp_path / "two_tone.txt", low_product, high_product)
    value = figure(capsys, path, "--signal", "v(if_p)-v(if_n)", "--pin", "-20", "--from", "100e-9",
                   "--to", "200e-9", "--fund-freq", "100e6", "--im3-freq", "90e6", "--im3-freq", "120e6")
    assert value == pytest.approx(-20 + 20 * math.log10(0.1 / 5e-4) / 2, abs=1e-3)


def test_cubic_amplifier(capsys, tmp_path):
    """y = x - x^3 / 3: IM3 is 3/4 of x^3's coefficient times A^3, IIP3 A^2 = 4/3 * 3."""
    amplitude = 0.02
    time = np.arange(4001) * STEP
    drive = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    output = drive - drive ** 3 / 3
    write(tmp_path / "cubic.txt", ["time", "v(out)"], [time, output])

    pin = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    value = figure(capsys, tmp_path / "cubic.txt", "--signal", "v(out)", "--pin", pin, "--from", "100e-9",
                   "--to", "200e-9", "--fund-freq", "100e6", "--im3-freq", "90e6", "--im3-freq", "120e6")

    fundamental = amplitude - 9 / 4 * amplitude ** 3 / 3
    product = 3 / 4 * amplitude ** 3 / 3
    assert value == pytest.approx(pin + 20 * math.log10(fundamental / product) / 2, abs=1e-3)
    assert value == pytest.approx(10 * math.log10(4 / (2 * 50) / 1e-3), abs=0.02)


def test_partial_period_window(capsys, tmp_path):
    path = two_tone_file(tmp_path / "two_tone.txt", 2e-4, 5e-4)
    status = intercept.main([str(path), "--signal", "v(if_p)-v(if_n)", "--pin", "-20", "--from", "100e-9",
                             "--to", "150e-9", "--fund-freq", "100e6", "--im3-freq", "90e6"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "not a whole number" in captured.err


def test_amplitudes_and_waveform_together(capsys, tmp_path):
    path = two_tone_file(tmp_path / "two_tone.txt", 2e-4, 5e-4)
    status = intercept.main([str(path), "--pin", "-20", "--fund", "0.1", "--im3", "1e-4"])
    assert status == 1
    assert capsys.readouterr().err.startswith("error: ")
