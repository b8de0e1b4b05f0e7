# ==============================================================================
# test_layout_resistance.py : squares and cuts of the drawn paths
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import mixer  # noqa: E402


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_squares_add_and_cuts_share_the_current():
    # 10 squares of met1 at 0.125 ohm, then 8 via1 cuts of 4.5 ohm in parallel
    assert mixer.ohms([("strap", "m1", 10.0), ("stack", "via1", 8)]) == pytest.approx(1.25 + 0.5625)


@pytest.mark.parametrize("cuts, expected", [(4, 1.125), (16, 0.28125)])
def test_more_cuts_lower_the_resistance(cuts, expected):
    assert mixer.ohms([("stack", "via1", cuts)]) == pytest.approx(expected)


@pytest.mark.parametrize("path", [
    [("strap", "m9", 3.0)],
    [("stack", "via1", 0)],
    [("strap", "m1", -2.0)],
])
def test_garbled_segment_fails(path):
    with pytest.raises(ValueError):
        mixer.ohms(path)


# ------------------------------------------------------------------------------
# Reading of the drawn level
# ------------------------------------------------------------------------------

def test_reading_adds_a_sixth_of_the_supply_drop_to_the_sense_line():
    text = mixer.resistance_reading()
    found = {name.strip(): float(value) for name, value in
             re.findall(r"(?m)^(\S.*?)\s+([-\d.]+) mV$", text)}
    supply = found["vdd at 2.5 mA and head at 0.25 mA, pin to R_rep's head"]
    sense = found["sense line at 10 uA"]
    assert found["the sixth of it that reaches the tap"] == pytest.approx(supply / 6, abs=1e-3)
    assert found["tap's supply point against R_rep's"] == pytest.approx(supply / 6 + sense, abs=2e-3)
    for name in ("vdd", "head", "sense", "rep", "tap", "joint", "stub Rcp"):
        assert re.search(rf"(?m)^{re.escape(name)}$", text)
