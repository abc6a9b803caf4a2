#!/usr/bin/env python3
# ----------------------------------------------------------------------
# body.py : the body path's share of stage 1's transconductance
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, subcircuit                # noqa: E402
from stab import inputs, open_channel, open_core, open_deck, simulate  # noqa: E402

AT = 10.0

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------


def grounded_bodies(core):
    """The open core with a capacitor of {cbody} from each pair body to VSS."""
    lines = core.rstrip("\n").splitlines()
    return "\n".join(lines[:-1] + ["cbody1 B1 VSS {cbody}", "cbody2 B2 VSS {cbody}",
                                   lines[-1]]) + "\n"


def deck(header, cells, gain):
    # Stage 1 is driven from its own input nets (X1C, X2C), split from
    # the feedback network as for the loop gains, so its gain is that of
    # its real loads whatever the loop does.
    gain_x = "mag((v(xdut.y1) - v(xdut.y2)) / (v(xdut.x1c) - v(xdut.x2c)))"
    parameters = (f"gain={gain} cbody=1e-18 va_x=1 ib_x=0 va_cmfb=0 ib_cmfb=0 "
                  "va_outer=0 ib_outer=0 va_replica=0 ib_replica=0")
    text = open_deck("* body : stage 1's gain with the bodies as drawn and AC-grounded",
                     header, cells, parameters)
    text += [
        f"ac lin 1 {AT} {AT}",
        f"let drawn_db = 20*log10({gain_x})",
        "echo \"stage1_gain_db = $&drawn_db\"",
        "alterparam cbody=1",
        "reset",
        "option vntol=1e-3 reltol=1e-3 itl1=500",
        f"ac lin 1 {AT} {AT}",
        f"let grounded_db = 20*log10({gain_x})",
        "echo \"stage1_gate_only_db = $&grounded_db\"",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, gain = inputs("1")
    except (KeyError, ValueError, OSError) as error:
        print(f"body: {error}", file=sys.stderr)
        return 1

    try:
        core = grounded_bodies(open_core(subcircuit(netlist, "core")))
        cells = netlist + core + open_channel((ROOT / "spice" / "arlume.spice").read_text())
        output = simulate(folder, "body", deck(header, cells, gain))
        figures = {}
        for line in output.splitlines():
            name, _, value = line.partition(" = ")
            if name in ("stage1_gain_db", "stage1_gate_only_db"):
                figures[name] = float(value)
        if len(figures) != 2:
            raise MeasureError("a gain is missing from body.log")
    except (MeasureError, ValueError, OSError) as error:
        print(f"body: {error}", file=sys.stderr)
        return 1

    # share of the transconductance that the body path adds, same load
    ratio = 10 ** ((figures["stage1_gate_only_db"] - figures["stage1_gain_db"]) / 20)
    figures["body_share_pct"] = 100 * (1 - ratio)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
