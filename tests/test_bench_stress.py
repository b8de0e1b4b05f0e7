# ==============================================================================
# test_bench_stress.py : diffusion-edge stress bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import stress  # noqa: E402


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gate, sides, kind", [
    ("gate", {"tail", "vss"}, "m1"),
    ("mirror", {"xrep_tail", "vss"}, "m1r"),
    ("mirror", {"mirror", "vss"}, "mref"),
    ("vss", {"tail", "vss"}, None),
    ("mirror", {"vss"}, None),
])
def test_classify(gate, sides, kind):
    assert stress.classify(gate, sides) == kind


def test_drawn_row_has_every_finger_inside_its_diffusion():
    found = stress.fingers(stress.load_script())
    assert len(found) == 66
    # one continuous diffusion: SA + SB is the same for every finger
    spans = {round(sa + sb, 3) for _, sa, sb in found}
    assert len(spans) == 1
    assert all(sa > 0 and sb > 0 for _, sa, sb in found)


def test_extracted_counts_by_gate_and_sides():
    text = "\n".join([
        ".subckt mixer_core vdd vss gate",
        "X1 tail gate vss vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2.08 l=0.25",
        "X2 vss mirror xrep_tail vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.25",
        "X3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.25",
        "X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.25",
        "X5 tail gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        ".ends",
        "X6 tail gate vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.25",
    ])
    assert stress.extracted_counts(text) == {"m1": 1, "m1r": 1, "mref": 1}


# ------------------------------------------------------------------------------
# Printed shifts
# ------------------------------------------------------------------------------

def test_shifts_are_read():
    text = "m1_m1r_shift_pct = -4.81263e-01\nm1_mref_shift_pct = 8.1e+00\n"
    assert stress.shifts(text) == {"m1_m1r_shift_pct": -0.481263, "m1_mref_shift_pct": 8.1}


@pytest.mark.parametrize("text", [
    "m1_m1r_shift_pct = -0.48\n",
    "m1_m1r_shift_pct = -0.48\nm1_mref_shift_pct = 0.1\nm1_m1r_shift_pct = 0.2\n",
    "m1_m1r_shift_pct = nan\nm1_mref_shift_pct = 0.1\n",
    "",
])
def test_shifts_missing_repeated_or_garbled(text):
    with pytest.raises((stress.BenchError, ValueError)):
        stress.shifts(text)


def test_deck_holds_each_finger_twice():
    found = [("m1", 1.0, 2.0), ("m1r", 1.5, 1.5), ("mref", 2.0, 1.0)]
    text = stress.deck(found)
    assert text.count("sky130_fd_pr__nfet_01v8") == 6
    assert text.count("sa=1.000 sb=2.000") == 1
    assert text.rstrip().endswith(".end")
