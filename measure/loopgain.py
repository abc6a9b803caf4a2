# ============================================================================
# loopgain.py  Loop gain and phase margin by double injection
# ============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, check_sweep, run
from measure.rawfile import load

# The probe is a voltage source from the driving side of the break to the
# loaded side, with a current source into the driving side. The voltage run
# and the current run each give the loaded-side voltage v and the current i
# that flows through the probe towards the loaded side.


def return_ratio(v_volt, i_volt, v_curr, i_curr):
    """Return ratio T, positive at low frequency for negative feedback."""
    d = 2 * (i_volt * v_curr - v_volt * i_curr) + v_volt + i_curr
    if np.any(d == 0):
        raise MeasureError("double-injection determinant is zero")
    return 1 / d - 1


def phase_margin(frequency, ratio):
    """Smallest phase margin in degrees over every unity crossing.

    Nested loops give band-pass return ratios with a rising crossing as well
    as a falling one, and both count."""
    check_sweep(frequency)
    level = np.log(np.abs(ratio))
    if np.any(~np.isfinite(level)):
        raise MeasureError("loop gain is zero or not finite in the sweep")
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses one in the sweep")

    margins = []
    for low in crossings:
        high = low + 1
        share = level[low] / (level[low] - level[high])
        step = np.angle(ratio[high] / ratio[low])
        phase = np.angle(ratio[low]) + share * step
        phase = np.degrees(np.angle(np.exp(1j * phase)))
        margins.append(180 - abs(phase))
    return min(margins)


def peak_db(ratio):
    return 20 * np.log10(np.max(np.abs(ratio)))


def loop(volt_path, curr_path, node, branch):
    volt = load(volt_path, "frequency")
    curr = load(curr_path, "frequency")
    frequency = volt.vector("frequency").real
    if len(curr.vector("frequency")) != len(frequency) or \
            np.any(curr.vector("frequency").real != frequency):
        raise MeasureError("the two runs do not share one frequency sweep")
    ratio = return_ratio(volt.vector(node), volt.vector(branch),
                         curr.vector(node), curr.vector(branch))
    return frequency, ratio


def measure(volt_path, curr_path, node, branch, name, peak):
    frequency, ratio = loop(volt_path, curr_path, node, branch)
    if peak:
        return {name: peak_db(ratio)}
    return {name: phase_margin(frequency, ratio)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.loopgain",
        description="Phase margin, or peak loop gain, from a voltage-injection run "
                    "and a current-injection run of one break.")
    parser.add_argument("voltage_run", metavar="VOLTAGE_RAWFILE")
    parser.add_argument("current_run", metavar="CURRENT_RAWFILE")
    parser.add_argument("--node", metavar="VECTOR", default="v(vload)",
                        help="loaded-side voltage (default v(vload))")
    parser.add_argument("--branch", metavar="VECTOR", default="i(iprobe)",
                        help="probe current towards the loaded side (default i(iprobe))")
    parser.add_argument("--name", default="pm_deg", help="figure name")
    parser.add_argument("--peak", action="store_true",
                        help="print the peak loop gain in dB instead of the margin")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.voltage_run, args.current_run,
                                            args.node, args.branch, args.name, args.peak))


if __name__ == "__main__":
    sys.exit(main())
