# ==============================================================================
# test_analysis_power.py : average supply power
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from analysis import power
from analysis.power import supply_power
from analysis.waveform import AnalysisError, read, write

CASES = Path(__file__).resolve().parent / "cases" / "analysis"


def run(capsys, *arguments):
    status = power.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_typed_supply(capsys):
    # i(vdd) is -2.2 mA with a 0.1 mA ripple at IF, into a 1.8 V supply
    status, out, err = run(capsys, CASES / "tran_tone.txt", "--current", "i(vdd)", "--voltage", "1.8",
                           "--from", "0", "--to", "20e-9")
    assert status == 0, err
    assert out == "active_mw = 3.96\n"


def test_supply_voltage_column(tmp_path):
    time = np.arange(101) * 1e-9
    voltage = np.where(time < 50e-9, 1.8, 1.6)
    current = np.where(time < 50e-9, -1e-3, -2e-3)
    write(tmp_path / "supply.txt", ["time", "v(vdd)", "i(vdd)"], [time, voltage, current])
    waveform = read(tmp_path / "supply.txt")
    assert supply_power(waveform, "i(vdd)", "v(vdd)", 0, 100e-9) == pytest.approx((1.8e-3 + 3.2e-3) / 2)
    assert supply_power(waveform, "i(vdd)", 1.8, 50e-9, 100e-9) == pytest.approx(3.6e-3)


def test_two_supplies_add(tmp_path):
    time = np.arange(11) * 1e-9
    write(tmp_path / "supplies.txt", ["time", "i(vdda)", "i(vddd)"],
          [time, np.full(11, -2e-3), np.full(11, -0.5e-3)])
    waveform = read(tmp_path / "supplies.txt")
    assert supply_power(waveform, "i(vdda)+i(vddd)", 1.8, 0, 10e-9) == pytest.approx(4.5e-3)


def test_absorbing_supply_is_refused(capsys):
    status, out, err = run(capsys, CASES / "tran_tone.txt", "--current=-i(vdd)", "--voltage", "1.8",
                           "--from", "0", "--to", "20e-9")
    assert status == 1
    assert out == ""
    assert err.startswith("error: supply delivers -3.96")


def test_missing_current_column():
    with pytest.raises(AnalysisError, match=r"no column 'i\(vdd1\)'"):
        supply_power(read(CASES / "tran_tone.txt"), "i(vdd1)", 1.8, 0, 20e-9)


def test_window_outside_data():
    with pytest.raises(AnalysisError, match="not inside the data"):
        supply_power(read(CASES / "tran_tone.txt"), "i(vdd)", 1.8, 0, 30e-9)
