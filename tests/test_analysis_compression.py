# ==============================================================================
# test_analysis_compression.py : input P1dB from a power staircase
# ==============================================================================

import math

import numpy as np
import pytest

from analysis import compression
from analysis.compression import input_p1db, staircase
from analysis.waveform import AnalysisError, write

STEP     = 50e-12
DURATION = 30e-9
WINDOW   = 20e-9
IF       = 100e6
RF       = 1.9e9

# Output tone is SATURATION * tanh(GAIN * v_in / SATURATION) at IF, so the
# small-signal gain is 20 log10(1.5) and P1dB sits near -10.4 dBm.
SATURATION = 0.2
GAIN       = 1.5


def fundamental(drive):
    """First Fourier coefficient of tanh(drive sin x), by quadrature."""
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle))


def analytic_p1db():
    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if fundamental(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    amplitude = low * SATURATION / GAIN
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def staircase_file(path, levels):
    time = np.arange(int(round(len(levels) * DURATION / STEP)) + 1) * STEP
    step = np.minimum((time // DURATION).astype(int), len(levels) - 1)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(levels)[step] / 10))
    gate = amplitude * np.cos(2 * np.pi * RF * time)
    output = SATURATION * np.tanh(GAIN * amplitude * np.sin(2 * np.pi * IF * time) / SATURATION)
    write(path, ["time", "v(g)", "v(if_p)", "v(if_n)"], [time, gate, 1.4 + output / 2, 1.4 - output / 2])
    return path


def run(capsys, path, steps, *extra):
    status = compression.main([str(path), "--signal", "v(if_p)-v(if_n)", "--freq", "100e6",
                               "--start-dbm", "-30", "--step-db", "1", "--steps", str(steps),
                               "--from", "0", "--duration", "30e-9", "--window", "20e-9", *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def p1db_of(out):
    name, value = out.split(" = ")
    assert name == "p1db_dbm"
    return float(value)


@pytest.fixture(scope="module")
def full_sweep(tmp_path_factory):
    return staircase_file(tmp_path_factory.mktemp("compression") / "sweep.txt", staircase(-30, 1, 31))


# 2 dB steps from -26 to -14 dBm, 1 dB steps around the tanh knee
COARSE = ["--coarse-db", "2", "--coarse-first", "3", "--coarse-count", "7"]


@pytest.fixture(scope="module")
def coarse_sweep(tmp_path_factory):
    return staircase_file(tmp_path_factory.mktemp("compression") / "coarse.txt", staircase(-30, 1, 24, 2, 3, 7))


# ------------------------------------------------------------------------------
# Known model
# ------------------------------------------------------------------------------

def test_tanh_model_with_reference(capsys, full_sweep):
    status, out, err = run(capsys, full_sweep, 31, "--ref", "v(g)", "--ref-freq", "1.9e9", "--gain-name")
    assert status == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines) == ["p1db_dbm", "gain_ss_db"]
    assert float(lines["p1db_dbm"]) == pytest.approx(analytic_p1db(), abs=0.1)
    assert float(lines["gain_ss_db"]) == pytest.approx(20 * math.log10(GAIN), abs=0.05)


def test_tanh_model_without_reference(capsys, full_sweep):
    status, out, err = run(capsys, full_sweep, 31)
    assert status == 0, err
    name, value = out.split(" = ")
    assert name == "p1db_dbm"
    assert float(value) == pytest.approx(analytic_p1db(), abs=0.1)


def test_coarse_band_reads_the_full_sweep_p1db(capsys, full_sweep, coarse_sweep):
    status, out, err = run(capsys, full_sweep, 31)
    assert status == 0, err
    full = p1db_of(out)
    status, out, err = run(capsys, coarse_sweep, 24, *COARSE)
    assert status == 0, err
    assert p1db_of(out) == pytest.approx(full, abs=1e-6)
    assert p1db_of(out) == pytest.approx(analytic_p1db(), abs=0.1)


def test_knee_on_a_coarse_step_is_refused(capsys, tmp_path):
    # 2 dB steps up to -6 dBm put the tanh knee near -10.4 dBm on one
    path = staircase_file(tmp_path / "late.txt", staircase(-30, 1, 21, 2, 3, 12))
    status, out, err = run(capsys, path, 21, "--coarse-db", "2", "--coarse-first", "3", "--coarse-count", "12")
    assert status == 1
    assert out == ""
    assert "on a coarse step" in err


def test_staircase_that_never_compresses(capsys, tmp_path):
    path = staircase_file(tmp_path / "short.txt", staircase(-30, 1, 12))
    status, out, err = run(capsys, path, 12)
    assert status == 1
    assert out == ""
    assert err.startswith("error: the staircase never compressed")


def test_steps_beyond_the_data(capsys, tmp_path):
    path = staircase_file(tmp_path / "short.txt", staircase(-30, 1, 12))
    status, out, err = run(capsys, path, 31)
    assert status == 1
    assert "not inside the data" in err


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

def test_interpolates_between_the_steps_around_the_crossing():
    levels = [-5, -4, -3, -2, -1, 0]
    p1db, small_signal = input_p1db(levels, [10, 10, 10, 9.5, 8.5, 7.0])
    assert small_signal == pytest.approx(10)
    assert p1db == pytest.approx(-1.5)


def test_takes_the_first_crossing():
    levels = [-5, -4, -3, -2, -1, 0]
    p1db, _ = input_p1db(levels, [10, 10, 10, 8.8, 9.5, 7.0])
    assert p1db == pytest.approx(-3 + 1 / 1.2)


def test_crossing_inside_the_small_signal_steps():
    with pytest.raises(AnalysisError, match="starts too high"):
        input_p1db([-5, -4, -3, -2], [10, 10, 8.5, 8])


def test_falling_staircase_is_refused():
    with pytest.raises(AnalysisError, match="must be positive"):
        staircase(0, -1, 31)


# ------------------------------------------------------------------------------
# Coarse band
# ------------------------------------------------------------------------------

def test_coarse_band_levels():
    # the staircase of the compression bench
    expected = [-30, -29, -28, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0]
    assert staircase(-30, 1, 21, 2, 3, 10).tolist() == expected


def test_without_a_coarse_band_the_steps_are_equal():
    assert staircase(-30, 1, 31).tolist() == list(range(-30, 1))


@pytest.mark.parametrize("first, count", [(0, 3), (3, 0), (15, 10)])
def test_coarse_band_outside_the_staircase_is_refused(first, count):
    with pytest.raises(AnalysisError, match="do not lie inside"):
        staircase(-30, 1, 21, 2, first, count)


def test_crossing_between_fine_steps_is_kept():
    levels = [-30, -29, -28, -26, -24, -23, -22]
    p1db, _ = input_p1db(levels, [10, 10, 10, 10, 9.5, 8.5, 7.0], finest_db=1)
    assert p1db == pytest.approx(-23.5)


def test_crossing_on_a_coarse_step_is_refused():
    levels = [-30, -29, -28, -26, -24, -23]
    with pytest.raises(AnalysisError, match="on a coarse step"):
        input_p1db(levels, [10, 10, 10, 9.5, 8.5, 7.0], finest_db=1)
