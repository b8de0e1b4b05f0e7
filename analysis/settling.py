# ==============================================================================
# settling.py : wake time from a tone envelope
# ==============================================================================
"""Wake time: from enable rising to the point after which the tone stays
within 1 dB of its final amplitude, above and below.

The amplitude is taken over windows of one period that start at enable and
advance by a fraction of a period. A window counts at its end, which never
reports a rising envelope early.
"""

import math
import sys

import numpy as np

from analysis.tone import tone
from analysis.waveform import AnalysisError, ArgumentParser, positive, read, run

BAND_DB = 1.0


def envelope(waveform, signal, frequency, start, stop, stride=0.1):
    """Window end times and amplitudes of one-period windows in [start, stop]."""
    if not 0 < stride <= 1:
        raise AnalysisError(f"stride {stride} must be a fraction of a period in (0, 1]")
    period = 1.0 / frequency
    count = int(math.floor((stop - start - period) / (stride * period) + 1e-6)) + 1
    if count < 1:
        raise AnalysisError(f"[{start:.6g}, {stop:.6g}] s is shorter than one period")

    values = waveform.signal(signal)
    ends = start + period + stride * period * np.arange(count)
    amplitudes = np.array([tone(waveform, values, frequency, end - period, end)[0] for end in ends])
    return ends, amplitudes


def wake_time(ends, amplitudes, period, final, enable, final_start, band_db=BAND_DB):
    """Time (s) from enable to the end of the first window of the settled run."""
    if not final > 0:
        raise AnalysisError("final amplitude is zero")
    ratio = np.asarray(amplitudes) / final
    low, high = 10 ** (-band_db / 20), 10 ** (band_db / 20)
    outside = np.nonzero((ratio < low) | (ratio > high))[0]
    settled = int(outside[-1]) + 1 if outside.size else 0

    # Every window inside the final window must be settled, else the final
    # amplitude itself is still moving.
    starts = np.asarray(ends) - period
    inside = np.nonzero(starts >= final_start - 1e-6 * period)[0]
    if not inside.size or settled > inside[0]:
        raise AnalysisError(
            f"amplitude never settles within {band_db:g} dB of its final "
            f"{final:.4g} before the final window")
    return ends[settled] - enable


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.settling",
        description="Print the wake time (ns) from enable to a tone within 1 dB of final.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="IF column or difference")
    parser.add_argument("--freq", type=positive, required=True, help="tone frequency (Hz)")
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises (s)")
    parser.add_argument("--final-from", type=float, required=True, help="final window start (s)")
    parser.add_argument("--final-to", type=float, required=True, help="final window end (s)")
    parser.add_argument("--stride", type=positive, default=0.1, help="window advance, in periods")
    parser.add_argument("--name", default="wake_ns")
    return parser


def measure(arguments):
    if not arguments.enable <= arguments.final_from < arguments.final_to:
        raise AnalysisError("the final window must lie after enable")

    waveform = read(arguments.file)
    final, _ = tone(waveform, arguments.signal, arguments.freq, arguments.final_from, arguments.final_to)
    ends, amplitudes = envelope(waveform, arguments.signal, arguments.freq,
                                arguments.enable, arguments.final_to, arguments.stride)
    wake = wake_time(ends, amplitudes, 1.0 / arguments.freq, final, arguments.enable, arguments.final_from)
    return [(arguments.name, wake * 1e9)]


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
