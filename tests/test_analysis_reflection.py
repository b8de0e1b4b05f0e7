# ==============================================================================
# test_analysis_reflection.py : port reflection and return loss
# ==============================================================================

import math

import pytest

from analysis.reflection import reflection, return_loss_db, worst_return_loss
from analysis.waveform import AnalysisError


def divider(load):
    """Port over EMF of a 50 ohm source into load."""
    return load / (load + 50)


# ------------------------------------------------------------------------------
# Reflection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("load", [100, 25, 50 + 30j, 40 - 20j])
def test_reflection_of_a_known_load(load):
    assert reflection(divider(load)) == pytest.approx((load - 50) / (load + 50), abs=1e-12)


def test_matched_open_and_shorted_ports():
    assert reflection(0.5) == pytest.approx(0)
    assert reflection(1.0) == pytest.approx(1)
    assert reflection(0.0) == pytest.approx(-1)


def test_return_loss_of_a_known_load():
    # 100 ohm on 50 ohm reflects a third, 9.54 dB
    assert return_loss_db(reflection(divider(100))) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert return_loss_db(0.1j) == pytest.approx(20.0, abs=1e-9)
    assert return_loss_db(-1) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ratio", [complex("nan"), complex("inf"), "half", None])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(AnalysisError):
        reflection(ratio)


def test_perfect_match_has_no_return_loss():
    with pytest.raises(AnalysisError):
        return_loss_db(0)
    with pytest.raises(AnalysisError):
        return_loss_db(complex("nan"))


# ------------------------------------------------------------------------------
# Worst over a band
# ------------------------------------------------------------------------------

def test_worst_is_the_least_return_loss_in_either_order():
    rising = {1.85e9: 18.0, 1.9e9: 21.0, 1.95e9: 24.0}
    falling = {1.85e9: 24.0, 1.9e9: 21.0, 1.95e9: 18.0}
    assert worst_return_loss(rising) == (1.85e9, 18.0)
    assert worst_return_loss(falling) == (1.95e9, 18.0)
    assert worst_return_loss(dict(reversed(falling.items()))) == (1.95e9, 18.0)


def test_worst_of_nothing_or_a_garbled_loss_fails():
    with pytest.raises(AnalysisError):
        worst_return_loss({})
    with pytest.raises(AnalysisError):
        worst_return_loss({1.85e9: 20.0, 1.9e9: math.nan})
