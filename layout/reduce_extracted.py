"""Reduces an extracted netlist for simulation: parallel fingers merged into copies of one device."""

import argparse
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")


def si(text):
    """A SPICE number with its scale suffix (f p n u m k), as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text and text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def merge_fingers(lines):
    """Merges MOS fingers in parallel into one device with m copies. Fingers merge where gate, bulk,
    model and every parameter but the junctions agree, with drain and source either way, and the
    junctions are summed by net and shared among the copies."""
    groups, out = {}, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        try:
            params = dict(word.split("=", 1) for word in words[6:])
            copies = int(params.pop("m", "1"))
            junctions = {key: si(params.pop(key)) for key in JUNCTIONS}
        except (KeyError, ValueError):
            raise ValueError(f"line {number}: unreadable device: {line.strip()}") from None
        if "w" not in params or "l" not in params:
            raise ValueError(f"line {number}: device without w or l: {line.strip()}")

        # The kit's thin-oxide models scale the gate fringe by 1/ng, so fingers merged into one
        # device with ng fingers lose most of it (about 16 fF on 50 um at typical). Copies by m
        # keep each finger's own model.
        key = (gate, bulk, model, tuple(params.items()), frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "m": 0,
                           "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["m"] += copies
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + copies * junctions[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + copies * junctions[perimeter]

    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        gate, bulk, model, params, _ = item
        d, s, m = group["drain"], group["source"], group["m"]
        kept = " ".join(f"{name}={value}" for name, value in params)
        result.append(f"{group['name']} {d} {gate} {s} {bulk} {model} {kept} m={m} "
                      f"ad={group['area'].get(d, 0) / m:.6g} pd={group['perimeter'].get(d, 0) / m:.6g} "
                      f"as={group['area'].get(s, 0) / m:.6g} ps={group['perimeter'].get(s, 0) / m:.6g}\n")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.netlist) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.netlist}: no subcircuit")
    result = merge_fingers(lines)
    with open(args.output, "w") as target:
        target.writelines(result)


if __name__ == "__main__":
    main()
