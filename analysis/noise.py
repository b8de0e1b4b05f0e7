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

The generators ahead of the switches are weighted as they act at RF, as
state_density explains.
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


def device_totals(waveform):
    """Columns that are one noise generator's total, not a part of another's
    (ngspice lists .id, .1overf, _thermal and the like under each device)."""
    names = [name for name in waveform.names[1:] if name.startswith("onoise") and name != "onoise_spectrum"]
    return [name for name in names
            if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]


def group_density(waveform, frequency, units, prefixes):
    """Summed PSD of the generators whose names start with one of the prefixes."""
    members = [name for name in device_totals(waveform) if name.startswith(tuple(prefixes))]
    if not members:
        raise AnalysisError(f"{waveform.path}: no noise generator starts with {' or '.join(prefixes)}")
    return sum(density_at(waveform, name, frequency, units, allow_zero=True) for name in members)


def state_density(at_if, at_rf, if_frequency, rf_frequency, units, before, reference):
    """Output PSD at IF of one frozen state, with the generators ahead of the
    switches (before) weighted as they act at RF.

    At IF the gate network sees the RF port through the coupling capacitor,
    which a real mixer never does, since what reaches the IF there comes from
    the RF and image bands. So those generators are taken out of the IF run and
    put back as a multiple of the reference (the channel noise of the RF
    device), the multiple being their sum over the reference in a run at RF
    whose output is the switch tail.
    """
    total = density_at(at_if, "onoise_spectrum", if_frequency, units)
    ahead = group_density(at_if, if_frequency, units, before)
    reference_if = density_at(at_if, reference, if_frequency, units)
    ratio = group_density(at_rf, rf_frequency, units, before) / density_at(at_rf, reference, rf_frequency, units)
    if not ahead < total:
        raise AnalysisError(f"{at_if.path}: the generators ahead of the switches exceed the total")
    return total - ahead + reference_if * ratio


def density_at(waveform, column, frequency, units, allow_zero=False):
    """Noise PSD (V^2/Hz) of a .noise table at one frequency, log-log interpolated.
    A generator that is silent throughout gives 0 where allow_zero is set."""
    if waveform.names[0] != "frequency":
        raise AnalysisError(f"{waveform.path}: not a .noise table (first column {waveform.names[0]})")
    if units not in UNITS:
        raise AnalysisError(f"unknown noise units {units!r} (use {' or '.join(UNITS)})")

    frequencies = waveform.scale
    values = waveform.column(column)
    if allow_zero and np.all(values == 0):
        return 0.0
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
    parser.add_argument("--state", nargs=2, action="append", default=[], metavar=("WEIGHT", "PSD_OR_FILE"),
                        help="time fraction of a state and its output PSD in V^2/Hz, or its .noise table")
    parser.add_argument("--split-state", nargs=3, action="append", default=[], metavar=("WEIGHT", "IF_FILE", "RF_FILE"),
                        help="time fraction of a state, its .noise table at IF and its table at RF")
    parser.add_argument("--gain", type=positive, required=True, help="conversion gain, source EMF to IF (V/V)")
    parser.add_argument("--rs", type=positive, default=50.0, help="source resistance (ohm)")
    parser.add_argument("--temp", type=positive, default=290.0, help="source temperature (K)")
    parser.add_argument("--freq", type=positive, help="IF frequency read from a table (Hz)")
    parser.add_argument("--column", default="onoise_spectrum", help="noise column of a table")
    parser.add_argument("--units", choices=sorted(UNITS), help="units of the table's noise column")
    parser.add_argument("--before", action="append", default=[], metavar="PREFIX",
                        help="generators ahead of the switches, by name prefix, for --split-state")
    parser.add_argument("--reference", help="channel noise column of the RF device, for --split-state")
    parser.add_argument("--rf-freq", type=positive, help="RF frequency of the tables at RF (Hz)")
    parser.add_argument("--name", default="nf_ssb_db")
    return parser


def weight_of(text):
    try:
        return float(text)
    except ValueError:
        raise AnalysisError(f"state weight {text!r} is not a number") from None


def measure(arguments):
    if not arguments.state and not arguments.split_state:
        raise AnalysisError("give at least one --state or --split-state")
    if arguments.split_state and None in (arguments.freq, arguments.units, arguments.rf_freq, arguments.reference) \
            or arguments.split_state and not arguments.before:
        raise AnalysisError("--split-state needs --freq, --rf-freq, --units, --reference and --before")
    states = [(weight_of(weight), state_density(read(at_if), read(at_rf), arguments.freq, arguments.rf_freq,
                                                 arguments.units, arguments.before, arguments.reference))
              for weight, at_if, at_rf in arguments.split_state]
    for weight_text, source in arguments.state:
        weight = weight_of(weight_text)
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
