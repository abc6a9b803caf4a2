# ============================================================================
# startup.py  Start-up time against the operating point
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, run
from measure.rawfile import load, read

POINTS_PER_WINDOW = 50

# ngspice writes a vector copied into a new plot as v(name), so names are
# matched without that wrapper.
WRAPPER = re.compile(r"^v\((.*)\)$")


def bare(name):
    return WRAPPER.sub(r"\1", name)


def operating_point(path):
    plots = read(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one operating-point plot, found {len(plots)}")
    plot = plots[0]
    values = {}
    for name in plot.names:
        vector = plot.vector(name)
        if len(vector) != 1:
            raise MeasureError(f"{path}: {name} holds {len(vector)} points, not one")
        values[bare(name)] = float(vector[0].real)
    return values


def window_mean(time, signal, window):
    """Mean over the window ending at each point of a uniform grid."""
    step = window / POINTS_PER_WINDOW
    grid = np.arange(time[0], time[-1] + step / 2, step)
    samples = np.interp(grid, time, signal)
    total = np.concatenate(([0.0], np.cumsum(samples)))
    mean = np.empty(len(grid))
    for index in range(len(grid)):
        first = max(0, index + 1 - POINTS_PER_WINDOW)
        mean[index] = (total[index + 1] - total[first]) / (index + 1 - first)
    return grid, mean


# Figures and the nodes that each one judges; None judges every node. X's
# common mode has a figure of its own: it reaches its operating point only
# through RB, the slowest path of the start-up (design review, case C1).
FIGURES = {"startup_ms": None, "x_settle_ms": ("xcm",)}

# A supply record is judged from the moment the rail is back: the last
# sample more than this below its final 1 ms mean, clear of the ripple.
RAIL_MARGIN = 0.03


def record(tran_path):
    plot = load(tran_path, "time")
    time = plot.vector("time").real
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{tran_path}: time is not increasing")
    return plot, time


def node_times(targets, tran_path, window, tolerance):
    """Settling time of each node, or how far it ends from its target."""
    plot, time = record(tran_path)
    if time[-1] - time[0] < 2 * window:
        raise MeasureError(f"{tran_path}: record is shorter than two windows")

    signals = {bare(name): name for name in plot.names[1:]}
    times = {}
    for name, target in targets.items():
        if name not in signals:
            raise MeasureError(f"{tran_path}: no vector {name}")
        grid, mean = window_mean(time, plot.vector(signals[name]).real, window)
        outside = np.flatnonzero(np.abs(mean - target) > tolerance)
        if outside.size and outside[-1] == len(grid) - 1:
            times[name] = 1e3 * (mean[-1] - target)
        elif outside.size:
            times[name] = (grid[outside[-1] + 1],)
        else:
            times[name] = (time[0],)
    return times


def rail_up(tran_path, rail, window):
    """Time after which the rail stays within RAIL_MARGIN of its final mean."""
    plot, time = record(tran_path)
    signals = {bare(name): name for name in plot.names[1:]}
    if rail not in signals:
        raise MeasureError(f"{tran_path}: no vector {rail}")
    supply = plot.vector(signals[rail]).real
    _, mean = window_mean(time, supply, window)
    low = np.flatnonzero(supply < mean[-1] - RAIL_MARGIN)
    if not low.size:
        raise MeasureError(f"{tran_path}: {rail} never leaves its final level")
    if low[-1] == len(time) - 1:
        raise MeasureError(f"{tran_path}: {rail} is not back at the end of the record")
    return time[low[-1] + 1]


def slowest(times, nodes, since=0.0):
    """Latest settling time of the nodes in ms after since, or a MeasureError
    that names every node still off at the end with its distance."""
    judged = list(times) if nodes is None else list(nodes)
    missing = [node for node in judged if node not in times]
    if missing:
        return MeasureError(f"no node {missing[0]} in the operating-point file")
    off = [f"{node} {times[node]:+.1f} mV" for node in judged
           if not isinstance(times[node], tuple)]
    if off:
        return MeasureError("at the end of the record " + ", ".join(off)
                            + " from the operating point")
    return 1e3 * max(0.0, max(times[node][0] for node in judged) - since)


def judged(targets, path, window, tolerance, nodes, since=None, rail=None):
    """One record's figure, or the MeasureError that says why it has none."""
    try:
        times = node_times(targets, path, window, tolerance)
        start = rail_up(path, rail, window) if rail else 0.0
    except (MeasureError, OSError) as error:
        return MeasureError(str(error))
    return slowest(times, nodes, start)


def settling(op_path, tran_path, window, tolerance, latched=(), rail=None):
    """Each figure in ms, or the reason it has no value.

    Each record gives its own figures: a latched start that has no record
    leaves latch_ms without a value and the ramp's figures as they are.
    With rail, the record is a supply case, judged from the moment the rail
    is back (settle_ms)."""
    targets = operating_point(op_path)
    if rail:
        figures = {"settle_ms": judged(targets, tran_path, window, tolerance, None,
                                       rail=rail)}
    else:
        figures = {figure: judged(targets, tran_path, window, tolerance, nodes)
                   for figure, nodes in FIGURES.items()}

    # starts from a latched state: every node, the slowest record sets the figure
    if latched:
        results = []
        for path in latched:
            result = judged(targets, path, window, tolerance, None)
            if isinstance(result, MeasureError):
                result = MeasureError(f"{Path(path).name}: {result}")
            results.append(result)
        failed = [result for result in results if isinstance(result, MeasureError)]
        figures["latch_ms"] = MeasureError("; ".join(map(str, failed))) if failed \
            else max(results)
    return figures


TABLE_TIMES = (1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3)


def table(op_path, tran_path, window):
    """Offsets from the operating point in mV, window means, for reading."""
    targets = operating_point(op_path)
    plot = load(tran_path, "time")
    time = plot.vector("time").real
    signals = {bare(name): name for name in plot.names[1:]}
    times = [moment for moment in TABLE_TIMES if moment < time[-1]] + [time[-1]]
    lines = ["node     op (V) " + "".join(f"{1e3 * moment:>9.1f}" for moment in times) + "  ms"]
    for name, target in targets.items():
        if name not in signals:
            raise MeasureError(f"{tran_path}: no vector {name}")
        grid, mean = window_mean(time, plot.vector(signals[name]).real, window)
        picks = [mean[min(len(grid) - 1, np.searchsorted(grid, moment))] for moment in times]
        lines.append(f"{name:8s} {target:7.4f} "
                     + "".join(f"{1e3 * (value - target):+9.1f}" for value in picks))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.startup",
        description="Time after which every node of the operating-point file stays "
                    "within a tolerance of its operating point in a transient.")
    parser.add_argument("oprawfile", metavar="OPRAWFILE")
    parser.add_argument("tranrawfile", metavar="TRANRAWFILE")
    parser.add_argument("--window", metavar="SECONDS", type=float, default=1e-3,
                        help="averaging window, one ripple period (default 1 ms)")
    parser.add_argument("--tolerance", metavar="VOLTS", type=float, default=5e-3,
                        help="band around each operating point (default 5 mV)")
    parser.add_argument("--latched", metavar="TRANRAWFILE", nargs="+", default=[],
                        help="records started from latched states, judged into latch_ms")
    parser.add_argument("--rail", metavar="VECTOR",
                        help="supply vector of a supply case: settle_ms counts from "
                             "the moment that it is back")
    parser.add_argument("--table", action="store_true",
                        help="print each node's offset over time instead of the figure")
    args = parser.parse_args(argv)
    if args.table:
        try:
            print("\n".join(table(args.oprawfile, args.tranrawfile, args.window)))
        except (MeasureError, OSError) as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            return 1
        return 0
    return run(parser.prog, lambda: settling(args.oprawfile, args.tranrawfile,
                                             args.window, args.tolerance, args.latched,
                                             args.rail))


if __name__ == "__main__":
    sys.exit(main())
