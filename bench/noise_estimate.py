#!/usr/bin/env python3
# ==============================================================================
# noise_estimate.py : SSB noise figure estimate from frozen switch states
# ==============================================================================
"""Calibrate, take the conversion gain and the switch gate swing from a
transient at the stored code, then run .noise with the gates frozen at sixteen
instants of one LO period, at IF on the output and at RF on the switch tail,
and print the SSB noise figure estimate. Every deck here runs on the
schematics of the analog level, because the estimate reads noise by device
and probes the switch gates, which the flat extraction renumbers and
renames."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from calibrated import ROOT, BenchError, environment, figures, link_controller, simulate, with_analysis

STATES    = 16
F_LO      = 1.8e9
F_IF      = 100e6
RF_DBM    = -40
WINDOW    = (60e-9, 80e-9)
F_RF      = 1.9e9

# generators ahead of the switches, and the channel noise of M1
BEFORE    = ["onoise.m.xdut.xcore.xgm.", "onoise_r.xdut.xcore.xgm.", "onoise.m.xdut.xcore.xdac.",
             "onoise_r.xdut.xterm.", "onoise_rrf"]
REFERENCE = "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8.id"


def analysis(*arguments):
    done = subprocess.run([sys.executable, "-m", *arguments], capture_output=True, text=True,
                          env=with_analysis())
    if done.returncode != 0:
        raise BenchError(f"{arguments[0]} failed: {done.stderr.strip()[-300:]}")
    return figures(done.stdout)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    link_controller(folder)

    found = figures(simulate(ROOT / "bench" / "calibrate.sp", {}, folder, schematic_level=True))
    code = int(found["code"])
    print(f"code = {code}")

    # conversion gain and gate swing
    # pins.sp saves the gate of M1 alone, so the switch gates are added here
    probes = "v(xdut.gate) v(xdut.xcore.xsw.gate_p) v(xdut.xcore.xsw.gate_n)"
    deck = ROOT / "bench" / "pins.sp"
    simulate(deck, {"code": code}, folder, schematic_level=True,
             text=deck.read_text().replace("v(xdut.gate)", probes))
    amplitude = analysis("analysis.tone", str(folder / "pins.txt"), "--signal", "v(if_p)-v(if_n)",
                         "--freq", str(F_IF), "--from", str(WINDOW[0]), "--to", str(WINDOW[1]))["amplitude"]
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (RF_DBM / 10))
    gain = amplitude / emf
    print(f"gain_emf_db = {20 * math.log10(gain):.6g}")

    table = np.loadtxt(folder / "pins.txt", skiprows=1)
    with open(folder / "pins.txt") as stream:
        names = stream.readline().split()
    gate_p = table[:, names.index("v(xdut.xcore.xsw.gate_p)")]
    gate_n = table[:, names.index("v(xdut.xcore.xsw.gate_n)")]

    # frozen states
    arguments = []
    for state in range(STATES):
        instant = WINDOW[1] - (STATES - state) / (STATES * F_LO)
        voltages = {"v_gate_p": np.interp(instant, table[:, 0], gate_p),
                    "v_gate_n": np.interp(instant, table[:, 0], gate_n)}
        tables = []
        for deck in ("noise_state", "noise_tail"):
            simulate(ROOT / "bench" / f"{deck}.sp", {"code": code} | voltages, folder, schematic_level=True)
            tables.append(folder / f"{deck}{state}.txt")
            shutil.move(folder / f"{deck}.txt", tables[-1])
        arguments += ["--split-state", f"{1 / STATES:.12g}", *map(str, tables)]

    arguments += ["--freq", str(F_IF), "--rf-freq", str(F_RF), "--units", "V/rtHz", "--gain", repr(gain),
                  "--reference", REFERENCE, *[word for prefix in BEFORE for word in ("--before", prefix)]]
    print(f"nf_ssb_db = {analysis('analysis.noise', *arguments)['nf_ssb_db']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
