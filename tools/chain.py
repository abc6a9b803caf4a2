#!/usr/bin/env python3
# ----------------------------------------------------------------------
# chain.py : types out the feedback pseudo-resistor chains of fbnet
# ----------------------------------------------------------------------

import argparse
import sys

PAIRS = 125
MODEL = "sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1"
HEADING = "* feedback pseudo-resistors, typed out by tools/chain.py"

# side: (device prefix, node prefix, X end, output end)
SIDES = (("MRF1", "RF1", "X1", "OUTN"), ("MRF2", "RF2", "X2", "OUTP"))

REASON = ("125 LVT pairs, fL under 0.7 Hz at ff, 70 C; every pair is sized "
          "as the first")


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


def block(pairs):
    lines = [HEADING]
    for number, (prefix, node, start, end) in enumerate(SIDES):
        comment = REASON if number == 0 else f"matches {SIDES[0][0]}A1, the other side"
        lines += chain(prefix, node, start, end, pairs, comment)
    return lines


def rewrite(path, pairs):
    """Replace the block from HEADING to the next blank line."""
    text = open(path).read().split("\n")
    try:
        first = text.index(HEADING)
    except ValueError:
        raise SystemExit(f"chain.py: {path} has no line '{HEADING}'")
    last = first
    while last < len(text) and text[last].strip():
        last += 1
    text[first:last] = block(pairs)
    open(path, "w").write("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chain.py")
    parser.add_argument("cell", help="cell description to rewrite, cells/fbnet.cir")
    parser.add_argument("--pairs", type=int, default=PAIRS)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the cell's chains differ from the generated ones")
    args = parser.parse_args(argv)
    if args.check:
        text = open(args.cell).read().split("\n")
        if HEADING not in text:
            print(f"chain.py: {args.cell} has no chains", file=sys.stderr)
            return 1
        first = text.index(HEADING)
        if text[first:first + 1 + 4 * args.pairs] != block(args.pairs):
            print(f"chain.py: {args.cell} differs from the generated chains", file=sys.stderr)
            return 1
        return 0
    rewrite(args.cell, args.pairs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
