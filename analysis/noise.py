# ==============================================================================
# noise.py : SSB noise figure estimate from frozen switch states
# ==============================================================================
"""SSB noise figure of a switching mixer, as an estimate.

ngspice has no periodic noise analysis. The mixer is frozen in each switch
state and a .noise run gives the output noise density at IF for that state.
The estimate averages these densities over the time fraction of each state
and refers the result to the source through the conversion gain G from the
source EMF to the differential IF output, taken from a transient:

    NF_ssb = 10 log10( sum_k w_k S_k / (G^2 4 k T Rs) )

It treats the noise as white and time-averaged. Noise folded from the LO
harmonics and the noise of the switching transitions are not captured, so
the figure is an estimate and must be reported as one.
"""

import math
import sys

import numpy as np

from analysis.waveform import AnalysisError, ArgumentParser, positive, read, run

BOLTZMANN         = 1.380649e-23
WEIGHT_TOLERANCE  = 1e-6

# ngspice writes noise spectra in V/sqrt(Hz) unless `set sqrnoise` is given
UNITS = {"V/rtHz": 2, "V^2/Hz": 1}


def nf_ssb_db(states, gain, source_resistance=50.0, temperature=290.0):
    """NF estimate (dB) from (weight, output PSD in V^2/Hz) pairs."""
    if not states:
        raise AnalysisError("no switch state given")
    total = sum(weight for weight, _ in states)
    if abs(total - 1.0) > WEIGHT_TOLERANCE:
        raise AnalysisError(f"state weights sum to {total:.9g}, not 1")
    for weight, density in states:
        if weight < 0:
            raise AnalysisError(f"state weight {weight} is negative")
        if not density > 0:
            raise AnalysisError(f"output noise density {density} V^2/Hz is not positive")
    if not gain > 0:
        raise AnalysisError(f"conversion gain {gain} V/V is not positive")
    if not source_resistance > 0 or not temperature > 0:
        raise AnalysisError("source resistance and temperature must be positive")

    average = sum(weight * density for weight, density in states)
    source = gain ** 2 * 4 * BOLTZMANN * temperature * source_resistance
    return 10 * math.log10(average / source)


def density_at(waveform, column, frequency, units):
    """Noise PSD (V^2/Hz) of a .noise table at one frequency, log-log interpolated."""
    if waveform.names[0] != "frequency":
        raise AnalysisError(f"{waveform.path}: not a .noise table (first column {waveform.names[0]})")
    if units not in UNITS:
        raise AnalysisError(f"unknown noise units {units!r} (use {' or '.join(UNITS)})")

    frequencies = waveform.scale
    values = waveform.column(column)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise AnalysisError(
            f"{frequency:.6g} Hz is outside {waveform.path} "
            f"({frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz)")
    if not (frequencies[0] > 0 and np.all(values > 0)):
        raise AnalysisError(f"{waveform.path}: {column} must be positive at positive frequencies")

    power = UNITS[units]
    logarithm = np.interp(math.log(frequency), np.log(frequencies), power * np.log(values))
    return math.exp(logarithm)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.noise",
        description="Print an SSB noise figure estimate (dB) from frozen-state .noise results.")
    parser.add_argument("--state", nargs=2, action="append", required=True, metavar=("WEIGHT", "PSD_OR_FILE"),
                        help="time fraction of a state and its output PSD in V^2/Hz, or its .noise table")
    parser.add_argument("--gain", type=positive, required=True, help="conversion gain, source EMF to IF (V/V)")
    parser.add_argument("--rs", type=positive, default=50.0, help="source resistance (ohm)")
    parser.add_argument("--temp", type=positive, default=290.0, help="source temperature (K)")
    parser.add_argument("--freq", type=positive, help="IF frequency read from a table (Hz)")
    parser.add_argument("--column", default="onoise_spectrum", help="noise column of a table")
    parser.add_argument("--units", choices=sorted(UNITS), help="units of the table's noise column")
    parser.add_argument("--name", default="nf_ssb_db")
    return parser


def measure(arguments):
    states = []
    for weight_text, source in arguments.state:
        try:
            weight = float(weight_text)
        except ValueError:
            raise AnalysisError(f"state weight {weight_text!r} is not a number") from None
        try:
            density = float(source)
        except ValueError:
            if arguments.freq is None or arguments.units is None:
                raise AnalysisError("a .noise table needs --freq and --units") from None
            density = density_at(read(source), arguments.column, arguments.freq, arguments.units)
        states.append((weight, density))

    figure = nf_ssb_db(states, arguments.gain, arguments.rs, arguments.temp)
    return [(arguments.name, figure)]


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
