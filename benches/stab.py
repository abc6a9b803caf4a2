#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stab.py : loop gains of the channel by double injection
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, subcircuit                # noqa: E402
from measure.loopgain import loop, peak_db, phase_margin    # noqa: E402

# ----------------------------------------------------------------------
# Breaks
# ----------------------------------------------------------------------

# loop: (instance whose net is split, net, loaded-side net, side-2 net,
#        side-2 sign, figure)
BREAKS = {
    "diff":    ("xcore",   "X1",  "X1C",  "X2", -1, "pm_diff_deg"),
    "cm":      ("xcore",   "X1",  "X1C",  "X2", +1, "cm_loop_peak_db"),
    "cmfb":    ("xstage2", "CMC", "CMCL", None, 0,  "pm_cmfb_deg"),
    "outer":   ("xcore",   "VT",  "VTL",  None, 0,  "pm_outer_cm_deg"),
    "replica": ("xcore",   "VB",  "VBR",  None, 0,  "pm_replica_deg"),
}

SWEEP = "dec 20 1m 1meg"

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------


def open_core(core):
    """The core with the replica's gates (VBR) split from VB, which drives them.

    The replica's NMOS are the devices with their gate on VB and their body
    on BR, in the schematic (XMNRM, XMNRT) and in the extracted core alike,
    where Magic names the nets in lower case and the devices by number."""
    lines = core.splitlines()
    vb = None
    found = 0
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and "fet" in fields[5] and \
                fields[2].upper() == "VB" and fields[4].upper() == "BR":
            vb = fields[2]
            fields[2] = "VBR"
            found += 1
            lines[index] = " ".join(fields)
    if not found:
        raise MeasureError("core has no device with its gate on VB and its body on BR")
    header = lines[0].split()
    header[1] = "core_open"
    lines[0] = " ".join(header + [vb, "VBR"])
    return "\n".join(lines) + "\n"


def open_channel(top):
    """The channel with every break split and a probe in each."""
    body = []
    for line in subcircuit(top, "arlume").splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        nets = fields[1:-1]
        cell = fields[-1]
        for loop_name, (instance, net, loaded, side2, sign, _) in BREAKS.items():
            if name != instance or loop_name in ("cm", "replica"):
                continue
            nets = [loaded if n == net else n for n in nets]
            if side2:
                nets = [side2 + "C" if n == side2 else n for n in nets]
        if name == "xcore":
            cell = "core_open"
            nets += ["VB", "VBR"]
        body.append(" ".join([fields[0]] + nets + [cell]))

    probes = [
        "vx1  X1C  X1  dc 0 ac {va_x}",
        "vx2  X2C  X2  dc 0 ac {va_x*sx}",
        "ix1  0    X1  dc 0 ac {ib_x}",
        "ix2  0    X2  dc 0 ac {ib_x*sx}",
        "vcmfb CMCL CMC dc 0 ac {va_cmfb}",
        "icmfb 0    CMC dc 0 ac {ib_cmfb}",
        "vouter VTL VT dc 0 ac {va_outer}",
        "iouter 0   VT dc 0 ac {ib_outer}",
        "vreplica VBR VB dc 0 ac {va_replica}",
        "ireplica 0   VB dc 0 ac {ib_replica}",
    ]
    header = subcircuit(top, "arlume").splitlines()[0].replace(" arlume ", " arlume_open ", 1)
    return "\n".join([header] + body + probes + [".ends"]) + "\n"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

PROBE = {"diff": "x", "cm": "x", "cmfb": "cmfb", "outer": "outer",
         "replica": "replica"}
LOADED = {"diff": "x1c", "cm": "x1c", "cmfb": "cmcl", "outer": "vtl",
          "replica": "vbr"}
SOURCE = {"diff": "vx1", "cm": "vx1", "cmfb": "vcmfb", "outer": "vouter",
          "replica": "vreplica"}


def open_deck(title, header, cells, parameters):
    """Deck lines of the open channel up to its checked operating point."""
    return [
        title,
        f".include {header}",
        f".param electrode_noise=1 sx=-1 {parameters}",
        cells,
        (ROOT / "benches" / "fixture.inc").read_text().replace(" arlume\n", " arlume_open\n"),
        "vdd  vdd 0 {vdd}",
        "vsp  sp body 0",
        "vsn  sn body 0",
        ".control",
        # one thread a run: ngspice starts two OpenMP threads by default,
        # and CI already runs one simulation on each core
        "set num_threads=1",
        # no transient fallback: an .op that stepping cannot solve fails
        "optran 1 1 1 0 0 0",
        # operating point to 1 mV: the teraohm nodes, design notes 7.1
        "option vntol=1e-3 reltol=1e-3 itl1=500",
        "op",
        # VB is a net of the open channel, no longer inside the core
        (ROOT / "benches" / "opcheck.inc").read_text().replace("xdut.xcore.vb", "xdut.vb"),
        "if $opok = 0",
        "  quit 1",
        "end",
    ]


def deck(header, cells, gain):
    zero = " ".join(f"va_{p}=0 ib_{p}=0" for p in sorted(set(PROBE.values())))
    text = open_deck("* stab : loop gains by double injection", header, cells,
                     f"gain={gain} {zero}")
    for name in BREAKS:
        probe = PROBE[name]
        sign = BREAKS[name][4] or -1
        for run, source in (("v", "va"), ("i", "ib")):
            text += [
                f"alterparam sx={sign}",
                f"alterparam {source}_{probe}=1",
                "reset",
                "option vntol=1e-3 reltol=1e-3 itl1=500",
                f"ac {SWEEP}",
                f"let vload = v(xdut.{LOADED[name]})",
                f"let iprobe = -i(v.xdut.{SOURCE[name]})",
                f"write stab_{name}_{run}.raw vload iprobe",
                f"alterparam {source}_{probe}=0",
            ]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def inputs(default_gain):
    """Header, netlist, run folder and gain that the sign-off passes."""
    return (os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ.get("SIGNOFF_GAIN", default_gain)))


def simulate(folder, name, text):
    """Run one deck in the run folder; its output goes to NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed or the operating point is out of "
                           f"regulation, see {name}.log")
    return result.stdout


def main():
    try:
        header, netlist, folder, gain = inputs("0")
    except (KeyError, ValueError, OSError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    try:
        # Every loop runs on the core that the channel lists, the drawn one
        # extracted or the schematic; the replica loop is broken inside it.
        cells = netlist + open_core(subcircuit(netlist, "core")) + \
            open_channel((ROOT / "spice" / "arlume.spice").read_text())
        simulate(folder, "stab", deck(header, cells, gain))

        figures = {}
        for name, (*_, figure) in BREAKS.items():
            frequency, ratio = loop(folder / f"stab_{name}_v.raw",
                                    folder / f"stab_{name}_i.raw", "v(vload)", "i(iprobe)")
            try:
                figures[figure] = peak_db(ratio) if name == "cm" else \
                    phase_margin(frequency, ratio)
            except MeasureError as error:
                print(f"stab: {figure}: {error}", file=sys.stderr)
                figures[figure] = None
    except MeasureError as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        if value is not None:
            print(f"{figure} = {value:.4g}")
    return 0 if all(value is not None for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
