# ==============================================================================
# tone.py : single-bin tone amplitude, phase and gain
# ==============================================================================
"""Amplitude and phase of one tone by correlation with cos and sin over a
window of whole periods, where the tone falls on an exact DFT bin.
"""

import cmath
import math
import sys

import numpy as np

from analysis.waveform import AnalysisError, ArgumentParser, positive, read, run

PERIOD_TOLERANCE = 1e-3


def whole_periods(frequency, span, what="window"):
    """Number of periods of frequency in span, which must be whole."""
    periods = span * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE:
        raise AnalysisError(
            f"{what} of {span:.6g} s holds {periods:.6g} periods of "
            f"{frequency:.6g} Hz, not a whole number")
    return count


def correlate(time, values, frequency):
    """Peak amplitude and phase (rad, of a cosine at t = 0) at one frequency."""
    cycles = frequency * np.asarray(time)
    angle = 2 * np.pi * (cycles - np.floor(cycles))
    in_phase = 2 * np.mean(values * np.cos(angle))
    quadrature = 2 * np.mean(values * np.sin(angle))
    return math.hypot(in_phase, quadrature), math.atan2(-quadrature, in_phase)


def tone(waveform, signal, frequency, start, stop):
    """Peak amplitude and phase of a tone over the samples in [start, stop).

    signal is an expression of columns or an array already taken from them.
    """
    if not frequency > 0:
        raise AnalysisError(f"tone frequency {frequency} is not positive")
    whole_periods(frequency, stop - start)
    samples = waveform.window(start, stop)

    # Off-grid window edges on a coarse step would leak, so the sampled span
    # must hold whole periods too.
    count = samples.stop - samples.start
    whole_periods(frequency, count * waveform.step, f"sampled span of {count} samples")
    if frequency * waveform.step >= 0.5:
        raise AnalysisError(
            f"{frequency:.6g} Hz is above the Nyquist frequency of a {waveform.step:.6g} s step")

    values = waveform.signal(signal) if isinstance(signal, str) else np.asarray(signal)
    return correlate(waveform.scale[samples], values[samples], frequency)


def tone_ratio(waveform, signal, reference, frequency, start, stop):
    """Complex ratio of two signals' tones at one frequency, phase included."""
    amplitude, phase = tone(waveform, signal, frequency, start, stop)
    reference_amplitude, reference_phase = tone(waveform, reference, frequency, start, stop)
    if not reference_amplitude > 0:
        raise AnalysisError("reference tone is zero")
    return amplitude / reference_amplitude * cmath.exp(1j * (phase - reference_phase))


def gain_db(amplitude, reference):
    """Ratio of two tone amplitudes in dB."""
    if not amplitude > 0:
        raise AnalysisError("signal tone is zero")
    if not reference > 0:
        raise AnalysisError("reference tone is zero")
    return 20 * math.log10(amplitude / reference)


def isolation_db(amplitude, port_ohms, available_dbm):
    """Available power in dBm over the power that a tone of this peak amplitude
    delivers into a resistive port."""
    if not amplitude > 0:
        raise AnalysisError("leakage tone is zero")
    if not port_ohms > 0:
        raise AnalysisError(f"port resistance {port_ohms} is not positive")
    delivered_dbm = 10 * math.log10(amplitude ** 2 / (2 * port_ohms) / 1e-3)
    return available_dbm - delivered_dbm


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.tone",
        description="Print a tone's peak amplitude (V), or its gain in dB over a reference tone.")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help="column or difference, e.g. v(if_p)-v(if_n)")
    parser.add_argument("--freq", type=positive, required=True, help="tone frequency (Hz)")
    parser.add_argument("--from", dest="start", type=float, required=True, help="window start (s)")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="window end (s), excluded")
    parser.add_argument("--ref", help="reference column; prints the gain in dB")
    parser.add_argument("--ref-freq", type=positive, help="reference frequency (Hz), default --freq")
    parser.add_argument("--below-dbm", type=float,
                        help="available power (dBm); prints it over the tone's power into --port-ohms")
    parser.add_argument("--port-ohms", type=positive, default=50.0, help="port resistance, default 50")
    parser.add_argument("--name", help="figure name, default amplitude, gain_db or isolation_db")
    return parser


def measure(arguments):
    waveform = read(arguments.file)
    amplitude, _ = tone(waveform, arguments.signal, arguments.freq, arguments.start, arguments.stop)
    if arguments.below_dbm is not None:
        if arguments.ref is not None:
            raise AnalysisError("--below-dbm and --ref exclude each other")
        return [(arguments.name or "isolation_db",
                 isolation_db(amplitude, arguments.port_ohms, arguments.below_dbm))]
    if arguments.ref is None:
        if arguments.ref_freq is not None:
            raise AnalysisError("--ref-freq needs --ref")
        return [(arguments.name or "amplitude", amplitude)]

    reference_frequency = arguments.ref_freq or arguments.freq
    reference, _ = tone(waveform, arguments.ref, reference_frequency, arguments.start, arguments.stop)
    return [(arguments.name or "gain_db", gain_db(amplitude, reference))]


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
