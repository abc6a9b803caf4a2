#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py : behavioural model fitted and checked against transistors
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, subcircuit                # noqa: E402
from measure import fit                                     # noqa: E402
from measure.rawfile import read                            # noqa: E402
from measure.response import band_edges                     # noqa: E402

SWEEP       = "dec 20 1u 100k"
NOISE_SWEEP = "lin 150 1 150"
PSRR_SWEEP  = "dec 10 10 1k"
PSRR_AT     = 100.0
SWING_SWEEP = (-0.04, 0.04, 2.5e-3)

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------


def split_channel(top):
    """The channel with stage 2's inputs on pins of their own (Y1S, Y2S).

    The core's Y1 and Y2 keep every other connection. Stage 2's inputs are
    gates and a capacitor, so at DC the core's outputs see the load they had."""
    lines = subcircuit(top, "arlume").splitlines()
    body = []
    found = 0
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0].lower() == "xstage2":
            nets = [{"Y1": "Y1S", "Y2": "Y2S"}.get(net.upper(), net) for net in fields[1:-1]]
            found = sum(net in ("Y1S", "Y2S") for net in nets)
            line = " ".join([fields[0]] + nets + [fields[-1]])
        body.append(line)
    if found != 2:
        raise MeasureError("stage 2 of the channel is not on Y1 and Y2")
    header = lines[0].replace(" arlume ", " arlume_split ", 1) + " Y1S Y2S"
    return "\n".join([header] + body + [".ends"]) + "\n"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# One thread a run, no transient fallback for the .op, and the operating
# point converged to 1 mV for the teraohm nodes (design notes 7.1), as in
# the channel's own benches.
OPERATING_POINT = """\
set num_threads=1
optran 1 1 1 0 0 0
option vntol=1e-3 reltol=1e-3 itl1=500
op
.include {root}/benches/opcheck.inc
if $opok = 0
  quit 1
end
"""


def transistor_deck(title, header, netlist, parameters, sources, analyses,
                    top=None, fixture=None):
    fixture = fixture or f".include {ROOT}/benches/fixture.inc"
    top = top or f".include {ROOT}/spice/arlume.spice"
    return "\n".join([
        f"* model : {title}",
        f".include {header}",
        f".include {netlist}",
        top,
        fixture,
        f".param {parameters}",
        sources,
        ".control",
        OPERATING_POINT.format(root=ROOT),
        analyses,
        ".endc",
        ".end",
    ]) + "\n"


CHANNEL_SOURCES = """\
vdd  vdd 0 {vdd}
vsp  sp body dc 0 ac 0.5
vsn  sn body dc 0 ac -0.5"""


def range_deck(header, netlist, gain, name):
    analyses = [
        f"write {name}_op.raw v(vdd) v(iref) v(vmid) v(xdut.y1) v(xdut.y2) i(vdd)",
        f"ac {SWEEP}",
        f"write {name}_ac.raw v(inp) v(inn) v(outp) v(outn)",
    ]
    return transistor_deck(f"channel .ac, gain={gain}", header, netlist,
                           f"gain={gain}", CHANNEL_SOURCES, "\n".join(analyses))


def noise_deck(header, netlist):
    # differential drive, sn mirrors sp about the reference lead
    sources = "vdd  vdd 0 {vdd}\nvsp  sp body dc 0 ac 1\nesn  sn body sp body -1"
    analyses = [
        f"noise v(outp,outn) vsp {NOISE_SWEEP}",
        "setplot noise1",
        "write noise.raw inoise_spectrum onoise_spectrum",
    ]
    return transistor_deck("input-referred noise density", header, netlist,
                           "gain=1 electrode_noise=0", sources, "\n".join(analyses))


def psrr_deck(header, netlist):
    # Nominal devices. A perfectly matched channel turns the supply into
    # common mode alone and leaves only the solver's rounding between the
    # outputs, which measure.fit caps at SUPPLY_FLOOR rather than print an
    # infinite figure. The drawn core extracted is not matched that well:
    # it gives 59 dB at tt.
    sources = ("vdd  vdd 0 dc {vdd} ac {supply_ac}\n"
               "vsp  sp body dc 0 ac {0.5*signal_ac}\n"
               "vsn  sn body dc 0 ac {-0.5*signal_ac}")
    analyses = [
        f"ac {PSRR_SWEEP}",
        "write psrr_signal.raw v(inp) v(inn) v(outp) v(outn) v(vdd)",
        "alterparam signal_ac=0",
        "alterparam supply_ac=1",
        "reset",
        # reset restores the netlist options: the operating point's again
        "option vntol=1e-3 reltol=1e-3 itl1=500",
        f"ac {PSRR_SWEEP}",
        "write psrr_supply.raw v(inp) v(inn) v(outp) v(outn) v(vdd)",
    ]
    return transistor_deck("supply rejection, nominal devices", header, netlist,
                           "gain=1 signal_ac=1 supply_ac=0", sources, "\n".join(analyses))


def swing_deck(header, netlist, y_cm):
    top = split_channel((ROOT / "spice" / "arlume.spice").read_text())
    fixture = (ROOT / "benches" / "fixture.inc").read_text()
    fixture = fixture.replace(" arlume\n", " y1s y2s arlume_split\n")
    if "arlume_split" not in fixture:
        raise MeasureError("fixture.inc has no instance of the channel")
    sources = "\n".join([
        "vdd  vdd 0 {vdd}",
        "vsp  sp body 0",
        "vsn  sn body 0",
        "* stage 2's inputs about Y's common mode at the operating point",
        "vdiff vd 0 dc 0",
        f"vycm ycm 0 dc {y_cm:.6g}",
        "ey1  y1s ycm vd 0 0.5",
        "ey2  y2s ycm vd 0 -0.5",
    ])
    # In ngspice's HSPICE mode (ngbehavior=hsa, set for the kit) every .dc
    # point is solved from scratch with gmin stepping, a few seconds each,
    # so the sweep is coarse and the gain at zero comes from tf.
    start, stop, step = SWING_SWEEP
    analyses = [
        "tf v(outp,outn) vdiff",
        "write swing_tf.raw transfer_function",
        f"dc vdiff {start:g} {stop:g} {step:g}",
        "write swing.raw v(vd) v(outp) v(outn)",
    ]
    return transistor_deck("stage 2 DC transfer with its CMFB", header, netlist,
                           "gain=1", sources, "\n".join(analyses), top, fixture)


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def card(parameters, corner, netlist):
    core = "drawn core extracted" if "extracted by Magic" in netlist else "schematic core"
    lines = [
        "* arlume_fit : model parameters from the transistor-level channel",
        f"* corner {corner}, {core}",
        ".model arlume_fit arlume_model (",
    ]
    lines += [f"+ {name:<10} = {value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines + ["+ )"]) + "\n"


def model_deck(header, folder):
    return "\n".join([
        "* model : behavioural model, channel .ac, gain=1",
        f".include {header}",
        f".include {ROOT}/model/channel.spice",
        f".include {folder}/arlume_fit.inc",
        f".include {ROOT}/benches/fixture.inc",
        ".param gain=1",
        CHANNEL_SOURCES,
        ".control",
        f"pre_osdi {folder}/arlume.osdi",
        "set num_threads=1",
        f"ac {SWEEP}",
        "write model_ac.raw v(inp) v(inn) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def compile_model(folder):
    target = folder / "arlume.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(ROOT / "model" / "arlume.va"), "-o", str(target)],
                            cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError("openvaf failed, see openvaf.log")


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|"
                   r"no such command|unable to open", re.I | re.M)


def simulate(folder, name, text):
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    (folder / f"{name}.sp").write_text(text)
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"model: {name}.sp took {time.monotonic() - began:.0f} s", file=sys.stderr)
    if result.returncode != 0 or ERROR.search(log):
        raise MeasureError(f"ngspice failed or the operating point is out of "
                           f"regulation, see {name}.log")


def operating_point(path):
    plots = read(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one operating point")
    plot = plots[0]
    return {name: float(plot.vector(name).real[0]) for name in plot.names}


def transistors(folder, header, netlist):
    """Block runs of the channel and the model parameters they give."""
    simulate(folder, "hi", range_deck(header, netlist, 1, "hi"))
    simulate(folder, "lo", range_deck(header, netlist, 0, "lo"))
    simulate(folder, "noise", noise_deck(header, netlist))
    simulate(folder, "psrr", psrr_deck(header, netlist))

    op = operating_point(folder / "hi_op.raw")
    y_cm = (op["v(xdut.y1)"] + op["v(xdut.y2)"]) / 2
    simulate(folder, "swing", swing_deck(header, netlist, y_cm))

    hi = fit.fit_response(*fit.load_response(folder / "hi_ac.raw"))
    lo = fit.fit_response(*fit.load_response(folder / "lo_ac.raw"))
    noise = fit.fit_noise(*fit.load_noise(folder / "noise.raw"))
    psrr = fit.supply_rejection(folder / "psrr_signal.raw", folder / "psrr_supply.raw", PSRR_AT)

    sweep = read(folder / "swing.raw")[0]
    center = [value for name, value in operating_point(folder / "swing_tf.raw").items()
              if "transfer_function" in name]
    if len(center) != 1:
        raise MeasureError("swing_tf.raw holds no transfer function")
    swing = fit.output_swing(sweep.vector("v(vd)").real,
                             sweep.difference("v(outp)", "v(outn)").real, center[0])

    # The IREF branch of the fixture (5 nA and 2 GOhm) is taken off the
    # supply current, which leaves the model's idd.
    vdd, vn = op["v(vdd)"], op["v(iref)"]
    idd = -op["i(vdd)"] - 5e-9 - (vdd - vn) / 2e9

    return {
        "a_hi": hi["gain"], "a_lo": lo["gain"],
        "fl_hi": hi["low"], "fl_lo": lo["low"],
        "fh_hi": hi["high"], "fh_lo": lo["high"],
        "fp2_hi": hi["second"], "fp2_lo": lo["second"],
        "en_white": noise["white"], "en_flicker": noise["flicker"],
        "psrr_db": psrr,
        # the model's tanh has a tenth of its gain at sqrt(0.9) of its limit
        "swing": swing / np.sqrt(1 - fit.SWING_GAIN_SHARE),
        "idd": idd,
        "vn": vn,
        "vmid_ratio": op["v(vmid)"] / vdd,
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        where = f"{corner} ({os.environ['SIGNOFF_PROCESS']}, " \
            f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C)"
    except KeyError as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 1

    try:
        parameters = transistors(folder, header, netlist)
        (folder / "arlume_fit.inc").write_text(card(parameters, where, Path(netlist).read_text()))
        compile_model(folder)
        simulate(folder, "model_ac", model_deck(header, folder))

        transistor = band_edges(*abs_response(folder / "hi_ac.raw"))
        model = band_edges(*abs_response(folder / "model_ac.raw"))
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "fh_err_pct": 100 * abs(model[1] - transistor[1]) / transistor[1],
        "fh_tr_hz": transistor[1],
        "fh_model_hz": model[1],
        "fl_tr_hz": transistor[0],
        "fl_model_hz": model[0],
        "gain_hi_db": 20 * np.log10(parameters["a_hi"]),
        "fl_hi_hz": parameters["fl_hi"],
        "fh_hi_hz": parameters["fh_hi"],
        "fp2_hi_hz": parameters["fp2_hi"],
        "gain_lo_db": 20 * np.log10(parameters["a_lo"]),
        "fl_lo_hz": parameters["fl_lo"],
        "fh_lo_hz": parameters["fh_lo"],
        "fp2_lo_hz": parameters["fp2_lo"],
        "en_white_nv": 1e9 * parameters["en_white"],
        "en_flicker_nv": 1e9 * parameters["en_flicker"],
        "psrr_db": parameters["psrr_db"],
        "swing_mv": 1e3 * parameters["swing"],
        "idd_na": 1e9 * parameters["idd"],
        "vn_mv": 1e3 * parameters["vn"],
        "vmid_ratio": parameters["vmid_ratio"],
    }
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"model: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def abs_response(path):
    frequency, response = fit.load_response(path)
    return frequency, np.abs(response)


if __name__ == "__main__":
    sys.exit(main())
