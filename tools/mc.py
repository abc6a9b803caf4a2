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
CONFIG = "signoff/arlume.toml"

POINT = re.compile(r"operating point: .*\bvt (\S+) cmc .*")
YR = re.compile(r"operating point: .*\byr (\S+) va ")
REGULATION = re.compile(r"operating point in regulation: (\d)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def simulate(bench, gain, samples, out, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", f"gain={gain}",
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


def sample_folders(out, bench, gain):
    runs = out / "spec" / bench
    found = {}
    for folder in runs.glob(f"tt_gain_{gain}*_sample_*"):
        found[int(folder.name.rsplit("_", 1)[1])] = folder
    return found


def number(figures, key, scale=1.0):
    try:
        return f"{float(figures[key]) * scale:.4g}"
    except (KeyError, ValueError):
        return "-"


def main():
    parser = argparse.ArgumentParser(description="mismatch run of the channel at tt")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args()

    missing = 0
    for gain in (1, 0):
        channel = ROOT / "build" / "mc" / f"channel_{gain}"
        idd = ROOT / "build" / "mc" / f"idd_{gain}"
        simulate("channel", gain, args.samples, channel, args.schematic)
        simulate("idd", gain, args.samples, idd, args.schematic)
        ac = sample_folders(channel, "channel", gain)
        current = sample_folders(idd, "idd", gain)

        print(f"range {32 if gain else 20} dB, tt, {args.samples} samples")
        print(f"{'sample':>6} {'gain_db':>8} {'fh_hz':>8} {'fl_hz':>9} {'vt_v':>7} "
              f"{'yr_v':>7} {'idd_na':>7} {'regulated':>9}")
        unregulated = 0
        for sample in range(1, args.samples + 1):
            figures = read(ac[sample]) if sample in ac else {}
            supply = read(current[sample]) if sample in current else {}
            regulated = figures.get("regulated") == "1" and supply.get("regulated") == "1"
            if not figures or not supply:
                missing += 1
            if not regulated:
                unregulated += 1
            print(f"{sample:>6} {number(figures, 'gain_db'):>8} {number(figures, 'fh_hz'):>8} "
                  f"{number(figures, 'fl_hz'):>9} {number(figures, 'vt_v'):>7} "
                  f"{number(figures, 'yr_v'):>7} {number(supply, 'idd_na'):>7} "
                  f"{'yes' if regulated else 'no':>9}")
        print(f"out of regulation or without a value: {unregulated} of {args.samples}")
        print()
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
