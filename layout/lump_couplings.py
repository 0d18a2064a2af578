"""Moves the small coupling capacitors of an extracted netlist to ground on both of their nets."""

import argparse
import collections
import sys

SUPPLIES = {"vss", "vdd", "0"}


def lump(lines, threshold, ground="vss", keep=()):
    """Returns the lines with every coupling below threshold (F) replaced by a capacitor to ground on
    each of its two nets. Couplings to a supply, and those between two nets of keep, stay as drawn."""
    out, to_ground = [], collections.Counter()
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0][0] in "Cc" and inside:
            if len(words) < 4:
                raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
            a, b = words[1], words[2]
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"line {number}: unreadable capacitance {words[3]!r}") from None
            if value < threshold and not {a, b} & SUPPLIES and not {a, b} <= set(keep):
                to_ground[a] += value
                to_ground[b] += value
                continue
        if words and words[0].lower() == ".ends":
            if not inside:
                raise ValueError(f"line {number}: .ends without .subckt")
            for k, (net, value) in enumerate(sorted(to_ground.items())):
                out.append(f"Clump{k} {net} {ground} {value:.6g}\n")
            to_ground.clear()
            inside = False
        out.append(line)
    if inside:
        raise ValueError("netlist ends inside a subcircuit")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--threshold-ff", type=float, default=2.0)
    parser.add_argument("--keep", default="", help="nets whose couplings among each other always stay")
    args = parser.parse_args()
    with open(args.netlist) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.netlist}: no subcircuit")
    result = lump(lines, args.threshold_ff * 1e-15, keep=args.keep.split())
    with open(args.output, "w") as target:
        target.writelines(result)


if __name__ == "__main__":
    main()
