#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mc.py : mismatch run of the channel, one line a sample
# ----------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.startup import node_times, operating_point  # noqa: E402

CONFIG = "signoff/arlume.toml"

POINT = re.compile(r"operating point: .*\bvt (\S+) cmc .*")
YR = re.compile(r"operating point: .*\byr (\S+) va ")
REGULATION = re.compile(r"operating point in regulation: (\d)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def simulate(bench, corner, gain, samples, out, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"gain={gain}",
               "--samples", str(samples), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def read(folder):
    """Figures of one sample's run folder; empty when the run left nothing."""
    text = ""
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            text += path.read_text(errors="replace")
    figures = {key: value for key, value in FIGURE.findall(text)}
    for pattern, key in ((POINT, "vt_v"), (YR, "yr_v"), (REGULATION, "regulated")):
        match = pattern.search(text)
        if match:
            figures[key] = match.group(1)
    return figures


def sample_folders(out, bench, corner, gain):
    """Run folder of each sample. Where a bench also runs at the fixed
    conditions of another row (the supply current at 0.5 V, 27 C), the
    folder at the corner's own conditions is taken."""
    runs = out / "spec" / bench
    found = {}
    for folder in sorted(runs.glob(f"{corner}_gain_{gain}*_sample_*")):
        sample = int(folder.name.rsplit("_", 1)[1])
        if sample not in found or "_temp_" not in folder.name:
            found[sample] = folder
    return found


def number(figures, key, scale=1.0):
    try:
        return f"{float(figures[key]) * scale:.4g}"
    except (KeyError, ValueError):
        return "-"


# A latched state holds X's common mode 20 to 30 mV off VA and the outputs
# at a rail, some 250 mV off: a record that ends with either this far off
# has latched. Smaller offsets are a node that has not settled.
STATE = {"xcm": 15.0, "ocm": 50.0}
RECORDS = ("startup.raw", "latch_low.raw", "latch_high.raw")


def settled(figures):
    """True when the ramp, X's common mode and both latched starts settle in 50 ms."""
    try:
        return all(float(figures[key]) <= 50.0
                   for key in ("startup_ms", "x_settle_ms", "latch_ms"))
    except (KeyError, ValueError):
        return False


def ends_off(folder):
    """Nodes that end more than 5 mV off their operating point, {node: worst mV}.

    None when a record is missing or unreadable, which counts as latched."""
    worst = {}
    try:
        targets = operating_point(folder / "startup_op.raw")
    except (MeasureError, OSError):
        return None
    for record in RECORDS:
        try:
            times = node_times(targets, folder / record, 1e-3, 5e-3)
        except (MeasureError, OSError):
            return None
        for node, result in times.items():
            # a tuple is the time that the node settled, a number its
            # distance from the target at the end in mV
            if isinstance(result, tuple):
                continue
            if abs(result) > abs(worst.get(node, 0.0)):
                worst[node] = result
    return worst


def main():
    parser = argparse.ArgumentParser(description="mismatch run of the channel at one corner")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--report", action="store_true",
                        help="read the run folders of the last run again, simulate nothing")
    args = parser.parse_args()

    missing = 0
    for gain in (1, 0):
        folder = ROOT / "build" / "mc" / args.corner
        channel = folder / f"channel_{gain}"
        idd = folder / f"idd_{gain}"
        start = folder / f"startup_{gain}"
        if not args.report:
            for bench, out in (("channel", channel), ("idd", idd), ("startup", start)):
                simulate(bench, args.corner, gain, args.samples, out, args.schematic)
        ac = sample_folders(channel, "channel", args.corner, gain)
        current = sample_folders(idd, "idd", args.corner, gain)
        ramp = sample_folders(start, "startup", args.corner, gain)

        print(f"range {32 if gain else 20} dB, {args.corner}, {args.samples} samples")
        print(f"{'sample':>6} {'gain_db':>8} {'fh_hz':>8} {'fl_hz':>9} {'vt_v':>7} "
              f"{'yr_v':>7} {'idd_na':>7} {'regulated':>9} {'start_ms':>8} {'latch_ms':>8}")
        unregulated = 0
        latched = []
        unsettled = []
        nodes_off = {}
        for sample in range(1, args.samples + 1):
            figures = read(ac[sample]) if sample in ac else {}
            supply = read(current[sample]) if sample in current else {}
            starts = read(ramp[sample]) if sample in ramp else {}
            regulated = figures.get("regulated") == "1" and supply.get("regulated") == "1"
            if not figures or not supply or not starts:
                missing += 1
            if not regulated:
                unregulated += 1
            # A sample latches when X's or the outputs' common mode ends a
            # latched state's distance off in the ramp or a latched start.
            # Any node that ends more than 5 mV off its operating point is
            # listed.
            off = ends_off(ramp[sample]) if sample in ramp else None
            if off is None or any(abs(off.get(node, 0.0)) > limit
                                  for node, limit in STATE.items()):
                latched.append(sample)
            elif not settled(starts):
                unsettled.append(sample)
                for node, offset in off.items():
                    if abs(offset) > abs(nodes_off.get(node, 0.0)):
                        nodes_off[node] = offset
            print(f"{sample:>6} {number(figures, 'gain_db'):>8} {number(figures, 'fh_hz'):>8} "
                  f"{number(figures, 'fl_hz'):>9} {number(figures, 'vt_v'):>7} "
                  f"{number(figures, 'yr_v'):>7} {number(supply, 'idd_na'):>7} "
                  f"{'yes' if regulated else 'no':>9} {number(starts, 'startup_ms'):>8} "
                  f"{number(starts, 'latch_ms'):>8}")
        print(f"out of regulation or without a value: {unregulated} of {args.samples}")
        print(f"latched (X's common mode over 15 mV or the outputs' over 50 mV off at "
              f"the end, or a record missing): {len(latched)} "
              f"of {args.samples}"
              + (f" (samples {' '.join(str(n) for n in latched)})" if latched else ""))
        print(f"back from every start, but not every node within 5 mV of its operating "
              f"point by 50 ms: {len(unsettled)} of {args.samples}"
              + (" (worst end: " + ", ".join(f"{node} {offset:+.1f} mV" for node, offset
                                            in sorted(nodes_off.items())) + ")"
                 if nodes_off else ""))
        print()
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
