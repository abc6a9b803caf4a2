# ============================================================================
# thd.py  Harmonic distortion over the final periods of a transient
# ============================================================================

import argparse
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure import MeasureError, run
from measure.rawfile import load

SAMPLES_PER_PERIOD = 512
LAST_HARMONIC      = 10


def distortion(time, signal, fundamental, periods):
    """THD in percent and the fundamental amplitude, both from whole periods."""
    if fundamental <= 0 or periods < 1:
        raise MeasureError("fundamental and periods must be positive")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time is not increasing")

    # ngspice can repeat a time point at a breakpoint, which the spline rejects.
    keep = np.concatenate(([True], steps > 0))
    time, signal = time[keep], signal[keep]

    # Last whole periods
    span = periods / fundamental
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than "
                           f"{periods} periods ({span:g} s)")

    # Uniform resampling
    count = periods * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(count) / count
    samples = CubicSpline(time, signal)(grid)
    samples -= samples.mean()

    # Spectrum, one bin per period of the record
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    first = amplitude[periods]
    harmonics = amplitude[periods * np.arange(2, LAST_HARMONIC + 1)]
    if first == 0:
        raise MeasureError("fundamental is zero")
    return 100 * np.sqrt(np.sum(harmonics ** 2)) / first, first


def measure(path, outp, outn, fundamental, periods):
    plot = load(path, "time")
    thd, first = distortion(plot.vector("time"), plot.difference(outp, outn),
                            fundamental, periods)
    return {"thd_pct": thd, "fund_mvpk": 1e3 * first}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.thd",
        description="THD over the final whole periods of a transient run.")
    parser.add_argument("rawfile", metavar="RAWFILE")
    parser.add_argument("--outp", metavar="VECTOR", default="v(outp)",
                        help="positive output vector")
    parser.add_argument("--outn", metavar="VECTOR", default="v(outn)",
                        help="negative output vector, 0 for ground")
    parser.add_argument("--fundamental", metavar="HZ", type=float, default=10.0,
                        help="fundamental frequency in Hz (default 10)")
    parser.add_argument("--periods", metavar="COUNT", type=int, default=2,
                        help="final whole periods to analyse (default 2)")
    args = parser.parse_args(argv)

    return run(parser.prog, lambda: measure(args.rawfile, args.outp, args.outn,
                                            args.fundamental, args.periods))


if __name__ == "__main__":
    sys.exit(main())
