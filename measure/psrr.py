# ============================================================================
# psrr.py  Input-referred PSRR from a signal run and a supply run
# ============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, db_at, run
from measure.rawfile import load

# A vector under a microvolt counts as no source, which assumes AC sources of
# a millivolt or more. In the signal run an ideal supply holds v(vdd) at zero.
QUIET = 1e-6


def supply_run(plot):
    return np.max(np.abs(plot.vector("v(vdd)"))) > QUIET


def gain_db(plot, source, at):
    if np.any(source == 0):
        raise MeasureError(f"{plot.path}: AC source is zero at some frequency")
    output = plot.difference("v(outp)", "v(outn)")
    return db_at(plot.vector("frequency").real, np.abs(output / source), at)


def measure(paths, at):
    plots = [load(path, "frequency") for path in paths]

    # Roles by content
    supply = [plot for plot in plots if supply_run(plot)]
    if len(supply) != 1:
        raise MeasureError(f"{'both' if supply else 'neither'} of the files "
                           "carry an AC source on v(vdd)")
    supply = supply[0]
    signal = plots[1] if supply is plots[0] else plots[0]
    signal_input = signal.difference("v(inp)", "v(inn)")
    if np.max(np.abs(signal_input)) <= QUIET:
        raise MeasureError(f"{signal.path}: no AC source on the supply or the inputs")

    return {"psrr_db": gain_db(signal, signal_input, at)
                       - gain_db(supply, supply.vector("v(vdd)"), at)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.psrr",
        description="Input-referred PSRR from a signal run and a supply run, in either order.")
    parser.add_argument("rawfiles", nargs=2, metavar="RAWFILE")
    parser.add_argument("--at", metavar="HZ", type=float, default=100.0,
                        help="frequency in Hz (default 100)")
    args = parser.parse_args(argv)

    return run(parser.prog, lambda: measure(args.rawfiles, args.at))


if __name__ == "__main__":
    sys.exit(main())
