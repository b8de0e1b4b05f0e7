# ==============================================================================
# test_curves_port_sweep.py : figures of the port sweep
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "curves"))

import port_sweep  # noqa: E402
from analysis.waveform import AnalysisError, read, write  # noqa: E402

STEP  = 10e-12
GAMMA = 0.12 * cmath.exp(-1.1j)


def tones_file(path, f_rf, gain_db=6.0, gamma=GAMMA, lo_differential=0.11, lo_common=0.004):
    """100 ns of a run at f_rf with a known gain, reflection and LO feedthrough."""
    time = np.arange(10001) * STEP
    f_if = f_rf - port_sweep.F_LO
    emf = 6.3e-3 * np.cos(2 * np.pi * f_rf * time + 0.5)
    port = (abs(1 + gamma) / 2 * 6.3e-3 * np.cos(2 * np.pi * f_rf * time + 0.5 + cmath.phase(1 + gamma))
            + 2e-3 * np.sin(2 * np.pi * port_sweep.F_LO * time))
    gate = 0.8 + 2e-3 * np.cos(2 * np.pi * f_rf * time - 0.2)
    wanted = 2e-3 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * f_if * time + 0.9)
    differential = wanted + lo_differential * np.sin(2 * np.pi * port_sweep.F_LO * time)
    common = 1.4 + lo_common * np.cos(2 * np.pi * port_sweep.F_LO * time + 0.3)
    write(path, ["time", "v(if_p)", "v(if_n)", "v(xdut.gate)", "v(rf)", "v(rf_source)"],
          [time, common + differential / 2, common - differential / 2, gate, port, emf])
    return read(path)


def points(gains, losses=None):
    losses = losses or {}
    return {f_rf: dict(gain_db=gains.get(f_rf, 6.0), return_loss_db=losses.get(f_rf, 20.0),
                       lo_differential_mv=110.0 + f_rf / 1e9, lo_common_mv=4.0)
            for f_rf in port_sweep.frequencies()}


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f_rf", [1.85e9, 1.875e9, 2.0e9])
def test_run_with_known_tones(tmp_path, f_rf):
    found = port_sweep.measure(tones_file(tmp_path / "port_tones.txt", f_rf), f_rf)
    assert found["gain_db"] == pytest.approx(6.0, abs=1e-3)
    assert found["gamma"] == pytest.approx(GAMMA, abs=1e-4)
    assert found["return_loss_db"] == pytest.approx(-20 * math.log10(0.12), abs=0.01)
    assert found["lo_differential_mv"] == pytest.approx(110.0, abs=0.01)
    assert found["lo_common_mv"] == pytest.approx(4.0, abs=0.01)


def test_run_without_the_source_node_fails(tmp_path):
    path = tmp_path / "port_tones.txt"
    waveform = tones_file(path, 1.9e9)
    write(path, waveform.names[:-1], [waveform.column(name) for name in waveform.names[:-1]])
    with pytest.raises(AnalysisError, match="v\\(rf_source\\)"):
        port_sweep.measure(read(path), 1.9e9)


def test_names_of_the_figures():
    assert port_sweep.run_name(1.875e9) == "rf_1875mhz"
    assert port_sweep.gain_name(1.95e9) == "gain_150mhz_db"
    assert port_sweep.return_loss_name(1.925e9) == "return_loss_1925mhz_db"
    assert port_sweep.frequencies() == [1.85e9, 1.875e9, 1.9e9, 1.925e9, 1.95e9, 2.0e9]


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_sweep_figures():
    found = port_sweep.port_figures(points({1.85e9: 6.2, 2.0e9: 5.4}, {1.875e9: 17.5, 1.95e9: 19.0}))
    assert found["gain_50mhz_db"] == 6.2 and found["gain_200mhz_db"] == 5.4
    assert found["return_loss_1875mhz_db"] == 17.5
    assert found["worst_return_loss_db"] == 17.5 and found["worst_return_loss_mhz"] == 1875
    assert found["lo_feedthrough_differential_mv"] == pytest.approx(111.9)
    assert "return_loss_2000mhz_db" not in found and "gain_75mhz_db" not in found


def test_sweep_missing_a_frequency_fails():
    partial = points({})
    del partial[1.925e9]
    with pytest.raises(AnalysisError, match="1925"):
        port_sweep.port_figures(partial)


def test_pole_of_the_sweep():
    pole = 400e6
    gains = {f_rf: 6.0 - 10 * math.log10(1 + ((f_rf - port_sweep.F_LO) / pole) ** 2) for f_rf in port_sweep.RF_GAIN}
    found = port_sweep.pole_figures(gains)
    assert found["flat_gain_db"] == pytest.approx(6.0, abs=1e-9)
    assert found["pole_mhz"] == pytest.approx(400.0, rel=1e-9)
    assert found["if_1db_mhz"] == pytest.approx(400.0 * math.sqrt(10 ** 0.1 - 1), rel=1e-9)
    assert found["fit_error_db"] < 1e-9
