# ==============================================================================
# test_analysis_pole.py : single-pole fit of gain against frequency
# ==============================================================================

import math

import numpy as np
import pytest

from analysis.pole import drop_frequency, pole_gain_db, single_pole
from analysis.waveform import AnalysisError

IF = np.array([50e6, 100e6, 150e6, 200e6])


def known_pole(flat_gain_db, pole):
    return flat_gain_db - 10 * np.log10(1 + (IF / pole) ** 2)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flat_gain_db, pole", [(6.0, 300e6), (-2.0, 120e6)])
def test_known_pole_is_found(flat_gain_db, pole):
    found_gain, found_pole = single_pole(IF, known_pole(flat_gain_db, pole))
    assert found_gain == pytest.approx(flat_gain_db, abs=1e-9)
    assert found_pole == pytest.approx(pole, rel=1e-9)


def test_order_of_the_points_does_not_matter():
    gains = known_pole(6.0, 300e6)
    assert single_pole(IF[::-1], gains[::-1]) == pytest.approx(single_pole(IF, gains))


def test_model_gives_3_db_at_the_pole():
    assert pole_gain_db(300e6, 6.0, 300e6) == pytest.approx(6.0 - 10 * math.log10(2), abs=1e-12)
    assert pole_gain_db(IF, 6.0, 300e6) == pytest.approx(known_pole(6.0, 300e6))


def test_one_db_frequency():
    # 1 + (f / fp)^2 = 10^0.1 gives f = 0.5088 fp
    assert drop_frequency(300e6) == pytest.approx(152.65e6, rel=1e-4)
    assert pole_gain_db(drop_frequency(300e6), 6.0, 300e6) == pytest.approx(5.0, abs=1e-12)
    assert drop_frequency(300e6, 3.0103) == pytest.approx(300e6, rel=1e-4)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_rising_or_flat_gain_fails():
    with pytest.raises(AnalysisError, match="single pole"):
        single_pole(IF, known_pole(6.0, 300e6)[::-1])
    with pytest.raises(AnalysisError, match="single pole"):
        single_pole(IF, np.full(4, 6.0))


@pytest.mark.parametrize("frequencies, gains", [
    (IF, [6.0, 5.9, math.nan, 5.5]),
    (IF, [6.0, 5.9, 5.7]),
    (IF[:1], [6.0]),
    ([50e6, 50e6, 150e6, 200e6], [6.0, 5.9, 5.7, 5.5]),
    ([0, 100e6, 150e6, 200e6], [6.0, 5.9, 5.7, 5.5]),
    (IF, ["6.0", "5.9", "x", "5.5"]),
])
def test_missing_or_garbled_points_fail(frequencies, gains):
    with pytest.raises(AnalysisError):
        single_pole(frequencies, gains)


@pytest.mark.parametrize("pole, drop", [(0, 1.0), (-300e6, 1.0), (math.inf, 1.0), (300e6, 0)])
def test_one_db_frequency_needs_a_pole_and_a_drop(pole, drop):
    with pytest.raises(AnalysisError):
        drop_frequency(pole, drop)
