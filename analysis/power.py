# ==============================================================================
# power.py : average supply power over a window
# ==============================================================================
"""Average power that a supply delivers over a window.

ngspice gives a voltage source's branch current flowing into its positive
terminal, so a supply that delivers power reads negative. The figure is
-V * mean(I), and a supply that absorbs power on average is an error.
"""

import sys

import numpy as np

from analysis.waveform import AnalysisError, ArgumentParser, read, run


def supply_power(waveform, current, voltage, start, stop):
    """Average delivered power (W) of a source current and a supply voltage.

    voltage is a number (V) or an expression of columns.
    """
    samples = waveform.window(start, stop)
    currents = waveform.signal(current)[samples]
    if isinstance(voltage, str):
        voltages = waveform.signal(voltage)[samples]
    else:
        voltages = np.full(len(currents), float(voltage))

    power = -float(np.mean(voltages * currents))
    if not power > 0:
        raise AnalysisError(
            f"supply delivers {power * 1e3:.6g} mW on average; {current} must be the "
            "branch current of the supply source")
    return power


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.power",
        description="Print the average power (mW) delivered by a supply over a window.")
    parser.add_argument("file")
    parser.add_argument("--current", required=True, help="source branch current, e.g. i(vdd)")
    parser.add_argument("--voltage", required=True, help="supply voltage (V) or its column")
    parser.add_argument("--from", dest="start", type=float, required=True, help="window start (s)")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="window end (s), excluded")
    parser.add_argument("--name", default="active_mw")
    return parser


def measure(arguments):
    try:
        voltage = float(arguments.voltage)
    except ValueError:
        voltage = arguments.voltage
    waveform = read(arguments.file)
    power = supply_power(waveform, arguments.current, voltage, arguments.start, arguments.stop)
    return [(arguments.name, power * 1e3)]


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
