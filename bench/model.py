#!/usr/bin/env python3
# ==============================================================================
# model.py : real-number model against the transistors at one corner
# ==============================================================================
"""Calibrate the transistors, take the model's parameters from block runs at
the stored code, run the model in Icarus and the transistors' gain transient
at that code, and print both gains and their difference."""

import math
import subprocess
import sys
from pathlib import Path

from calibrated import (ROOT, BenchError, calibrate, environment, figures, link_controller,
                        simulate)

sys.path.insert(0, str(ROOT))

from analysis.tone import gain_db, tone  # noqa: E402
from analysis.waveform import AnalysisError, read  # noqa: E402

BENCH = ROOT / "bench"
MODEL = ROOT / "build" / "model" / "mixer_model_tb.vvp"

# The blocks that the block runs wire themselves, from their schematics,
# because they read M1 and the pair by name and the extracted level is flat
# and renumbers them. Only model_port.sp runs on the extracted level.
BLOCKS = ["bias_dac", "transconductor", "switching_pair", "if_load", "replica", "port_termination", "lo_bias",
          "reference_divider"]

# IF load of the benches, per side of the differential
LOAD_OHMS = 2e3
LOAD_FARADS = 1e-12

# Tone windows, whole periods of 100 MHz, 1.8 GHz and 1.9 GHz
GAIN_WINDOW = (60e-9, 80e-9)
PAIR_WINDOW = (20e-9, 30e-9)
F_IF, F_RF = 100e6, 1.9e9
PAIR_RF_AMPS = 0.1e-3


def run(deck, params, folder, names, blocks=False):
    """Named figures of one deck; a missing one is an error."""
    found = figures(simulate(BENCH / deck, params, folder,
                             schematic_blocks=BLOCKS if blocks else ()))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def commutation_factor(path, rf_amps):
    """100 MHz output difference over the 2/pi of ideal square steering."""
    difference, _ = tone(read(path), "difference", F_IF, *PAIR_WINDOW)
    return difference / (2 / math.pi * rf_amps)


def gain_of(path, signal, reference):
    waveform = read(path)
    amplitude, _ = tone(waveform, signal, F_IF, *GAIN_WINDOW)
    reference_amplitude, _ = tone(waveform, reference, F_RF, *GAIN_WINDOW)
    return gain_db(amplitude, reference_amplitude)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(code, folder):
    """Model parameters at this corner and code, each with its source, and
    the comparator's tap for the controller bench's parameter sets."""
    at_code = {"code": code}

    rc, c_port = run("model_port.sp", at_code, folder, ["rc_port", "c_port"])
    tail_v, i_s, if_v = run("model_tail.sp", at_code, folder, ["tail_v", "i_s", "if_v"], blocks=True)
    gm, gds, c_tail = run("model_m1.sp", at_code | {"tail_v": tail_v}, folder,
                          ["gm_m1", "gds_m1", "c_tail"], blocks=True)
    run("model_pair.sp", at_code | {"i_s": i_s, "i_rf": PAIR_RF_AMPS, "c_tail": c_tail, "if_v": if_v},
        folder, [], blocks=True)
    commutation = commutation_factor(folder / "pair.txt", PAIR_RF_AMPS)
    i_code, drop_code, tap_drop, tau_rep, i_low, i_high = run(
        "model_replica.sp", at_code, folder,
        ["i_dac_code", "drop_code", "tap_drop", "tau_rep", "i_dac_low", "i_dac_high"], blocks=True)

    for name, value in (("gds", gds), ("rc", rc), ("DAC step", i_high - i_low),
                        ("commutation", commutation), ("tau_rep", tau_rep)):
        if not value > 0:
            raise BenchError(f"{name} = {value:.6g} is not positive")

    # The DAC is a line through codes 0 and 31, and the drop is taken as
    # proportional to its current at the stored code.
    i_unit = (i_high - i_low) / 31
    n_base = i_low / i_unit
    return {
        "vdd_corner":            float(environment("SIGNOFF_VDD")),
        "gm_schematic":          gm,
        "rds_schematic":         1 / gds,
        "commutation_schematic": commutation,
        "mirror_schematic":      i_s / (i_unit * (n_base + code)),
        "rc_extracted":          rc,
        "c_if_extracted":        c_port,
        "r_load_bench":          LOAD_OHMS,
        "c_load_bench":          LOAD_FARADS,
        "i_unit_schematic":      i_unit,
        "n_base_schematic":      n_base,
        "r_drop_schematic":      drop_code / i_code,
        "tau_rep_schematic":     tau_rep,
    }, tap_drop


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_gain(values, code, folder):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; run make first")
    plusargs = [f"+{name.rsplit('_', 1)[0]}={value:.9g}" for name, value in values.items()]
    plusargs += [f"+code={code}", "+out=model.txt"]
    log = folder / "model.log"
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(MODEL), *plusargs], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or "error" in log.read_text().lower():
        raise BenchError(f"the model run failed; see {log}")
    return gain_of(folder / "model.txt", "v(if_p)-v(if_n)", "v(gate)")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    link_controller(folder)

    code, _ = calibrate(folder)
    print(f"code = {code}")

    values, tap = parameters(code, folder)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"tap_schematic = {tap:.6g}")

    simulate(BENCH / "pins.sp", {"code": code}, folder)
    transistors = gain_of(folder / "pins.txt", "v(if_p)-v(if_n)", "v(xdut.gate)")
    model = model_gain(values, code, folder)
    print(f"transistor_gain_db = {transistors:.4f}")
    print(f"gain_db = {model:.4f}")
    print(f"gain_error_db = {abs(model - transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
