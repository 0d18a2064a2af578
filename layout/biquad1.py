"""biquad1 drawn from the kit's PCells, sizes read from the cells' SPICE (see doc/biquad1_layout.md)."""

import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(PYCELLS), str(PYCELLS / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes each preprocessed module to one fixed name in the temporary
# folder and deletes it, so two layouts drawn at once (planted faults build in parallel) raced
# on it. A private folder keeps them apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="biquad1-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "Metal5.pin": (67, 2),
}
METALS = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
          "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim", "rhigh": "rhigh", "rppd": "rppd"}

# routing pitch
TRACK = 0.36
TRACK_PITCH = 0.72
SPINE = 0.62
SPINE_PITCH = 1.3
SUPPLY_SPINE = 2.0
MODULE_GAP = 1.2
TAP_GAP = 1.2        # tap row edge to device active
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
_pcells = {}


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(cell, layer, x, y, text):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


def via(cell, level, x, y):
    """One cut between METALS[level] and METALS[level + 1], with its landing pads."""
    if level <= 4:
        half, pad = 0.095, 0.2
        rect(cell, METALS[level], x - pad, y - pad, x + pad, y + pad)
        rect(cell, METALS[level + 1], x - pad, y - pad, x + pad, y + pad)
    elif level == 5:
        half = 0.21
        rect(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        rect(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    else:
        half = 0.45
        rect(cell, "TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
        rect(cell, "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    rect(cell, VIAS[level], x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        via(cell, level, x, y)


def pcell(model, **params):
    return pcell_raw(PCELLS[model], **params)


def pcell_raw(name, **params):
    """One PCell variant, made once; the kit's PCells run one at a time."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def shapes_of(cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.bbox().to_dtype(layout.dbu) for shape in cell.each_shape(index)]


# netlists

def value(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(name):
    """Ports and devices of cells/NAME.spice: [(instance, nodes, model, params)]."""
    lines = []
    for raw in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0][0] in "Xx" and ports is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices.append((words[0], nodes[:-1], nodes[-1], params))
    if ports is None:
        raise SystemExit(f"no subcircuit {name} in cells/{name}.spice")
    return ports, devices


# modules: one device with its terminal wiring, channel side up

class Module:
    """A device with its own wiring; ports (net, x, y) on Metal3 rise towards the channel (+y)."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.ports = []
        self.tap_net = None

    def box(self):
        return self.cell.dbbox()


def mos_module(name, model, w, l, fingers, drain, gate, source, tap_net, dummy=False):
    """A MOS with its gate bar above the fingers, drains on a Metal2 bus above that and sources on
    a Metal1 bus below, or straight into the tap row when the source is the tap's net."""
    module = Module(name)
    module.tap_net = tap_net
    finger = w / fingers
    device = pcell(model, w=f"{w:.4f}u", l=f"{l:.4f}u", ng=str(fingers))
    module.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    c = module.cell

    stripes = sorted({(b.left, b.right) for b in shapes_of(device, "Metal1")
                      if b.height() > finger * 0.98 and b.width() < 0.2})
    gates = sorted({(b.left, b.right) for b in shapes_of(device, "GatPoly") if b.height() > finger})
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise SystemExit(f"{name}: the PCell drew {len(stripes)} stripes and {len(gates)} gates")

    # gate bar
    bar_left, bar_right = gates[0][0] - 0.1, gates[-1][1] + 0.1
    rect(c, "GatPoly", bar_left, finger + 0.18, bar_right, finger + 0.54)
    for left, right in gates:
        middle = (left + right) / 2
        rect(c, "Cont", middle - 0.08, finger + 0.28, middle + 0.08, finger + 0.44)
    gate_x = stripes[-1][1] + 0.65
    bottom_tap = -TAP_GAP - 0.3
    if dummy:
        rect(c, "Metal1", -0.7, finger + 0.26, bar_right, finger + 0.46)
        rect(c, "Metal1", -0.7, bottom_tap, -0.5, finger + 0.46)
        for left, right in stripes:
            rect(c, "Metal1", left, bottom_tap, right, 0.1)
        return module
    rect(c, "Metal1", bar_left, finger + 0.26, gate_x + 0.2, finger + 0.46)
    stack(c, gate_x, finger + 0.36, 1, 3)
    module.ports.append((gate, gate_x, finger + 0.36))

    # drains
    drains = stripes[1::2]
    bus_low, bus_high = finger + 0.85, finger + 1.25
    via_y = max(finger - 0.2, 0.15)
    for left, right in drains:
        middle = (left + right) / 2
        rect(c, "Metal1", middle - 0.145, via_y - 0.145, middle + 0.145, via_y + 0.145)
        rect(c, "Via1", middle - 0.095, via_y - 0.095, middle + 0.095, via_y + 0.095)
        rect(c, "Metal2", middle - 0.145, via_y - 0.145, middle + 0.145, bus_high)
    left_end = (drains[0][0] + drains[0][1]) / 2 - 0.2
    right_end = (drains[-1][0] + drains[-1][1]) / 2 + 0.2
    rect(c, "Metal2", left_end, bus_low, right_end, bus_high)
    drain_x = (drains[len(drains) // 2][0] + drains[len(drains) // 2][1]) / 2
    via(c, 2, drain_x, (bus_low + bus_high) / 2)
    module.ports.append((drain, drain_x, (bus_low + bus_high) / 2))

    # sources
    sources = stripes[0::2]
    if source == tap_net:
        for left, right in sources:
            rect(c, "Metal1", left, bottom_tap, right, 0.1)
    else:
        for left, right in sources:
            rect(c, "Metal1", left, -0.58, right, 0.1)
        rect(c, "Metal1", -0.8, -0.78, sources[-1][1], -0.38)
        stack(c, -0.6, -0.58, 1, 3)
        module.ports.append((source, -0.6, -0.58))
    return module


def resistor_pair_module(name, model, w, l, ends):
    """Resistors side by side, lying along x; ends = [(left net, right net)] from the bottom bar up.
    The upper bar's contacts are pulled out beyond the lower bar's, so that every riser is free."""
    module = Module(name)
    c = module.cell
    device = pcell(model, w=f"{w:.4f}u", l=f"{l:.4f}u", b="0")
    for row, (left_net, right_net) in enumerate(ends):
        y = row * 2.0
        trans = db.DTrans(db.DTrans.R270, db.DVector(0, y + w))
        c.insert(db.DCellInstArray(device.cell_index(), trans))
        pads = sorted((b.transformed(trans) for b in shapes_of(device, "Metal1")), key=lambda b: b.left)
        pull = 1.2 * row
        for pad, net, sign in ((pads[0], left_net, -1), (pads[-1], right_net, 1)):
            centre_y = pad.center().y
            x = pad.center().x + sign * pull
            rect(c, "Metal1", min(pad.left, x - 0.2), pad.bottom, max(pad.right, x + 0.2), pad.top)
            rect(c, "Metal1", x - 0.2, centre_y - 0.2, x + 0.2, centre_y + 0.2)
            stack(c, x, centre_y, 1, 3)
            module.ports.append((net, x, centre_y))
    return module


def small_resistor_module(name, model, w, l, low_net, high_net):
    """A short resistor standing along y; its lower contact is led out to the left."""
    module = Module(name)
    c = module.cell
    device = pcell(model, w=f"{w:.4f}u", l=f"{l:.4f}u", b="0")
    c.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    pads = sorted(shapes_of(device, "Metal1"), key=lambda b: b.bottom)
    low, high = pads[0], pads[-1]
    rect(c, "Metal1", -0.9, low.bottom, low.right, low.top)
    stack(c, -0.7, low.center().y, 1, 3)
    module.ports.append((low_net, -0.7, low.center().y))
    stack(c, high.center().x, high.center().y, 1, 3)
    module.ports.append((high_net, high.center().x, high.center().y))
    return module


def cap_module(name, w, l, top_net, bottom_net):
    """A cap_cmim whose top plate rises on TopMetal1 and bottom plate on Metal5 (see cap_risers)."""
    module = Module(name)
    c = module.cell
    device = pcell("cap_cmim", w=f"{w:.4f}u", l=f"{l:.4f}u")
    c.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    plate = shapes_of(device, "TopMetal1")[0]
    module.top_riser = (top_net, plate.left + 0.82)
    module.bottom_riser = (bottom_net, w - 0.3)
    module.top_base = plate.top - 1.0
    module.height = l + 0.6
    return module


# rows, channels and blocks

class Slice:
    """Modules of an upper (mirrored) and a lower row around one channel."""

    def __init__(self, name, upper, lower, tap_lower="vss", tap_upper="vdd"):
        self.name, self.upper, self.lower = name, upper, lower
        self.tap_lower, self.tap_upper = tap_lower, tap_upper


def apart(nets):
    """Orders tracks so that the two halves of every differential net lie at opposite edges.
    The p and n tracks would otherwise run side by side, and their coupling counts twice."""
    def side(net):
        if re.search(r"(^|\.)(out|x2|in|h|s|t)p$", net):
            return 0
        if re.search(r"(^|\.)(out|x2|in|h|s|t)n$", net):
            return 2
        return 1
    return sorted(nets, key=lambda net: (side(net), -nets.index(net) if side(net) == 2 else nets.index(net)))


def row_nets(modules):
    nets = []
    for module in modules:
        for net, *_ in module.ports:
            if net not in nets:
                nets.append(net)
        for riser in (getattr(module, "top_riser", None), getattr(module, "bottom_riser", None)):
            if riser and riser[0] not in nets:
                nets.append(riser[0])
    return nets


class Floorplan:
    def __init__(self, top):
        self.top = top
        self.spines = {}          # net -> x
        self.spine_reach = {}     # net -> [low y, high y]
        self.x0 = 0.0
        self.y = 0.0
        self.right = 0.0

    def set_spines(self, nets):
        x = 0.0
        for net in nets:
            width = SUPPLY_SPINE if net in ("vdd", "vss") else SPINE
            x += width / 2
            self.spines[net] = x
            x += width / 2 + SPINE_PITCH - SPINE
        self.x0 = x + 3.0

    def reach(self, net, y):
        low, high = self.spine_reach.get(net, (y, y))
        self.spine_reach[net] = (min(low, y), max(high, y))

    def track_to_spine(self, net, y, x_right):
        rect(self.top, "Metal4", self.spines[net] - 0.3, y - TRACK / 2, x_right, y + TRACK / 2)
        via(self.top, 4, self.spines[net], y)
        self.reach(net, y)

    def tap_to_spine(self, net, y, x_right):
        rect(self.top, "Metal1", self.spines[net] - 0.3, y - 0.2, x_right, y + 0.2)
        stack(self.top, self.spines[net], y, 1, 5)
        self.reach(net, y)

    def draw_spines(self):
        for net, x in self.spines.items():
            if net not in self.spine_reach:
                continue
            low, high = self.spine_reach[net]
            half = (SUPPLY_SPINE if net in ("vdd", "vss") else SPINE) / 2
            rect(self.top, "Metal5", x - half, low - 0.31, x + half, high + 0.31)

    def place_row(self, modules, y_base, mirrored):
        """Places modules left to right; y_base is the tap side edge of the fingers."""
        x = self.x0 + 2.0
        placed = []
        for module in modules:
            box = module.box()
            trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x - box.left, y_base))
            self.top.insert(db.DCellInstArray(module.cell.cell_index(), trans))
            placed.append((module, trans))
            x += box.width() + MODULE_GAP
        return placed, x

    def add_slice(self, slice_):
        """Draws one slice above the current height."""
        top = self.top
        lower_height = max((m.box().top for m in slice_.lower), default=0)
        upper_height = max((m.box().top for m in slice_.upper), default=0)
        lower_nets = apart(row_nets(slice_.lower))
        upper_nets = apart(row_nets(slice_.upper))

        # lower tap row and fingers
        y = self.y
        rows_right = self.x0
        placed_lower = []
        if slice_.lower:
            has_mos = any(m.tap_net for m in slice_.lower)
            if has_mos:
                tap_y = y + 0.39
                y_base = y + 0.78 + TAP_GAP
            else:
                y_base = y + max(-m.box().bottom for m in slice_.lower) + 1.0
            placed_lower, rows_right = self.place_row(slice_.lower, y_base, False)
            channel_low = y_base + lower_height + 1.0
        else:
            channel_low = y + 1.0

        # channel
        lower_tracks = {net: channel_low + 0.5 + k * TRACK_PITCH for k, net in enumerate(lower_nets)}
        upper_start = channel_low + 0.5 + len(lower_nets) * TRACK_PITCH + 0.5
        upper_tracks = {net: upper_start + k * TRACK_PITCH for k, net in enumerate(upper_nets)}
        channel_high = upper_start + len(upper_nets) * TRACK_PITCH + 0.5

        placed_upper = []
        if slice_.upper:
            y_upper = channel_high + upper_height + 1.0
            placed_upper, right = self.place_row(slice_.upper, y_upper, True)
            rows_right = max(rows_right, right)
            ntap_y = y_upper + TAP_GAP + 0.5
            self.y = ntap_y + 1.5
        else:
            self.y = channel_high + 1.0

        # taps
        if slice_.lower and any(m.tap_net for m in slice_.lower):
            length = rows_right - self.x0
            tap = pcell_tap("ptap1", length, 0.78)
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(self.x0, y))))
            self.tap_to_spine(slice_.tap_lower, tap_y, self.x0 + 1.0)
        if slice_.upper:
            length = rows_right - self.x0
            tap = pcell_tap("ntap1", length, 1.0)
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(self.x0, ntap_y - 0.5))))
            self.tap_to_spine(slice_.tap_upper, ntap_y, self.x0 + 1.0)
            nwell_low = channel_high + 0.3
            rect(top, "NWell", self.x0 - 0.3, nwell_low, rows_right + 0.3, ntap_y + 0.75)

        # risers and tracks
        spans = {}

        def note(tracks, net, x):
            key = (id(tracks), net)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

        for placed, tracks, up in ((placed_lower, lower_tracks, True), (placed_upper, upper_tracks, False)):
            for module, trans in placed:
                for net, px, py in module.ports:
                    point = trans * db.DPoint(px, py)
                    track_y = tracks[net]
                    rect(top, "Metal3", point.x - TRACK / 2, point.y, point.x + TRACK / 2, track_y)
                    via(top, 3, point.x, track_y)
                    note(tracks, net, point.x)
                if hasattr(module, "top_riser"):
                    self.cap_risers(module, trans, tracks)
                    for net, offset in (module.top_riser, module.bottom_riser):
                        note(tracks, net, (trans * db.DPoint(offset, 0)).x)

        for tracks in (lower_tracks, upper_tracks):
            for net, track_y in tracks.items():
                low, high = spans[(id(tracks), net)]
                if net in self.spines:
                    self.track_to_spine(net, track_y, high + 0.3)
                else:
                    rect(top, "Metal4", low - 0.3, track_y - TRACK / 2, high + 0.3, track_y + TRACK / 2)
        self.right = max(self.right, rows_right)

    def cap_risers(self, module, trans, tracks):
        top = self.top
        net, offset = module.top_riser
        x = (trans * db.DPoint(offset, 0)).x
        track_y = tracks[net]
        base = (trans * db.DPoint(0, module.top_base)).y
        rect(top, "TopMetal1", x - 0.82, base, x + 0.82, track_y + 1.5)
        via(top, 5, x, track_y + 0.8)
        rect(top, "Metal5", x - 0.31, track_y - 0.2, x + 0.31, track_y + 1.2)
        via(top, 4, x, track_y)
        net, offset = module.bottom_riser
        x = (trans * db.DPoint(offset, 0)).x
        track_y = tracks[net]
        base = (trans * db.DPoint(0, module.height - 1.0)).y
        rect(top, "Metal5", x - 0.31, base, x + 0.31, track_y + 0.2)
        via(top, 4, x, track_y)


def pcell_tap(name, length, height):
    length = math.floor(length * 100) / 100
    return pcell_raw(name, w=f"{length:.2f}u", l=f"{height:.2f}u")



# cells of the block

def net_of(prefix, mapping, node):
    return mapping.get(node, f"{prefix}.{node}")


def device_modules(prefix, mapping, devices, split=()):
    """Modules for the MOS devices of one subcircuit, as {instance: [modules]}.
    Devices in split are cut into single fingers so that the caller can interdigitate them."""
    result = {}
    for instance, nodes, model, params in devices:
        if not model.startswith("sg13_"):
            continue
        drain, gate, source, bulk = (net_of(prefix, mapping, n) for n in nodes)
        nmos = "nmos" in model
        tap_net = "vss" if nmos else "vdd"
        if bulk != tap_net:
            raise SystemExit(f"{prefix}.{instance}: bulk on {bulk}, the row taps {tap_net}")
        w, l = value(params["w"]), value(params["l"])
        fingers = int(params.get("ng", 1))
        name = f"{prefix}.{instance}"
        grid = round(w / fingers / GRID) * GRID
        if abs(grid * fingers - w) > 1e-6 and instance not in split:
            # A finger off the 5 nm grid is drawn as two devices in parallel, with fingers one grid
            # step apart, because the PCell would put the active edge off grid.
            low = math.floor(w / fingers / GRID + 1e-6) * GRID
            wide = round((w - fingers * low) / GRID)
            result[instance] = [mos_module(f"{name}.{k}", model, count * (low + GRID * k), l, count,
                                           drain, gate, source, tap_net)
                                for k, count in enumerate((fingers - wide, wide)) if count]
        elif instance in split:
            result[instance] = [mos_module(f"{name}.{k}", model, w / fingers, l, 1, drain, gate, source, tap_net)
                                for k in range(fingers)]
        else:
            result[instance] = [mos_module(name, model, w, l, fingers, drain, gate, source, tap_net)]
    return result


def dummy(name, model, w, l, tap_net):
    return mos_module(name, model, w, l, 1, tap_net, tap_net, tap_net, tap_net, dummy=True)


def interleave(first, second):
    order = []
    for a, b in zip(first, second):
        order += [a, b]
    return order


def gm_slice(prefix, cell, mapping):
    _, devices = read_subckt(cell)
    parts = device_modules(prefix, mapping, devices, split=("XMP", "XMN", "XMDP", "XMDN"))
    pair = [d for d in devices if d[0] == "XMP"][0]
    finger_w = value(pair[3]["w"]) / int(pair[3].get("ng", 1))
    length = value(pair[3]["l"])
    inputs = interleave(parts["XMP"], parts["XMN"])
    degeneration = interleave(parts["XMDP"], parts["XMDN"])
    lower = (parts["XMFD"] + parts["XMTP"] + parts["XMFP"] + parts["XMSP"]
             + [dummy(f"{prefix}.dummy_left", pair[2], finger_w, length, "vss")] + inputs
             + [dummy(f"{prefix}.dummy_right", pair[2], finger_w, length, "vss")]
             + degeneration + parts["XMSN"] + parts["XMFN"] + parts["XMTN"])
    upper = parts["XMFU"] + parts["XMHP"] + parts["XMLP"] + parts["XMLN"] + parts["XMHN"]
    return [Slice(prefix, upper, lower)]


def cmfb_slices(prefix, cell, mapping):
    _, devices = read_subckt(cell)
    parts = device_modules(prefix, mapping, devices)
    get = {d[0]: d for d in devices}
    nmos_order = ["XMHN", "XMZN", "XMTS", "XMFS", "XMS", "XMR", "XMFR", "XMTR", "XMRM", "XMFM", "XMTM"]
    pmos_order = ["XMH", "XMM", "XMZ", "XMPD", "XMPZ", "XMHP", "XMZP"]
    lower = [m for name in nmos_order for m in parts[name]]
    upper = [m for name in pmos_order for m in parts[name]]

    # sense resistors side by side, and the source resistor
    rp, rn, rd = get["XRP"], get["XRN"], get["XRD"]
    ends = [(net_of(prefix, mapping, r[1][0]), net_of(prefix, mapping, r[1][1])) for r in (rp, rn)]
    lower.append(resistor_pair_module(f"{prefix}.sense", rp[2], value(rp[3]["w"]), value(rp[3]["l"]), ends))
    lower.insert(5, small_resistor_module(f"{prefix}.XRD", rd[2], value(rd[3]["w"]), value(rd[3]["l"]),
                                          net_of(prefix, mapping, rd[1][0]), net_of(prefix, mapping, rd[1][1])))
    caps = [cap_module(f"{prefix}.{name}", value(get[name][3]["w"]), value(get[name][3]["l"]),
                       net_of(prefix, mapping, get[name][1][0]), net_of(prefix, mapping, get[name][1][1]))
            for name in ("XCP", "XCN", "XCZ")]
    return [Slice(prefix, upper, lower), Slice(prefix + ".caps", [], caps)]


def capbank_switch_slice(prefix, cell, mapping):
    _, devices = read_subckt(cell)
    parts = device_modules(prefix, mapping, devices)
    lower = [m for name in ["XMTp3", "XMTp2", "XMTp1", "XMTp0", "XMHNp", "XMHNn",
                            "XMTn0", "XMTn1", "XMTn2", "XMTn3"] for m in parts[name]]
    upper = parts["XMHPp"] + parts["XMHPn"]
    return Slice(prefix + ".switches", upper, lower)


class Array:
    """The unit capacitors of one bank: rows p n n p ..., a ring of dummies and the tracks below each row."""

    def __init__(self, prefix, cell, mapping):
        _, devices = read_subckt(cell)
        self.prefix, self.mapping = prefix, mapping
        units = [d for d in devices if d[2] == "cap_cmim"]
        self.edge = value(units[0][3]["w"])
        if any(value(d[3]["w"]) != self.edge or value(d[3]["l"]) != self.edge for d in units):
            raise SystemExit(f"{cell}: units of unequal size")
        self.roles = {"p": [], "n": []}
        dummies = 0
        for instance, nodes, _, _ in units:
            top_node, bottom_node = nodes
            if top_node == "vss":
                dummies += 1
            else:
                self.roles[top_node].append(bottom_node)
        per_side = len(self.roles["p"])
        self.columns = COLUMNS
        self.rows = math.ceil(per_side / COLUMNS)
        self.rows += self.rows % 2
        fill = self.rows * COLUMNS - per_side
        ring = 2 * (COLUMNS + 2) + 4 * self.rows
        if dummies != 2 * fill + ring:
            raise SystemExit(f"{cell}: {dummies} dummy units, the array needs {2 * fill + ring}")

        # grid[row][column] = (side, bottom net) for active units, None for dummies
        grid = [[None] * (COLUMNS + 2) for _ in range(2 * self.rows + 2)]
        centre_row = (2 * self.rows + 1) / 2
        centre_column = (COLUMNS + 1) / 2
        for side in ("p", "n"):
            rows = [r for r in range(1, 2 * self.rows + 1) if ("p" if (r - 1) % 4 in (0, 3) else "n") == side]
            positions = sorted(((r, c) for r in rows for c in range(1, COLUMNS + 1)),
                               key=lambda rc: (abs(rc[0] - centre_row), abs(rc[1] - centre_column), rc))
            order = sorted(self.roles[side], key=lambda b: (b == "vss", -int(b[-1]) if b != "vss" else 0))
            for (r, c), bottom in zip(positions, order):
                grid[r][c] = (side, bottom)
        self.grid = grid

    def net(self, node):
        return net_of(self.prefix, self.mapping, node)

    def nets(self):
        result = ["vss"]
        for row in self.grid:
            for unit in row:
                if unit and self.net(unit[1]) not in result:
                    result.append(self.net(unit[1]))
        return result

    def draw(self, plan, x0, y0):
        top = plan.top
        edge = self.edge
        pitch_x = edge + 1.8
        device = pcell("cap_cmim", w=f"{edge:.4f}u", l=f"{edge:.4f}u")
        y = y0
        row_y = []
        for r, row in enumerate(self.grid):
            nets = ["vss"] + sorted({self.net(u[1]) for u in row if u} - {"vss"})
            channel = max(4.6, 1.2 + len(nets) * TRACK_PITCH)
            tracks = {net: y + 0.6 + TRACK / 2 + k * TRACK_PITCH for k, net in enumerate(nets)}
            mim_y = y + channel + 0.6
            row_y.append(mim_y)
            reach = {}
            for c, unit in enumerate(row):
                mim_x = x0 + c * pitch_x
                top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(mim_x, mim_y))))
                bottom = self.net(unit[1]) if unit else "vss"
                tab_x = mim_x + edge / 2
                rect(top, "Metal5", tab_x - 0.5, tracks[bottom] - 0.2, tab_x + 0.5, mim_y)
                via(top, 4, tab_x, tracks[bottom])
                reach[bottom] = max(reach.get(bottom, 0), tab_x + 0.5)
                if not unit:
                    # a dummy's top plate goes to its own bottom plate beside the capacitor
                    via_y = mim_y - 1.1
                    rect(top, "TopMetal1", tab_x - 0.82, via_y - 0.82, tab_x + 0.82, mim_y + 0.5)
                    via(top, 5, tab_x, via_y)
            for net, right in reach.items():
                plan.track_to_spine(net, tracks[net], right)

            # top plates of the row
            active = [c for c, unit in enumerate(row) if unit]
            if active:
                rect(top, "TopMetal1", x0 + active[0] * pitch_x - 0.04, mim_y - 0.04,
                     x0 + active[-1] * pitch_x + edge + 0.04, mim_y + edge + 0.04)
            y = mim_y + edge + 0.6
        self.height = y - y0
        self.row_y = row_y
        self.pitch_x = pitch_x
        return y

    def draw_plates(self, plan, x0, top_y, p_net, n_net):
        """TopMetal2 verticals from each side's rows, out over the top ring to the spines."""
        top = plan.top
        edge = self.edge
        y_exit = {"p": top_y + 3.0, "n": top_y + 9.0}
        gap_column = {"p": 3, "n": 7}
        for side, net in (("p", p_net), ("n", n_net)):
            x = x0 + gap_column[side] * self.pitch_x + edge + 0.9
            rows = [r for r, row in enumerate(self.grid) if any(u and u[0] == side for u in row)]
            low = self.row_y[rows[0]] + edge / 2
            rect(top, "TopMetal2", x - 1.0, low - 1.0, x + 1.0, y_exit[side] + 1.0)
            for r in rows:
                via(top, 6, x, self.row_y[r] + edge / 2)
            spine = plan.spines[net]
            rect(top, "TopMetal2", spine - 1.0, y_exit[side] - 1.0, x + 1.0, y_exit[side] + 1.0)
            via(top, 6, spine, y_exit[side])
            rect(top, "TopMetal1", spine - 0.95, y_exit[side] - 2.0, spine + 0.95, y_exit[side] + 0.95)
            via(top, 5, spine, y_exit[side] - 1.2)
            plan.reach(net, y_exit[side] - 1.2)
        return top_y + 12.0


COLUMNS = 10
SHIELDED = ("inp", "vcm", "inn", "x2p", "vdd", "x2n", "outp", "vss", "outn")


def build():
    ports, devices = read_subckt("biquad1")
    top = layout.create_cell("biquad1")
    instances = {d[0]: d for d in devices if d[2] != "cparasitic"}

    def mapping(instance):
        _, nodes, cell, _ = instances[instance]
        cell_ports, _ = read_subckt(cell)
        return cell, dict(zip(cell_ports, nodes))

    # blocks from the bottom up
    blocks = []
    cell, bank1 = mapping("XK1")
    array1 = Array("XK1", cell, bank1)
    switches1 = capbank_switch_slice("XK1", cell, bank1)
    cell2, bank2 = mapping("XK2")
    array2 = Array("XK2", cell2, bank2)
    switches2 = capbank_switch_slice("XK2", cell2, bank2)
    blocks.append(("array", array1, bank1))
    blocks.append(("slice", switches1))
    for instance in ("XGI", "XGD"):
        cell, nets = mapping(instance)
        blocks += [("slice", s) for s in gm_slice(instance, cell, nets)]
    cell, nets = mapping("XC1")
    blocks += [("slice", s) for s in cmfb_slices("XC1", cell, nets)]
    for instance in ("XGB", "XGF"):
        cell, nets = mapping(instance)
        blocks += [("slice", s) for s in gm_slice(instance, cell, nets)]
    cell, nets = mapping("XC2")
    blocks += [("slice", s) for s in cmfb_slices("XC2", cell, nets)]
    blocks.append(("slice", switches2))
    blocks.append(("array", array2, bank2))

    # nets that leave their channel, and the ports, run on spines
    seen = {}
    for block in blocks:
        if block[0] == "slice":
            groups = [row_nets(block[1].lower), row_nets(block[1].upper)]
        else:
            groups = [block[1].nets()]
        for group in groups:
            for net in group:
                seen[net] = seen.get(net, 0) + 1
    spine_nets = [p for p in ports if p not in ("vdd", "vss")]
    spine_nets += sorted(n for n, count in seen.items() if count > 1 and n not in spine_nets
                         and n not in ("vdd", "vss"))
    plan = Floorplan(top)
    # each differential pair sits either side of a quiet spine, nearest the blocks
    plan.set_spines([n for n in spine_nets if n not in SHIELDED] + list(SHIELDED))

    for block in blocks:
        if block[0] == "slice":
            plan.add_slice(block[1])
            plan.y += 2.0
        else:
            array, nets = block[1], block[2]
            top_y = array.draw(plan, plan.x0 + 2.0, plan.y)
            plan.y = array.draw_plates(plan, plan.x0 + 2.0, top_y, nets["p"], nets["n"])
            plan.right = max(plan.right, plan.x0 + 2.0 + (COLUMNS + 2) * array.pitch_x)

    plan.draw_spines()
    for net in ports:
        if net not in plan.spine_reach:
            raise SystemExit(f"port {net} reaches nothing")
        low, high = plan.spine_reach[net]
        x = plan.spines[net]
        rect(top, "Metal5.pin", x - 0.31, low - 0.31, x + 0.31, low + 0.31)
        label(top, "Metal5.pin", x, low, net)
    return top


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "biquad1.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    top = build()
    flat = db.Layout()
    flat.dbu = layout.dbu
    # written flat, without the PCell library references
    target = flat.create_cell("biquad1")
    target.copy_tree(top)
    target.flatten(True)
    flat.write(str(out))
    box = target.dbbox()
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
