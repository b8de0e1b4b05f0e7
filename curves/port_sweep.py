#!/usr/bin/env python3
# ==============================================================================
# port_sweep.py : gain against IF, RF return loss and LO feedthrough
# ==============================================================================
"""Calibrate once, then run bench/port_tones.sp at the stored code at each RF
frequency, each in its own folder, and print the gain against IF with its
single-pole fit, the RF port's return loss and the LO feedthrough."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import calibrated  # noqa: E402
from analysis.pole import drop_frequency, pole_gain_db, single_pole  # noqa: E402
from analysis.reflection import reflection, return_loss_db, worst_return_loss  # noqa: E402
from analysis.tone import gain_db, tone, tone_ratio  # noqa: E402
from analysis.waveform import AnalysisError, read  # noqa: E402
from calibrated import BenchError  # noqa: E402

DECK  = ROOT / "bench" / "port_tones.sp"
TONES = "port_tones.txt"

F_LO       = 1.8e9
RF_GAIN    = (1.85e9, 1.9e9, 1.95e9, 2.0e9)
RF_BAND    = (1.85e9, 1.875e9, 1.9e9, 1.925e9, 1.95e9)
RF_NOMINAL = 1.9e9
WINDOW     = (60e-9, 100e-9)
DROP_DB    = 1.0


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def megahertz(frequency):
    return f"{frequency / 1e6:g}"


def run_name(f_rf):
    return f"rf_{megahertz(f_rf)}mhz"


def gain_name(f_rf):
    return f"gain_{megahertz(f_rf - F_LO)}mhz_db"


def return_loss_name(f_rf):
    return f"return_loss_{megahertz(f_rf)}mhz_db"


def frequencies():
    return sorted(set(RF_GAIN) | set(RF_BAND))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure(waveform, f_rf):
    """Gain, reflection and LO feedthrough of one run at f_rf."""
    start, stop = WINDOW
    f_if = f_rf - F_LO
    differential = waveform.signal("v(if_p)-v(if_n)")
    common = (waveform.column("v(if_p)") + waveform.column("v(if_n)")) / 2

    # The source node carries the EMF, since the 50 ohm sits between it and rf.
    gamma = reflection(tone_ratio(waveform, "v(rf)", "v(rf_source)", f_rf, start, stop))
    return dict(
        gain_db=gain_db(tone(waveform, differential, f_if, start, stop)[0],
                        tone(waveform, "v(xdut.gate)", f_rf, start, stop)[0]),
        gamma=gamma,
        return_loss_db=return_loss_db(gamma),
        lo_differential_mv=1e3 * tone(waveform, differential, F_LO, start, stop)[0],
        lo_common_mv=1e3 * tone(waveform, common, F_LO, start, stop)[0])


def port_figures(points):
    """Gains, return losses and feedthrough of a sweep, from the measurements
    of each RF frequency."""
    missing = [megahertz(f_rf) for f_rf in frequencies() if f_rf not in points]
    if missing:
        raise AnalysisError(f"no run at {', '.join(missing)} MHz of RF")

    found = {gain_name(f_rf): points[f_rf]["gain_db"] for f_rf in RF_GAIN}
    found |= {return_loss_name(f_rf): points[f_rf]["return_loss_db"] for f_rf in RF_BAND}
    worst_at, worst = worst_return_loss({f_rf: points[f_rf]["return_loss_db"] for f_rf in RF_BAND})
    found["worst_return_loss_db"] = worst
    found["worst_return_loss_mhz"] = worst_at / 1e6
    found["lo_feedthrough_differential_mv"] = points[RF_NOMINAL]["lo_differential_mv"]
    found["lo_feedthrough_common_mv"] = points[RF_NOMINAL]["lo_common_mv"]
    return found


def pole_figures(gains):
    """Single-pole fit of the gains in dB, keyed by RF frequency."""
    intermediate = np.array(RF_GAIN) - F_LO
    gains = np.array([gains[f_rf] for f_rf in RF_GAIN])
    flat_gain, pole = single_pole(intermediate, gains)
    return dict(flat_gain_db=flat_gain, pole_mhz=pole / 1e6, if_1db_mhz=drop_frequency(pole, DROP_DB) / 1e6,
                fit_error_db=float(np.max(np.abs(pole_gain_db(intermediate, flat_gain, pole) - gains))))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(calibrated.environment("SIGNOFF_DIR"))
    calibrated.link_controller(folder)
    code, cycles = calibrated.calibrate(folder)
    print(f"code = {code}")
    print(f"cycles = {cycles}")

    points = {}
    for f_rf in frequencies():
        run = folder / run_name(f_rf)
        run.mkdir(exist_ok=True)
        calibrated.simulate(DECK, {"code": code, "f_rf": f_rf}, run)
        points[f_rf] = measure(read(run / TONES), f_rf)

    # The fit is printed last, so gains that no single pole follows still
    # leave the other figures in the log.
    for name, value in port_figures(points).items():
        print(f"{name} = {value:.6g}")
    for name, value in pole_figures({f_rf: points[f_rf]["gain_db"] for f_rf in RF_GAIN}).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
