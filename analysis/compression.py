# ==============================================================================
# compression.py : input 1 dB compression from a power staircase
# ==============================================================================
"""Input P1dB from one transient whose input power rises in steps. A band
of steps may rise by a coarser amount, away from the small-signal steps and
the knee, and P1dB is then refused if it falls on a coarse step.

The tone is taken over the last part of every step. Without a reference
column the gain of a step is the output tone in dBV (of the peak) less the
input power in dBm, which shifts every step alike and leaves P1dB exact.
"""

import sys

import numpy as np

from analysis.tone import gain_db, tone
from analysis.waveform import AnalysisError, ArgumentParser, positive, read, run


def staircase(start_dbm, step_db, count, coarse_db=None, coarse_first=0, coarse_count=0):
    """Input power of every step. Steps coarse_first to coarse_first +
    coarse_count - 1 (counted from 0) rise by coarse_db, the others by step_db."""
    if not step_db > 0:
        raise AnalysisError(f"staircase step {step_db} dB must be positive")
    if count < 2:
        raise AnalysisError("a staircase needs at least 2 steps")
    rises = np.full(count, float(step_db))
    rises[0] = 0.0
    if coarse_db is not None:
        if not coarse_db > 0:
            raise AnalysisError(f"coarse step {coarse_db} dB must be positive")
        if not (1 <= coarse_first and coarse_count >= 1 and coarse_first + coarse_count <= count):
            raise AnalysisError(f"coarse steps {coarse_first} to {coarse_first + coarse_count - 1} "
                                f"do not lie inside a staircase of {count} steps")
        rises[coarse_first:coarse_first + coarse_count] = coarse_db
    return start_dbm + np.cumsum(rises)


def levels(arguments):
    """The staircase that a parsed command line describes."""
    return staircase(arguments.start_dbm, arguments.step_db, arguments.steps,
                     arguments.coarse_db, arguments.coarse_first, arguments.coarse_count)


def step_gains(waveform, signal, frequency, levels_dbm, begin, duration, window,
               reference=None, reference_frequency=None):
    """Gain in dB of every step, measured over the last window seconds of it."""
    if not 0 < window <= duration:
        raise AnalysisError(f"measuring window {window:.6g} s must lie inside a {duration:.6g} s step")

    gains = []
    for index, level in enumerate(levels_dbm):
        stop = begin + (index + 1) * duration
        start = stop - window
        amplitude, _ = tone(waveform, signal, frequency, start, stop)
        if reference is None:
            gains.append(gain_db(amplitude, 1.0) - level)
        else:
            reference_amplitude, _ = tone(waveform, reference, reference_frequency, start, stop)
            gains.append(gain_db(amplitude, reference_amplitude))
    return np.array(gains)


def input_p1db(levels_dbm, gains_db, small_signal_steps=3, finest_db=None):
    """Input P1dB (dBm) and the small-signal gain (dB) from the step gains.
    With finest_db set, a crossing between steps further apart is refused, so
    that a staircase with coarse steps keeps its fine steps at the knee."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if not 1 <= small_signal_steps < len(gains):
        raise AnalysisError(
            f"{small_signal_steps} small-signal steps leave nothing to compress in {len(gains)} steps")

    small_signal = float(np.mean(gains[:small_signal_steps]))
    target = small_signal - 1.0
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise AnalysisError(
            f"the staircase never compressed by 1 dB: gain fell at most "
            f"{small_signal - gains.min():.3g} dB below {small_signal:.4g} dB "
            f"up to {levels[-1]:.4g} dBm")

    crossing = int(below[0])
    if crossing < small_signal_steps:
        raise AnalysisError(
            f"gain fell 1 dB within the first {small_signal_steps} steps, "
            "so the staircase starts too high for a small-signal gain")

    low, high = crossing - 1, crossing
    if finest_db is not None and levels[high] - levels[low] > finest_db + 1e-9:
        raise AnalysisError(
            f"gain fell 1 dB between {levels[low]:.4g} and {levels[high]:.4g} dBm, on a coarse step, "
            "so the fine steps must be moved to cover the knee")
    fraction = (target - gains[low]) / (gains[high] - gains[low])
    return levels[low] + fraction * (levels[high] - levels[low]), small_signal


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.compression",
        description="Print the input P1dB (dBm) of a power staircase.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="output column or difference")
    parser.add_argument("--freq", type=positive, required=True, help="output tone frequency (Hz)")
    parser.add_argument("--start-dbm", type=float, required=True, help="input power of the first step")
    parser.add_argument("--step-db", type=float, required=True, help="power increase per step")
    parser.add_argument("--steps", type=int, required=True, help="number of steps")
    parser.add_argument("--coarse-db", type=positive, help="power increase of the coarse steps")
    parser.add_argument("--coarse-first", type=int, default=0, help="first coarse step, counted from 0")
    parser.add_argument("--coarse-count", type=int, default=0, help="number of coarse steps")
    parser.add_argument("--from", dest="begin", type=float, required=True, help="start of the first step (s)")
    parser.add_argument("--duration", type=positive, required=True, help="length of a step (s)")
    parser.add_argument("--window", type=positive, required=True, help="measured end of each step (s)")
    parser.add_argument("--ref", help="input column; gain is then output over input tone")
    parser.add_argument("--ref-freq", type=positive, help="input tone frequency (Hz)")
    parser.add_argument("--small-signal-steps", type=int, default=3, help="steps averaged for the small-signal gain")
    parser.add_argument("--name", default="p1db_dbm")
    parser.add_argument("--gain-name", nargs="?", const="gain_ss_db", help="also print the small-signal gain")
    return parser


def measure(arguments):
    if (arguments.ref is None) != (arguments.ref_freq is None):
        raise AnalysisError("--ref and --ref-freq go together")

    waveform = read(arguments.file)
    powers = levels(arguments)
    gains = step_gains(waveform, arguments.signal, arguments.freq, powers, arguments.begin,
                       arguments.duration, arguments.window, arguments.ref, arguments.ref_freq)
    finest = arguments.step_db if arguments.coarse_db is not None else None
    p1db, small_signal = input_p1db(powers, gains, arguments.small_signal_steps, finest)

    figures = [(arguments.name, p1db)]
    if arguments.gain_name:
        figures.append((arguments.gain_name, small_signal))
    return figures


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
