# ==============================================================================
# test_analysis_settling.py : wake time from the IF envelope
# ==============================================================================

import math

import numpy as np
import pytest

from analysis import settling
from analysis.waveform import write

STEP   = 50e-12
IF     = 100e6
PERIOD = 1 / IF
ENABLE = 300e-9
TAU    = 20e-9

# Time after enable at which each envelope crosses into the 1 dB band
RISING_CROSSING  = -TAU * math.log(1 - 10 ** (-1 / 20))
FALLING_CROSSING = TAU * math.log(2 / (10 ** (1 / 20) - 1))


def envelope_file(path, envelope):
    time = np.arange(20001) * STEP
    signal = envelope(time) * np.sin(2 * np.pi * IF * time + 0.3)
    write(path, ["time", "v(if_p)", "v(if_n)", "v(en)"],
          [time, 1.4 + signal / 2, 1.4 - signal / 2, np.where(time >= ENABLE, 1.8, 0.0)])
    return path


def after_enable(time):
    return np.clip((time - ENABLE) / TAU, 0, None)


def rising(time):
    return np.where(time >= ENABLE, 0.05 * (1 - np.exp(-after_enable(time))), 0.0)


def falling(time):
    return np.where(time >= ENABLE, 0.05 * (1 + 2 * np.exp(-after_enable(time))), 0.0)


def run(capsys, path, *extra):
    status = settling.main([str(path), "--signal", "v(if_p)-v(if_n)", "--freq", "100e6", "--enable", "300e-9",
                            "--final-from", "900e-9", "--final-to", "1000e-9", *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def wake_ns(capsys, path, *extra):
    status, out, err = run(capsys, path, *extra)
    assert status == 0, err
    name, value = out.split(" = ")
    assert name == "wake_ns"
    return float(value) * 1e-9


# ------------------------------------------------------------------------------
# Known envelopes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("envelope, crossing", [(rising, RISING_CROSSING), (falling, FALLING_CROSSING)])
def test_sliding_window_within_one_period(capsys, tmp_path, envelope, crossing):
    wake = wake_ns(capsys, envelope_file(tmp_path / "wake.txt", envelope))
    assert crossing <= wake <= crossing + PERIOD


@pytest.mark.parametrize("envelope, crossing", [(rising, RISING_CROSSING), (falling, FALLING_CROSSING)])
def test_consecutive_windows(capsys, tmp_path, envelope, crossing):
    wake = wake_ns(capsys, envelope_file(tmp_path / "wake.txt", envelope), "--stride", "1")
    assert crossing <= wake <= crossing + 2 * PERIOD


def test_dip_after_entering_the_band(capsys, tmp_path):
    def dipping(time):
        dip = (time >= ENABLE + 150e-9) & (time < ENABLE + 170e-9)
        return np.where(dip, 0.5, 1.0) * rising(time)

    wake = wake_ns(capsys, envelope_file(tmp_path / "wake.txt", dipping))
    assert 170e-9 <= wake <= 170e-9 + PERIOD


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_never_settles(capsys, tmp_path):
    def beating(time):
        return np.where(time >= ENABLE, 0.05 * (1 + 0.5 * np.sin(2 * np.pi * 20e6 * time)), 0.0)

    status, out, err = run(capsys, envelope_file(tmp_path / "beating.txt", beating))
    assert status == 1
    assert out == ""
    assert err.startswith("error: amplitude never settles")


def test_final_window_outside_data(capsys, tmp_path):
    path = envelope_file(tmp_path / "wake.txt", rising)
    status = settling.main([str(path), "--signal", "v(if_p)-v(if_n)", "--freq", "100e6", "--enable", "300e-9",
                            "--final-from", "950e-9", "--final-to", "1050e-9"])
    captured = capsys.readouterr()
    assert status == 1
    assert "not inside the data" in captured.err


def test_final_window_before_enable(capsys, tmp_path):
    path = envelope_file(tmp_path / "wake.txt", rising)
    status = settling.main([str(path), "--signal", "v(if_p)-v(if_n)", "--freq", "100e6", "--enable", "300e-9",
                            "--final-from", "100e-9", "--final-to", "200e-9"])
    assert status == 1
    assert capsys.readouterr().err.startswith("error: the final window must lie after enable")


def test_settles_only_inside_the_final_window(capsys, tmp_path):
    def late(time):
        return np.where(time >= 950e-9, 0.05, 0.02 * (time >= ENABLE))

    status, out, err = run(capsys, envelope_file(tmp_path / "late.txt", late))
    assert status == 1
    assert err.startswith("error: amplitude never settles")
