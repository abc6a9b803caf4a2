#!/usr/bin/env python3
# ----------------------------------------------------------------------
# longrun.py : 4 s ripple record of the model at each corner
# ----------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError    # noqa: E402
from measure.spur import measure    # noqa: E402

LIMITS   = ROOT / "signoff" / "arlume.limits.toml"
TEMPLATE = ROOT / "benches" / "longrun.sp"
OSDI     = ROOT / "build" / "model" / "arlume.osdi"
CARD     = "arlume_fit.inc"

SIGNAL    = 10.0
TONE      = 1e3
HARMONICS = [TONE * order for order in range(2, 21)]
SETTLE    = 1.0
SPAN      = 3.0

# The model's poles filter the 1 us ripple edges: at tt with a trial card of
# typical values, 2 us and 8 us moved the spur by under 0.01 dB against 4 us.
STEP      = 4e-6

RECORDS = {"fitted": "longrun.raw", "floor": "longrun_floor.raw"}
ECHO    = re.compile(r"^record (\S+) psrr_db (\S+)\s*$", re.M)
HEADER  = re.compile(r"^(\*|\.param\b|\.options?\b|\.temp\b|\.lib\b|\.include\s+/)", re.I)
PATHS   = re.compile(r"^(\.include|pre_osdi)\s+(\S+)\s*$", re.I | re.M)


class LongrunError(Exception):
    pass


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

def specification():
    """Corners {name: (vdd, temp)} and the PSRR floor of the limits file."""
    with open(LIMITS, "rb") as stream:
        limits = tomllib.load(stream)
    corners = {corner["name"]: (corner["vdd"], corner["temp"]) for corner in limits["corner"]}
    floors = [row["min"] for row in limits["spec"] if row["figure"] == "psrr.psrr_db"]
    if len(floors) != 1:
        raise LongrunError(f"{LIMITS.name}: expected one row on psrr.psrr_db, found {len(floors)}")
    return corners, floors[0]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def header(folder, corner, corners):
    """The corner's header as the sign-off wrote it in the run folder, or
    its temperature and supply from the limits file, and where it came from."""
    if (folder / "header.spice").exists():
        source = folder / "header.spice"
        lines = source.read_text().splitlines()
    elif (folder / "run.sp").exists():
        # a deck bench's run.sp opens with the header, up to the deck's own lines
        source = folder / "run.sp"
        lines = []
        for line in source.read_text().splitlines():
            if line.strip() and not HEADER.match(line.strip()):
                break
            lines.append(line)
    else:
        vdd, temp = corners[corner]
        return ([f".temp {temp:g}", f".param vdd={vdd:g}"],
                f"{relative(LIMITS)} ({vdd:g} V, {temp:g} C)")

    # the deck sets its own range
    lines = [line for line in lines if not re.match(r"\.param\s+gain\s*=", line.strip(), re.I)]
    text = "\n".join(lines)
    temp = re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temp or not vdd:
        raise LongrunError(f"{source}: header lacks .temp or .param vdd")
    return lines, f"{relative(source)} ({vdd[-1]} V, {temp[-1]} C)"


def absolute(match):
    path = Path(match.group(2))
    if not path.is_absolute():
        path = ROOT / path
    return f"{match.group(1)} {path}"


def deck(header_lines, card, step, floor):
    template = TEMPLATE.read_text()
    title, _, body = template.partition("\n")
    return "\n".join([
        title,
        *header_lines,
        f".param maxstep={step:g}",
        f".param psrr_floor={floor:g}",
        f".include {card}",
        PATHS.sub(absolute, body),
    ])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def simulate(folder, text):
    """Run the deck in folder; the seconds ngspice took and the PSRR of
    each record as the deck echoed it."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in RECORDS.values():
        (folder / name).unlink(missing_ok=True)
    (folder / "longrun.sp").write_text(text)

    begin = time.monotonic()
    with open(folder / "longrun.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "longrun.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - begin

    output = (folder / "longrun.log").read_text(errors="replace")
    if result.returncode != 0:
        raise LongrunError(f"ngspice exited with {result.returncode}, see {folder}/longrun.log")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise LongrunError(f"{folder}/longrun.log: {errors[0].strip()}")
    echoed = {name: float(value) for name, value in ECHO.findall(output)}
    return seconds, echoed


def corner_of(argument, corners):
    corner, equals, folder = argument.partition("=")
    if equals:
        if corner not in corners:
            raise LongrunError(f"unknown corner '{corner}' in '{argument}'")
        return corner, Path(folder)

    # a run folder of the sign-off is named after its corner, then its conditions
    folder = Path(argument)
    match = re.match(r"([a-z]+)(_|$)", folder.resolve().name)
    if not match or match.group(1) not in corners:
        raise LongrunError(f"cannot tell the corner of {argument}; give it as CORNER=FOLDER")
    return match.group(1), folder


def run_corner(corner, folder, out, step, corners, floor):
    card = (folder / CARD).resolve()
    if not card.exists():
        raise LongrunError(f"{folder} holds no {CARD}")
    if not re.search(r"^\.model\s+arlume_fit\s+arlume_model\b", card.read_text(), re.M | re.I):
        raise LongrunError(f"{card} holds no card '.model arlume_fit arlume_model'")
    lines, source = header(folder.resolve(), corner, corners)
    run = out / corner
    seconds, echoed = simulate(run, deck(lines, card, step, floor))

    results = {}
    for kind, name in RECORDS.items():
        if name not in echoed:
            raise LongrunError(f"{run}/longrun.log: no supply rejection echoed for {name}")
        figures = measure(run / name, "vout", "vin", SIGNAL, TONE, HARMONICS, SETTLE, SPAN)
        figures["psrr_db"] = echoed[name]
        results[kind] = figures
    if abs(results["floor"]["psrr_db"] - floor) > 1e-9:
        raise LongrunError(f"{run}: the floor record ran at psrr_db "
                           f"{results['floor']['psrr_db']:g}, not {floor:g}")
    return {"card": card, "header": source, "seconds": seconds, **results}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def relative(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def line(corner, figures, floor=None):
    label = (f"longrun {corner}, psrr_db at the {floor:g} dB floor:" if floor is not None
             else f"longrun {corner}:")
    return (f"{label} gain {figures['gain_db']:.1f} dB at {SIGNAL:g} Hz, "
            f"spur {TONE / 1e3:g} kHz {figures['spur_uvpk']:#.3g} uVpk input-referred "
            f"({figures['spur_dbc']:.1f} dB under the {figures['input_mvpk']:.3g} mV input), "
            f"largest harmonic {figures['harmonic_hz'] / 1e3:g} kHz "
            f"{figures['harmonic_uvpk']:#.3g} uVpk")


def table(results, step, floor):
    rows = []
    for corner, result in results.items():
        for kind in RECORDS:
            figures = result[kind]
            rows.append(f"| {corner} | {figures['psrr_db']:g}"
                        f"{' (floor)' if kind == 'floor' else ''} "
                        f"| {figures['gain_db']:.2f} | {figures['spur_uvpk']:#.3g} "
                        f"| {figures['spur_dbc']:.1f} | {figures['harmonic_hz'] / 1e3:g} "
                        f"| {figures['harmonic_uvpk']:#.3g} |")
    sources = "\n".join(f"| {corner} | {relative(result['card'])} | {result['header']} "
                        f"| {result['seconds']:.1f} |"
                        for corner, result in results.items())
    return f"""# Supply ripple of the Arlume model

## 1. Ripple spur

The spur is measured on 4 s transients of the Verilog-A model in the 32 dB
range, with a 20 mV peak-to-peak square ripple at 1 kHz (1 us edges) on VDD
and a 1 mV peak differential sine at 10 Hz through the electrode model. The
ngspice run starts from the operating point with a maximum step of
{step * 1e6:g} us, and the amplitudes are projected over the last {SPAN:g} s. The
spur and the largest harmonic (2 to 20 kHz) are referred to the input by the
gain at 10 Hz. Each corner is run with the card's psrr_db and again with
psrr_db at the specification's floor of {floor:g} dB.

The table lists the figures of each corner and record.

| corner | psrr_db (dB) | gain at 10 Hz (dB) | spur at 1 kHz (uVpk) | under the input (dB) | largest harmonic (kHz) | harmonic (uVpk) |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

## 2. Sources

The model's parameters of each corner come from the card listed below, and
the corner's temperature and supply from the header.

| corner | card | header | ngspice run (s) |
|---|---|---|---|
{sources}
"""


def main():
    parser = argparse.ArgumentParser(
        description="4 s ripple record of the Verilog-A model at each corner")
    parser.add_argument("folders", nargs="+", metavar="[CORNER=]FOLDER",
                        help=f"folder holding the corner's {CARD}, a sign-off run "
                             "folder named after its corner, or CORNER=FOLDER")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "longrun",
                        help="folder for the decks and records (default build/longrun)")
    parser.add_argument("--step", type=float, default=STEP,
                        help=f"maximum time step in s (default {STEP:g})")
    parser.add_argument("-j", "--jobs", type=int, default=1, choices=(1, 2, 3),
                        help="ngspice runs at a time (default 1)")
    args = parser.parse_args()

    try:
        if not OSDI.exists():
            raise LongrunError(f"{relative(OSDI)} is missing; run make model")
        corners, floor = specification()
        chosen = {}
        for argument in args.folders:
            corner, folder = corner_of(argument, corners)
            if corner in chosen:
                raise LongrunError(f"corner {corner} is given twice "
                                   f"({chosen[corner]} and {folder})")
            chosen[corner] = folder
        chosen = {corner: chosen[corner] for corner in corners if corner in chosen}

        out = args.out.resolve()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner: pool.submit(run_corner, corner, folder, out, args.step,
                                           corners, floor)
                       for corner, folder in chosen.items()}
            results = {corner: future.result() for corner, future in futures.items()}
    except (LongrunError, MeasureError, OSError) as error:
        print(f"longrun: {error}", file=sys.stderr)
        return 1

    for corner, result in results.items():
        print(line(corner, result["fitted"]) + f" (card psrr_db {result['fitted']['psrr_db']:g})")
        print(line(corner, result["floor"], floor))
        print(f"longrun {corner}: ngspice {result['seconds']:.1f} s for both records, "
              f"card {relative(result['card'])}, header from {result['header']}")
    report = out / "longrun.md"
    report.write_text(table(results, args.step, floor))
    print(f"longrun: table in {relative(report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
