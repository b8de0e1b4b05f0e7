# ==============================================================================
# test_analysis_noise.py : SSB noise figure estimate
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from analysis import noise
from analysis.noise import BOLTZMANN, density_at, nf_ssb_db
from analysis.waveform import AnalysisError, read, write

CASES = Path(__file__).resolve().parent / "cases" / "analysis"

# Output noise of a noiseless stage of gain 2 on a 50 ohm source at 290 K
GAIN   = 2.0
SOURCE = GAIN ** 2 * 4 * BOLTZMANN * 290 * 50


def run(capsys, *arguments):
    status = noise.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------

def test_noiseless_stage_is_0_db():
    assert nf_ssb_db([(1.0, SOURCE)], GAIN) == pytest.approx(0.0, abs=1e-9)


def test_states_average_as_power():
    # Averaging the root densities instead would give 2.71 dB
    assert nf_ssb_db([(0.5, SOURCE), (0.5, 3 * SOURCE)], GAIN) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_weights_follow_their_states():
    assert nf_ssb_db([(0.9, SOURCE), (0.1, 11 * SOURCE)], GAIN) == pytest.approx(3.0103, abs=1e-4)
    assert nf_ssb_db([(0.1, SOURCE), (0.9, 11 * SOURCE)], GAIN) == pytest.approx(10 * math.log10(10), abs=1e-9)


def test_source_temperature_and_resistance():
    assert nf_ssb_db([(1.0, SOURCE)], GAIN, temperature=300) == pytest.approx(10 * math.log10(290 / 300))
    assert nf_ssb_db([(1.0, SOURCE)], GAIN, source_resistance=100) == pytest.approx(-10 * math.log10(2))


def test_command_from_values(capsys):
    status, out, err = run(capsys, "--state", 0.5, SOURCE, "--state", 0.5, 3 * SOURCE, "--gain", GAIN)
    assert status == 0, err
    name, value = out.split(" = ")
    assert name == "nf_ssb_db"
    assert float(value) == pytest.approx(3.0103, abs=1e-4)


def test_command_from_noise_tables(capsys):
    # States p and n hold 1x and the crossing 11x the source noise, in V/sqrt(Hz)
    status, out, err = run(capsys, "--gain", GAIN, "--freq", 100e6, "--units", "V/rtHz",
                           "--state", 0.45, CASES / "noise_state_p.txt",
                           "--state", 0.45, CASES / "noise_state_n.txt",
                           "--state", 0.10, CASES / "noise_state_cross.txt")
    assert status == 0, err
    assert out == "nf_ssb_db = 3.0103\n"


def test_log_log_interpolation(tmp_path):
    frequency = 1e6 * 10 ** (np.arange(31) / 10)
    write(tmp_path / "flicker.txt", ["frequency", "onoise_spectrum"], [frequency, np.sqrt(1e-12 / frequency)])
    table = read(tmp_path / "flicker.txt")
    assert density_at(table, "onoise_spectrum", 150e6, "V/rtHz") == pytest.approx(1e-12 / 150e6, rel=1e-6)
    assert density_at(table, "onoise_spectrum", 150e6, "V^2/Hz") == pytest.approx(math.sqrt(1e-12 / 150e6), rel=1e-6)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("states, message", [
    ([(0.5, SOURCE), (0.4, SOURCE)],           "sum to 0.9"),
    ([(0.5, SOURCE), (0.5 + 2e-6, SOURCE)],    "not 1"),
    ([(1.2, SOURCE), (-0.2, SOURCE)],          "negative"),
    ([(0.5, SOURCE), (0.5, 0.0)],              "not positive"),
    ([(0.5, SOURCE), (0.5, -SOURCE)],          "not positive"),
    ([],                                       "no switch state"),
])
def test_refused_states(states, message):
    with pytest.raises(AnalysisError, match=message):
        nf_ssb_db(states, GAIN)


@pytest.mark.parametrize("gain", [0.0, -2.0])
def test_refused_gain(gain):
    with pytest.raises(AnalysisError, match="not positive"):
        nf_ssb_db([(1.0, SOURCE)], gain)


def test_table_needs_units(capsys):
    status, out, err = run(capsys, "--gain", GAIN, "--freq", 100e6, "--state", 1, CASES / "noise_state_p.txt")
    assert status == 1
    assert out == ""
    assert err.startswith("error: a .noise table needs --freq and --units")


def test_frequency_outside_table(capsys):
    status, out, err = run(capsys, "--gain", GAIN, "--freq", 2e9, "--units", "V/rtHz",
                           "--state", 1, CASES / "noise_state_p.txt")
    assert status == 1
    assert "outside" in err


def test_transient_is_not_a_noise_table(capsys):
    status, out, err = run(capsys, "--gain", GAIN, "--freq", 100e6, "--units", "V/rtHz",
                           "--state", 1, CASES / "tran_tone.txt")
    assert status == 1
    assert "not a .noise table" in err


# ------------------------------------------------------------------------------
# Generators ahead of the switches, weighted at RF
# ------------------------------------------------------------------------------

M1_CHANNEL = "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8.id"
BEFORE     = ["onoise.m.xdut.xcore.xgm.", "onoise_r.xdut.xcore.xgm.", "onoise_rrf"]


def split_tables():
    return read(CASES / "noise_split_if.txt"), read(CASES / "noise_split_rf.txt")


def test_repeated_scale_column_is_dropped():
    at_if, _ = split_tables()
    assert at_if.names[:2] == ["frequency", "onoise_spectrum"]


def test_device_totals_leave_out_their_parts():
    at_if, _ = split_tables()
    totals = noise.device_totals(at_if)
    assert "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8" in totals
    assert M1_CHANNEL not in totals
    assert "onoise_r.xdut.xcore.xgm.xrb.rbody_thermal" not in totals


def test_state_density_of_a_known_case():
    # In 1e-18 V^2/Hz: total 30, ahead 9 + 4 + 1 = 14, M1 channel 4 at IF,
    # ahead over M1 channel at RF 1.26, so 30 - 14 + 4 * 1.26 = 21.04.
    at_if, at_rf = split_tables()
    density = noise.state_density(at_if, at_rf, 1e8, 1.9e9, "V/rtHz", BEFORE, M1_CHANNEL)
    assert density == pytest.approx(21.04e-18, rel=1e-6)


def test_state_density_fails_on_an_unknown_prefix():
    at_if, at_rf = split_tables()
    with pytest.raises(AnalysisError):
        noise.state_density(at_if, at_rf, 1e8, 1.9e9, "V/rtHz", ["onoise.m.xdut.xnone."], M1_CHANNEL)


def test_state_density_fails_on_a_missing_reference():
    at_if, at_rf = split_tables()
    with pytest.raises(AnalysisError):
        noise.state_density(at_if, at_rf, 1e8, 1.9e9, "V/rtHz", BEFORE, "onoise.m.xdut.xnone.id")


def test_split_state_command(capsys):
    gain = math.sqrt(21.04e-18 / (4 * BOLTZMANN * 290 * 50))
    status, out, _ = run(capsys, "--split-state", "1", CASES / "noise_split_if.txt", CASES / "noise_split_rf.txt",
                         "--freq", "1e8", "--rf-freq", "1.9e9", "--units", "V/rtHz", "--gain", gain,
                         "--reference", M1_CHANNEL, *[word for prefix in BEFORE for word in ("--before", prefix)])
    assert status == 0
    assert float(out.split()[2]) == pytest.approx(0.0, abs=1e-6)


def test_split_state_command_needs_its_settings(capsys):
    status, _, err = run(capsys, "--split-state", "1", CASES / "noise_split_if.txt", CASES / "noise_split_rf.txt",
                         "--freq", "1e8", "--units", "V/rtHz", "--gain", "1")
    assert status == 1 and err.startswith("error:")
