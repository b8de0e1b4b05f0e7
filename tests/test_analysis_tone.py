# ==============================================================================
# test_analysis_tone.py : single-bin tone and gain
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from analysis import tone as tone_tool
from analysis.tone import tone, tone_ratio
from analysis.waveform import AnalysisError, read, write

CASES = Path(__file__).resolve().parent / "cases" / "analysis"

STEP = 5e-12
IF   = 100e6
LO   = 1.8e9
RF   = 1.9e9


@pytest.fixture(scope="module")
def mixer_waveform(tmp_path_factory):
    """200 ns at 5 ps: 0.123 V at IF with LO and RF feedthrough, and 10 mV at the gate."""
    time = np.arange(40001) * STEP
    wanted = 0.123 * np.cos(2 * np.pi * IF * time - 0.4)
    feedthrough = 0.05 * np.sin(2 * np.pi * LO * time) + 0.02 * np.cos(2 * np.pi * RF * time)
    gate = 0.8 + 0.010 * np.cos(2 * np.pi * RF * time + 1.1)
    path = tmp_path_factory.mktemp("tone") / "mixer.txt"
    write(path, ["time", "v(if_p)", "v(if_n)", "v(g)"],
          [time, 1.4 + wanted / 2 + feedthrough, 1.4 - wanted / 2 + feedthrough, gate])
    return path


def figures(capsys, *arguments):
    assert tone_tool.main([str(argument) for argument in arguments]) == 0
    output = capsys.readouterr().out.split()
    assert len(output) == 3 and output[1] == "="
    return output[0], float(output[2])


# ------------------------------------------------------------------------------
# Amplitude and phase
# ------------------------------------------------------------------------------

def test_typed_tone():
    waveform = read(CASES / "tran_tone.txt")
    amplitude, phase = tone(waveform, "v(if_p)-v(if_n)", IF, 0, 20e-9)
    assert amplitude == pytest.approx(0.123, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-4)

    amplitude, phase = tone(waveform, "v(if_n)-v(if_p)", IF, 0, 20e-9)
    assert amplitude == pytest.approx(0.123, rel=1e-3)
    assert phase == pytest.approx(0.7 - math.pi, abs=1e-4)


def test_tone_among_feedthrough(mixer_waveform):
    waveform = read(mixer_waveform)
    amplitude, phase = tone(waveform, "v(if_p)-v(if_n)", IF, 90e-9, 190e-9)
    assert amplitude == pytest.approx(0.123, rel=1e-3)
    assert phase == pytest.approx(-0.4, abs=1e-4)


def test_command_amplitude(capsys, mixer_waveform):
    name, value = figures(capsys, mixer_waveform, "--signal", "v(if_p)-v(if_n)", "--freq", "100e6",
                          "--from", "90e-9", "--to", "190e-9", "--name", "if_amp")
    assert name == "if_amp"
    assert value == pytest.approx(0.123, rel=1e-3)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_gain_and_its_sign(capsys, mixer_waveform):
    expected = 20 * math.log10(0.123 / 0.010)
    name, value = figures(capsys, mixer_waveform, "--signal", "v(if_p)-v(if_n)", "--freq", "100e6",
                          "--ref", "v(g)", "--ref-freq", "1.9e9", "--from", "90e-9", "--to", "190e-9")
    assert name == "gain_db"
    assert value == pytest.approx(expected, abs=0.01)

    name, value = figures(capsys, mixer_waveform, "--signal", "v(g)", "--freq", "1.9e9",
                          "--ref", "v(if_p)-v(if_n)", "--ref-freq", "100e6", "--from", "90e-9", "--to", "190e-9")
    assert value == pytest.approx(-expected, abs=0.01)


# ------------------------------------------------------------------------------
# Complex ratio
# ------------------------------------------------------------------------------

def test_complex_ratio_keeps_magnitude_and_phase(tmp_path):
    # the port lags the source by 0.3 rad at 0.4 of its amplitude, beside a larger LO tone
    time = np.arange(8001) * STEP
    source = 0.02 * np.cos(2 * np.pi * RF * time + 1.0)
    port = 0.008 * np.cos(2 * np.pi * RF * time + 0.7) + 0.05 * np.sin(2 * np.pi * LO * time)
    path = tmp_path / "port.txt"
    write(path, ["time", "v(rf)", "v(rf_source)"], [time, port, source])
    waveform = read(path)

    ratio = tone_ratio(waveform, "v(rf)", "v(rf_source)", RF, 0, 40e-9)
    assert ratio == pytest.approx(0.4 * np.exp(-0.3j), abs=1e-6)
    inverse = tone_ratio(waveform, "v(rf_source)", "v(rf)", RF, 0, 40e-9)
    assert inverse == pytest.approx(2.5 * np.exp(0.3j), abs=1e-5)


def test_complex_ratio_over_a_silent_reference(tmp_path):
    time = np.arange(8001) * STEP
    path = tmp_path / "silent.txt"
    write(path, ["time", "v(rf)", "v(rf_source)"], [time, 0.01 * np.cos(2 * np.pi * RF * time), 0 * time])
    with pytest.raises(AnalysisError, match="reference tone is zero"):
        tone_ratio(read(path), "v(rf)", "v(rf_source)", RF, 0, 40e-9)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stop", [185e-9, 190.05e-9])
def test_window_of_partial_periods(mixer_waveform, stop):
    with pytest.raises(AnalysisError, match="not a whole number"):
        tone(read(mixer_waveform), "v(if_p)-v(if_n)", IF, 90e-9, stop)


def test_window_outside_data(mixer_waveform):
    with pytest.raises(AnalysisError, match="not inside the data"):
        tone(read(mixer_waveform), "v(if_p)-v(if_n)", IF, 150e-9, 250e-9)


def test_tone_above_nyquist():
    with pytest.raises(AnalysisError, match="Nyquist"):
        tone(read(CASES / "tran_tone.txt"), "v(if_p)", 1e9, 0, 20e-9)


def test_zero_reference(capsys):
    status = tone_tool.main([str(CASES / "tran_tone.txt"), "--signal", "v(if_p)", "--freq", "100e6",
                             "--ref", "v(if_p)-v(if_p)", "--from", "0", "--to", "20e-9"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith("error: reference tone is zero")


# ------------------------------------------------------------------------------
# Isolation
# ------------------------------------------------------------------------------

def test_isolation_of_a_known_leak():
    # 0.1 V peak into 50 ohm is 0.1 mW, -10 dBm, so 0 dBm sits 10 dB above it.
    assert tone_tool.isolation_db(0.1, 50, 0) == pytest.approx(10.0, abs=1e-9)
    # A leak twice as large is 6.02 dB less isolation, never more.
    assert tone_tool.isolation_db(0.2, 50, 0) == pytest.approx(10.0 - 20 * math.log10(2), abs=1e-9)


def test_isolation_from_the_command(tmp_path, capsys):
    time = np.arange(4001) * STEP
    path = tmp_path / "leak.txt"
    write(path, ["time", "v(rf)"], [time, 0.1 * np.sin(2 * np.pi * LO * time)])
    name, value = figures(capsys, path, "--signal", "v(rf)", "--freq", LO, "--from", 0, "--to", 20e-9,
                          "--below-dbm", 0, "--name", "lo_rf_db")
    assert name == "lo_rf_db"
    assert value == pytest.approx(10.0, abs=0.01)


def test_isolation_rejects_a_silent_port():
    with pytest.raises(AnalysisError):
        tone_tool.isolation_db(0.0, 50, 0)
