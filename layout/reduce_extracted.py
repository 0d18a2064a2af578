"""Reduces an extracted netlist for simulation: parallel fingers merged, small couplings to ground."""

import argparse
import collections
import sys

SUPPLIES = {"vss", "vdd", "0"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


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


def si(text):
    """A SPICE number with its scale suffix (f p n u m k), as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text and text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def merge_fingers(lines):
    """Merges MOS fingers in parallel (same gate, bulk, model and l, drain and source either way)
    into one device with ng fingers, w and the junctions summed by net, as the schematic writes it."""
    groups, order, out = {}, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        try:
            params = dict(w.split("=", 1) for w in words[6:])
            width = si(params["w"])
            junctions = {key: si(params[key]) for key in ("ad", "as", "pd", "ps")}
        except (KeyError, ValueError):
            raise ValueError(f"line {number}: unreadable device: {line.strip()}") from None
        key = (gate, bulk, model, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += width
        group["ng"] += int(params.get("ng", 1))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + junctions[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + junctions[perimeter]
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        gate, bulk, model, length, _ = item
        d, s = group["drain"], group["source"]
        result.append(f"{group['name']} {d} {gate} {s} {bulk} {model} w={group['w']:.6g} l={length} "
                      f"ng={group['ng']} ad={group['area'].get(d, 0):.6g} pd={group['perimeter'].get(d, 0):.6g} "
                      f"as={group['area'].get(s, 0):.6g} ps={group['perimeter'].get(s, 0):.6g}\n")
    return result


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
    result = lump(merge_fingers(lines), args.threshold_ff * 1e-15, keep=args.keep.split())
    with open(args.output, "w") as target:
        target.writelines(result)


if __name__ == "__main__":
    main()
