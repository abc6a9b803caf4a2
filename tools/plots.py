#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py : typical curves of the datasheet from fresh runs
# ----------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt                                 # noqa: E402
import numpy as np                                              # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, db_at                         # noqa: E402
from measure.psrr import measure as psrr_measure, supply_run    # noqa: E402
from measure.rawfile import load                                # noqa: E402
from measure.response import band_edges                         # noqa: E402
from measure.startup import (bare, operating_point, settling,   # noqa: E402
                             window_mean)

CONFIG = "signoff/arlume.toml"
BUILD  = ROOT / "build" / "plots"
DOC    = ROOT / "doc"

WIDTH          = 6.4
HEIGHT         = 4.0
STARTUP_HEIGHT = 4.8
DPI            = 100
CAPTION_PX     = 28
MAX_BYTES      = 200_000

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
RANGES  = {1.0: ("32 dB", "-"), 0.0: ("20 dB", "--")}

# sign-off run lines: "BENCH CONDITIONS: name=value, ..." or the run's fault
RUN_LINE = re.compile(r"^(\w+) ([^:]*): (.*)$")
FIGURES  = re.compile(r"^\w+=\S")
NETLISTS = re.compile(r"^Not a sign-off\. (?:Schematic of (.*)|Extracted netlists); runs in",
                      re.M)
TITLE    = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C")
GAIN     = re.compile(r"_gain_(\d+(?:\.\d*)?)")
SAMPLE   = re.compile(r"_sample_(\d+)$")
TOTAL    = re.compile(r"^vn_uvrms = (\S+)\s*$", re.M)


class PlotError(Exception):
    pass


@dataclass
class Run:
    command: str
    netlist: str
    folders: list


@dataclass
class Folder:
    path:   Path
    corner: str
    vdd:    str
    temp:   str
    gain:   float
    sample: int


# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

def netlist_words(output):
    match = NETLISTS.search(output)
    if not match:
        raise PlotError("signoff sim did not say which netlists it ran")
    if match.group(1) is None:
        return "every cell extracted"
    plain = [name.strip() for name in re.split(r",|\band\b", match.group(1)) if name.strip()]
    if "core" in plain:
        return "every cell schematic"
    return "drawn core extracted, other cells schematic"


def faults(bench, output):
    lines = []
    for line in output.splitlines():
        match = RUN_LINE.match(line)
        if match and match.group(1) == bench:
            summary = match.group(3)
            if not FIGURES.match(summary) or "runs failed" in summary:
                lines.append(line)
    return lines


def describe(path):
    title = TITLE.match((path / "run.sp").read_text().partition("\n")[0])
    if not title:
        raise PlotError(f"{path}/run.sp: no '* run at CORNER, VDD V, TEMP C' title")
    gain = GAIN.search(path.name)
    sample = SAMPLE.search(path.name)
    return Folder(path, title.group(1), title.group(2), title.group(3),
                  float(gain.group(1)) if gain else None,
                  int(sample.group(1)) if sample else 0)


def simulate(bench, options, jobs, expected):
    """Run one bench through the sign-off into build/plots/BENCH."""
    out = BUILD / bench
    shutil.rmtree(out, ignore_errors=True)
    shown = ["signoff", "sim", CONFIG, bench, *options]
    command = shown + ["-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    # A row's limit missed at one of the swept conditions also gives exit 1,
    # so the runs are judged by their own lines.
    broken = faults(bench, result.stdout)
    if broken:
        raise PlotError(f"signoff sim {bench}: {broken[0]}")
    missed = re.search(r"^row \S+, missed", result.stdout, re.M)
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}")

    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != expected:
        raise PlotError(f"{out}/spec/{bench}: {len(folders)} run folders, expected {expected}")
    return Run(" ".join(shown), netlist_words(result.stdout),
               [describe(path) for path in folders])


def corner_words(folders):
    seen = {}
    for folder in sorted(folders, key=lambda one: list(COLOURS).index(one.corner)):
        seen.setdefault(folder.corner, f"{folder.corner} {folder.temp} C {folder.vdd} V")
    return ", ".join(seen.values())


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------

def figure(title, caption, rows=1, height=HEIGHT):
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                         "axes.grid": True, "grid.color": "0.85", "grid.linewidth": 0.6})
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(WIDTH, height), dpi=DPI)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 5 / (height * DPI), caption, fontsize=6.5, color="0.35", va="bottom")
    return fig, axes


def save(fig, name):
    path = DOC / f"plot_{name}.png"
    fig.tight_layout(rect=(0, CAPTION_PX / (fig.get_figheight() * DPI), 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)}: {size} bytes, over {MAX_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size} bytes", flush=True)


def caption(run):
    return f"{run.command}\n{corner_words(run.folders)}, {run.netlist}"


def raw(folder, name, scale):
    path = folder.path / name
    if not path.exists():
        raise PlotError(f"{path}: no raw file")
    return load(path, scale)


# ----------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------

def plot_gain(jobs):
    run = simulate("channel", ["--corner", "tt,ss,ff", "--at", "gain=0,1"], jobs, 6)
    fig, axes = figure("Gain against frequency", caption(run))

    for folder in sorted(run.folders, key=lambda one: (-one.gain, list(COLOURS).index(one.corner))):
        plot = raw(folder, "channel.raw", "frequency")
        frequency = plot.vector("frequency").real
        magnitude = np.abs(plot.difference("v(outp)", "v(outn)")
                           / plot.difference("v(inp)", "v(inn)"))
        words, style = RANGES[folder.gain]
        axes.semilogx(frequency, 20 * np.log10(magnitude), style,
                      color=COLOURS[folder.corner], linewidth=1.2,
                      label=f"{folder.corner}, {words} range")

        low, high = band_edges(frequency, magnitude)
        print(f"gain {folder.corner} {words}: {db_at(frequency, magnitude, 10.0):.2f} dB "
              f"at 10 Hz, -3 dB at {low:.3g} Hz and {high:.4g} Hz")

    axes.set_xlim(1e-3, 1e4)
    axes.set_ylim(-10, 40)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(loc="lower center", ncol=2)
    save(fig, "gain")


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

# The bench prints only the total, so a copy of each run's deck writes the
# spectra too. ngspice keeps them in noise1 and the totals in noise2.
DENSITY_LINES = ["setplot noise1", "if $opok = 1",
                 "write density.raw inoise_spectrum onoise_spectrum", "end"]


def density_deck(text, path):
    lines = text.splitlines()
    analyses = [index for index, line in enumerate(lines) if re.match(r"noise\s", line.strip())]
    if len(analyses) != 1:
        raise PlotError(f"{path}: expected one noise analysis, found {len(analyses)}")
    after = analyses[0] + 1
    return "\n".join(lines[:after] + DENSITY_LINES + lines[after:]) + "\n"


def write_density(folder):
    deck = folder.path / "density.sp"
    deck.write_text(density_deck((folder.path / "run.sp").read_text(), folder.path / "run.sp"))
    (folder.path / "density.raw").unlink(missing_ok=True)
    with open(folder.path / "density.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder.path,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder.path / "density.log").read_text(errors="replace")
    if result.returncode != 0:
        raise PlotError(f"ngspice exited with {result.returncode}, see {folder.path}/density.log")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise PlotError(f"{folder.path}/density.log: {errors[0].strip()}")
    total = TOTAL.findall(output)
    return float(total[-1]) if total else None


def plot_noise(jobs):
    run = simulate("noise", ["--corner", "tt,ss,ff", "--at", "gain=1"], jobs, 3)
    print(f"$ ngspice -b density.sp in each run folder of {BUILD.relative_to(ROOT)}/noise",
          flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        totals = list(pool.map(write_density, run.folders))

    text = (f"{run.command}, then each run.sp with a write of the density\n"
            f"{corner_words(run.folders)}, {run.netlist}")
    fig, axes = figure("Input-referred noise density, 32 dB range", text)
    for folder, total in sorted(zip(run.folders, totals),
                                key=lambda pair: list(COLOURS).index(pair[0].corner)):
        plot = raw(folder, "density.raw", "frequency")
        frequency = plot.vector("frequency").real

        # noise is referred to vsp, and the differential input is twice vsp
        density = 2e9 * np.abs(plot.vector("inoise_spectrum"))
        axes.loglog(frequency, density, color=COLOURS[folder.corner], linewidth=1.2,
                    label=f"{folder.corner}, {folder.temp} C, {folder.vdd} V")

        at_ten = 10 ** np.interp(1.0, np.log10(frequency), np.log10(density))
        echoed = f", total {total:.3g} uVrms as the deck printed it" if total else ""
        print(f"noise {folder.corner}: {at_ten:.0f} nV/sqrt(Hz) at 10 Hz, sweep "
              f"{frequency[0]:g} to {frequency[-1]:.4g} Hz{echoed}")

    axes.set_xlim(1, 150)
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100, 150])
    axes.set_yticks([value for value in (200, 500, 1000, 2000, 5000, 10000, 20000, 50000)
                     if axes.get_ylim()[0] <= value <= axes.get_ylim()[1]])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/\u221aHz)")
    axes.legend(loc="upper right")
    save(fig, "noise")


# ----------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------

SAMPLES = 20


def psrr_curve(folder):
    signal = raw(folder, "signal.raw", "frequency")
    supply = raw(folder, "supply.raw", "frequency")
    if supply_run(signal) or not supply_run(supply):
        raise PlotError(f"{folder.path}: signal.raw and supply.raw do not hold "
                        "one signal run and one supply run")
    frequency = signal.vector("frequency").real
    if not np.array_equal(frequency, supply.vector("frequency").real):
        raise PlotError(f"{folder.path}: the two runs have different sweeps")

    gain = np.abs(signal.difference("v(outp)", "v(outn)") / signal.difference("v(inp)", "v(inn)"))
    leak = np.abs(supply.difference("v(outp)", "v(outn)") / supply.vector("v(vdd)"))
    at_hundred = psrr_measure([folder.path / "signal.raw", folder.path / "supply.raw"],
                              100.0)["psrr_db"]
    return frequency, 20 * np.log10(gain) - 20 * np.log10(leak), at_hundred


def plot_psrr(jobs):
    run = simulate("psrr", ["--corner", "tt", "--at", "gain=1", "--samples", str(SAMPLES)],
                   jobs, SAMPLES)
    fig, axes = figure("Input-referred PSRR, 32 dB range, mismatch samples", caption(run))

    curves = {folder.sample: psrr_curve(folder) for folder in run.folders}
    worst = min(curves, key=lambda sample: curves[sample][2])
    for sample, (frequency, psrr, _) in sorted(curves.items()):
        if sample != worst:
            axes.semilogx(frequency, psrr, color="0.6", linewidth=0.7)
    frequency, psrr, at_hundred = curves[worst]
    axes.semilogx(frequency, psrr, color="tab:red", linewidth=1.6,
                  label=f"worst at 100 Hz, sample {worst}")
    axes.plot([100.0], [at_hundred], "o", color="tab:red", markersize=5)
    axes.annotate(f"{at_hundred:.1f} dB", (100.0, at_hundred), textcoords="offset points",
                  xytext=(-52, -16), color="tab:red")
    axes.plot([], [], color="0.6", linewidth=0.7, label=f"the other {len(curves) - 1} samples")

    figures = sorted(value for _, _, value in curves.values())
    print(f"psrr tt: worst {at_hundred:.1f} dB at 100 Hz (sample {worst}), "
          f"best {figures[-1]:.1f} dB, median {np.median(figures):.1f} dB")

    axes.set_xlim(10, 1e3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR, input-referred (dB)")
    axes.legend(loc="upper right")
    save(fig, "psrr")


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

WINDOW    = 1e-3
TOLERANCE = 5e-3
LIMIT_MV  = 30

# vector of startup.raw: label, colour, style
NODES = {
    "vmid": ("VMID",           "tab:blue",   "-"),
    "vn":   ("VN",             "tab:orange", "-"),
    "vb":   ("VB",             "tab:green",  "-"),
    "yr":   ("YR",             "tab:olive",  "--"),
    "va":   ("VA",             "tab:purple", "-"),
    "xcm":  ("X, common mode", "tab:red",    "--"),
    "vt":   ("VT",             "tab:brown",  "-"),
    "cmc":  ("CMC",            "tab:pink",   "-"),
    "ocm":  ("OUT, common mode", "tab:cyan", "-"),
    "b1":   ("B1",             "0.3",        "-"),
    "b2":   ("B2",             "0.3",        ":"),
}


def plot_startup(jobs):
    run = simulate("startup", ["--corner", "tt", "--at", "gain=0"], jobs, 1)
    folder = run.folders[0]
    plot = raw(folder, "startup.raw", "time")
    signals = {bare(name): name for name in plot.names[1:]}
    missing = [name for name in NODES if name not in signals]
    if missing:
        raise PlotError(f"{folder.path}/startup.raw: no vector {', '.join(missing)}")
    if not (folder.path / "startup_op.raw").exists():
        raise PlotError(f"{folder.path}/startup_op.raw: no raw file")
    targets = operating_point(folder.path / "startup_op.raw")

    # The 20 mV ripple on the rail would hide the nodes, so each is drawn as
    # its mean over one ripple period, as the start-up row judges it.
    fig, (upper, lower) = figure("Start-up on a 1 ms supply ramp, 20 dB range",
                                 caption(run), rows=2, height=STARTUP_HEIGHT)
    seconds = plot.vector("time").real
    for name, (label, colour, style) in NODES.items():
        grid, mean = window_mean(seconds, plot.vector(signals[name]).real, WINDOW)
        upper.plot(1e3 * grid, mean, style, color=colour, linewidth=1.0, label=label)
        lower.plot(1e3 * grid, 1e3 * (mean - targets[name]), style, color=colour,
                   linewidth=1.0)

    figures = settling(folder.path / "startup_op.raw", folder.path / "startup.raw",
                       WINDOW, TOLERANCE)
    settled = figures["startup_ms"]
    if isinstance(settled, MeasureError):
        print(f"startup tt: not settled, {settled}")
    else:
        for axes in (upper, lower):
            axes.axvline(settled, color="0.4", linewidth=0.8, linestyle="-.")
        lower.annotate(f"settled, {settled:.1f} ms", (settled, -LIMIT_MV),
                       textcoords="offset points", xytext=(4, 4), fontsize=8, color="0.25")
        others = ", ".join(f"{name} {value:.1f} ms" for name, value in figures.items()
                           if name != "startup_ms" and not isinstance(value, MeasureError))
        print(f"startup tt: every node within {1e3 * TOLERANCE:g} mV of its operating point "
              f"after {settled:.1f} ms" + (f", {others}" if others else ""))
    print("startup tt operating point: "
          + ", ".join(f"{name} {value:.3f} V" for name, value in targets.items()))

    lower.axhspan(-1e3 * TOLERANCE, 1e3 * TOLERANCE, color="0.9", zorder=0)
    lower.set_ylim(-LIMIT_MV, LIMIT_MV)
    lower.set_xlim(0, 100)
    lower.set_xlabel("Time (ms)")
    lower.set_ylabel("From op. point (mV)")
    upper.set_ylabel("1 ms mean (V)")
    upper.tick_params(labelbottom=False)
    upper.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    save(fig, "startup")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

PLOTS = {"gain": plot_gain, "noise": plot_noise, "psrr": plot_psrr, "startup": plot_startup}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="plots",
        description="Typical curves of doc/datasheet.rst from fresh runs of signoff sim.")
    parser.add_argument("--only", choices=list(PLOTS), help="draw this plot alone")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="simulations at a time (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes 1 or more")

    for name in [args.only] if args.only else PLOTS:
        begin = time.monotonic()
        try:
            PLOTS[name](args.jobs)
        except (PlotError, MeasureError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {time.monotonic() - begin:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
