# ============================================================================
# __init__.py  Post-processing of ngspice testbench results
# ============================================================================

import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---- Frequency sweeps -------------------------------------------------------

def check_sweep(frequency):
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep is not positive and increasing")


def db_at(frequency, magnitude, target):
    """Level in dB at target, interpolated linearly in log-log."""
    check_sweep(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude)
    value = np.interp(np.log10(target), np.log10(frequency), level)
    if not np.isfinite(value):
        raise MeasureError(f"magnitude is zero near {target:g} Hz")
    return value


# ---- Netlists ---------------------------------------------------------------

def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist, with both lines."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no .subckt {name} in the netlist")
    return match.group(0)


# ---- Command line -----------------------------------------------------------

def run(program, measurement):
    """Print figures as 'name = value', or one error line and exit status 1.

    A figure whose value is a MeasureError has none: it is named on stderr
    with its reason and left out, while the figures that have a value are
    printed and the status stays 0, so the sign-off judges each figure on
    its own and reports the missing one as not measured. With no figure at
    all the status is 1.
    """
    try:
        figures = measurement()
        for name, value in figures.items():
            if not isinstance(value, MeasureError) and not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    printed = 0
    for name, value in figures.items():
        if isinstance(value, MeasureError):
            print(f"{program}: {name}: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
            printed += 1
    return 0 if printed else 1
