# ==============================================================================
# intercept.py : two-tone input third-order intercept
# ==============================================================================
"""IIP3 = Pin + (P_fund - P_im3) / 2, with Pin the input power of one tone.

Where both IM3 sidebands are given, the larger product sets the figure,
which is the lower of the two intercepts.
"""

import sys

from analysis.tone import gain_db, tone
from analysis.waveform import AnalysisError, ArgumentParser, positive, read, run


def iip3_dbm(input_dbm, fundamental, products):
    """Lowest IIP3 (dBm) over the IM3 product amplitudes, same unit as fundamental."""
    if not products:
        raise AnalysisError("no IM3 product given")
    intercepts = []
    for product in products:
        if not product > 0:
            raise AnalysisError(f"IM3 amplitude {product} is not positive")
        intercepts.append(input_dbm + gain_db(fundamental, product) / 2)
    return min(intercepts)


def tones(waveform, signal, start, stop, fundamental_frequency, product_frequencies):
    """Fundamental and IM3 amplitudes at exact bins of [start, stop)."""
    fundamental, _ = tone(waveform, signal, fundamental_frequency, start, stop)
    products = [tone(waveform, signal, frequency, start, stop)[0] for frequency in product_frequencies]
    return fundamental, products


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build_parser():
    parser = ArgumentParser(
        prog="python3 -m analysis.intercept",
        description="Print the two-tone IIP3 (dBm), from amplitudes or from a waveform.")
    parser.add_argument("file", nargs="?", help="waveform; else give --fund and --im3")
    parser.add_argument("--pin", type=float, required=True, help="input power per tone (dBm)")
    parser.add_argument("--fund", type=positive, help="fundamental amplitude (V)")
    parser.add_argument("--im3", type=float, action="append", default=[], help="IM3 amplitude (V), once or twice")
    parser.add_argument("--signal", help="output column or difference")
    parser.add_argument("--from", dest="start", type=float, help="window start (s)")
    parser.add_argument("--to", dest="stop", type=float, help="window end (s), excluded")
    parser.add_argument("--fund-freq", type=positive, help="fundamental frequency at IF (Hz)")
    parser.add_argument("--im3-freq", type=positive, action="append", default=[],
                        help="IM3 frequency at IF (Hz), once or twice")
    parser.add_argument("--name", default="iip3_dbm")
    return parser


def measure(arguments):
    if arguments.file is None:
        if arguments.fund is None or not arguments.im3:
            raise AnalysisError("give a waveform, or --fund and --im3")
        if arguments.signal or arguments.fund_freq or arguments.im3_freq:
            raise AnalysisError("--signal and tone frequencies need a waveform")
        fundamental, products = arguments.fund, arguments.im3
    else:
        if arguments.fund is not None or arguments.im3:
            raise AnalysisError("--fund and --im3 do not go with a waveform")
        needed = [arguments.signal, arguments.start, arguments.stop, arguments.fund_freq]
        if any(value is None for value in needed) or not arguments.im3_freq:
            raise AnalysisError("a waveform needs --signal, --from, --to, --fund-freq and --im3-freq")
        waveform = read(arguments.file)
        fundamental, products = tones(waveform, arguments.signal, arguments.start, arguments.stop,
                                      arguments.fund_freq, arguments.im3_freq)

    if len(products) > 2:
        raise AnalysisError("at most two IM3 sidebands")
    return [(arguments.name, iip3_dbm(arguments.pin, fundamental, products))]


def main(argv=None):
    return run(build_parser, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
