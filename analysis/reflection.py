# ==============================================================================
# reflection.py : port reflection and return loss from tones
# ==============================================================================
"""A port driven by a source of EMF E through a resistance equal to the
reference impedance sits at V = E (1 + Gamma) / 2, so Gamma = 2 V / E - 1
from the complex tone ratio V / E.
"""

import cmath
import math

from analysis.waveform import AnalysisError


def reflection(ratio):
    """Gamma from the complex tone ratio of the port over the source's EMF."""
    try:
        ratio = complex(ratio)
    except (TypeError, ValueError):
        raise AnalysisError(f"port over source ratio {ratio!r} is not a number") from None
    if not cmath.isfinite(ratio):
        raise AnalysisError(f"port over source ratio {ratio} is not finite")
    return 2 * ratio - 1


def return_loss_db(gamma):
    magnitude = abs(complex(gamma))
    if not math.isfinite(magnitude):
        raise AnalysisError(f"reflection coefficient {gamma} is not finite")
    if magnitude == 0:
        raise AnalysisError("a reflection coefficient of zero has no finite return loss")
    return -20 * math.log10(magnitude)


def worst_return_loss(losses):
    """(frequency, return loss) of the least return loss, from a mapping of
    frequency to return loss in dB."""
    if not losses:
        raise AnalysisError("no return loss to pick from")
    for frequency, loss in losses.items():
        if not (math.isfinite(frequency) and math.isfinite(loss)):
            raise AnalysisError(f"return loss {loss} at {frequency} Hz is not a finite number")
    return min(losses.items(), key=lambda item: item[1])
