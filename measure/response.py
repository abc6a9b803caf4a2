# ============================================================================
# response.py  Midband gain and -3 dB points from an AC run
# ============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, check_sweep, db_at, run
from measure.rawfile import load

DROP_DB = 3.0


def crossing(frequency, level, low, high, target):
    """Frequency where level passes target between two points, in log-log."""
    span = np.log10(frequency[high] / frequency[low])
    share = (target - level[low]) / (level[high] - level[low])
    return frequency[low] * 10 ** (share * span)


def band_edges(frequency, magnitude):
    check_sweep(frequency)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    target = level[peak] - DROP_DB

    below = np.flatnonzero(level[:peak] <= target)
    if below.size == 0:
        raise MeasureError("no lower -3 dB point in the sweep")
    low = below[-1]

    above = np.flatnonzero(level[peak + 1:] <= target)
    if above.size == 0:
        raise MeasureError("no upper -3 dB point in the sweep")
    high = peak + 1 + above[0]

    return (crossing(frequency, level, low, low + 1, target),
            crossing(frequency, level, high - 1, high, target))


def measure(path, outp, outn, vin, ratio, inp, inn, at):
    plot = load(path, "frequency")
    frequency = plot.vector("frequency").real
    output = plot.difference(outp, outn)

    if ratio:
        source = plot.difference(inp, inn)
    else:
        source = np.full(len(frequency), vin)
    if np.any(source == 0):
        raise MeasureError("differential input is zero")
    magnitude = np.abs(output / source)

    fl, fh = band_edges(frequency, magnitude)
    return {"gain_db": db_at(frequency, magnitude, at), "fl_hz": fl, "fh_hz": fh}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.response",
        description="Gain at one frequency and the -3 dB points of an AC run.")
    parser.add_argument("rawfile", metavar="RAWFILE")
    parser.add_argument("--outp", metavar="VECTOR", default="v(outp)",
                        help="positive output vector")
    parser.add_argument("--outn", metavar="VECTOR", default="v(outn)",
                        help="negative output vector, 0 for ground")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--vin", metavar="VOLTS", type=float, default=1.0,
                        help="differential AC input amplitude in V (default 1)")
    source.add_argument("--ratio", action="store_true",
                        help="divide by the input vectors instead of --vin")
    parser.add_argument("--inp", metavar="VECTOR", default="v(inp)",
                        help="positive input vector for --ratio")
    parser.add_argument("--inn", metavar="VECTOR", default="v(inn)",
                        help="negative input vector for --ratio")
    parser.add_argument("--at", metavar="HZ", type=float, default=10.0,
                        help="frequency of gain_db in Hz (default 10)")
    args = parser.parse_args(argv)

    return run(parser.prog, lambda: measure(args.rawfile, args.outp, args.outn, args.vin,
                                            args.ratio, args.inp, args.inn, args.at))


if __name__ == "__main__":
    sys.exit(main())
