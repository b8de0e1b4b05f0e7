# ==============================================================================
# pole.py : single-pole fit of gain against frequency
# ==============================================================================
"""G(f) = G0 / sqrt(1 + (f / fp)^2) is a straight line in 1 / G^2 against
f^2, so G0 and fp come from a linear least-squares fit of those.
"""

import math

import numpy as np

from analysis.extrapolation import fit_line, points
from analysis.waveform import AnalysisError


def single_pole(frequencies, gains_db):
    """(G0 in dB, pole frequency) of the single pole nearest the gains."""
    frequencies, gains_db = points(frequencies, gains_db)
    if np.any(frequencies <= 0):
        raise AnalysisError("the pole fit needs positive frequencies")

    slope, offset = fit_line(frequencies ** 2, 10 ** (-gains_db / 10))
    if not (offset > 0 and slope > 0):
        raise AnalysisError("the gain does not fall with frequency as a single pole does")
    return 10 * math.log10(1 / offset), math.sqrt(offset / slope)


def pole_gain_db(frequency, flat_gain_db, pole):
    """Gain in dB of the single pole at frequency."""
    return flat_gain_db - 10 * np.log10(1 + (np.asarray(frequency, dtype=float) / pole) ** 2)


def drop_frequency(pole, drop_db=1.0):
    """Frequency at which the single pole has fallen drop_db below G0."""
    if not (pole > 0 and math.isfinite(pole)):
        raise AnalysisError(f"pole frequency {pole} is not a positive number")
    if not drop_db > 0:
        raise AnalysisError(f"a drop of {drop_db} dB is not positive")
    return pole * math.sqrt(10 ** (drop_db / 10) - 1)
