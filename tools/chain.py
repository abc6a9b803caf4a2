#!/usr/bin/env python3
# ----------------------------------------------------------------------
# chain.py : types out the feedback pseudo-resistor tees of fbnet
# ----------------------------------------------------------------------

import argparse
import sys

MODEL = "sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1"
HEADING = "* feedback pseudo-resistor tees, typed out by tools/chain.py"

# Each side is a tee: arm A from X to the tee node, arm B from the tee node
# to the opposite output, and the shunt C from the tee node to VR. A and B
# are three pairs in series and C is thirteen pairs in parallel, so the tee
# acts as A + B + A B / C = 123 pairs. No chain is longer than three pairs,
# because ngspice finds no operating point for longer ones at ss, 0 C.
# arm: (name, pairs, in parallel, reason of its first pair)
ARMS = (("A", 3, False, "tee of 123 pairs' worth, fL under 0.7 Hz at ff, 70 C; every pair as the first"),
        ("B", 3, False, "second arm, as A"),
        ("C", 13, True, "shunt to VR, thirteen pairs side by side set the tee's gain"))

# side: (X end, output end)
SIDES = (("X1", "OUTN"), ("X2", "OUTP"))


def chain(prefix, node, start, end, pairs, first_comment):
    """One chain of pairs: each pair is two off PMOS, gates and wells on
    the pair's outer terminals, in series through a middle node."""
    lines = []
    left = start
    for index in range(1, pairs + 1):
        middle = f"{node}M{index}"
        right = end if index == pairs else f"{node}N{index}"
        a = f"X{prefix}A{index} {middle} {left} {left} {left} {MODEL}"
        b = f"X{prefix}B{index} {middle} {right} {right} {right} {MODEL}"
        if index == 1:
            a += f" ; {first_comment}"
            b += " ; second half of the pair"
        lines += [a, b]
        left = right
    return lines


def block():
    lines = [HEADING]
    for side, (start, end) in enumerate(SIDES, 1):
        tee = f"T{side}"
        ends = {"A": (start, tee), "B": (tee, end), "C": (tee, "VR")}
        for arm, count, parallel, reason in ARMS:
            comment = reason if side == 1 else f"matches MRF{arm}1A1, the other side"
            prefix, node = f"MRF{arm}{side}", f"RF{arm}{side}"
            if not parallel:
                lines += chain(prefix, node, *ends[arm], count, comment)
                continue
            for index in range(1, count + 1):
                lines += chain(f"{prefix}P{index}", f"{node}P{index}", *ends[arm], 1,
                               comment if index == 1 else "as the first")
                lines[-2:] = [line.split(" ; ")[0] if index > 1 else line
                              for line in lines[-2:]]
    return lines


def rewrite(path):
    """Replace the block from HEADING to the next blank line."""
    text = open(path).read().split("\n")
    try:
        first = text.index(HEADING)
    except ValueError:
        raise SystemExit(f"chain.py: {path} has no line '{HEADING}'")
    last = first
    while last < len(text) and text[last].strip():
        last += 1
    text[first:last] = block()
    open(path, "w").write("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chain.py")
    parser.add_argument("cell", help="cell description to rewrite, cells/fbnet.cir")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the cell's chains differ from the generated ones")
    args = parser.parse_args(argv)
    if args.check:
        text = open(args.cell).read().split("\n")
        if HEADING not in text:
            print(f"chain.py: {args.cell} has no chains", file=sys.stderr)
            return 1
        first = text.index(HEADING)
        expected = block()
        if text[first:first + len(expected)] != expected:
            print(f"chain.py: {args.cell} differs from the generated chains", file=sys.stderr)
            return 1
        return 0
    rewrite(args.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
