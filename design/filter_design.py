"""Design values of the baffle-wake filter: pole pairs, capacitors, damping and input cells."""

import cmath
import json
import math
from pathlib import Path

F_CENTRE = 30e6
F_LOW = 20e6
F_HIGH = 45e6
GM = 1e-3
BUFFER_GAIN = 0.87

# trim bank as a share of the nominal capacitor
FIXED_SHARE = 0.80
TRIM_UNIT_SHARE = 0.03
TRIM_BITS = 4
NOMINAL_CODE = 7

# input cells with a narrower pair and a shorter degeneration than the loop cells
# With the PTAT reference the loop cells' Gm/go falls from about 13 at -40 C to about 10 at 125 C,
# so the node losses take about 2 dB of gain between the two. A denser pair over a 0.7 um
# degeneration gains Gm towards 125 C against gm_cell (from -40 to 125 C, 6% at typical and fast,
# 10% at slow, gm_cell_ac), which gives back most of that over the two input cells. Its Gm error
# over 400 mVpp stays within 1.9% (gm_cell_linearity). A pair of 0.684 gained more, but the whole
# filter then found no DC operating point at slow without the transient fallback. The sizes are
# per unit of gm_cell's current, and per unit the cell has 0.972 of gm_cell's Gm and 0.96 of its
# output conductance at typical.
INPUT_PAIR_WIDTH = 0.75
INPUT_DEGENERATION_WIDTH = 0.70
INPUT_DEGENERATION_LENGTH = 0.7
INPUT_GM_PER_UNIT = 0.972
INPUT_GO_PER_UNIT = 0.96


def butterworth_bandpass_poles(f_low=F_LOW, f_high=F_HIGH):
    """Pole pairs (alpha, beta) in rad/s of the second-order Butterworth low-pass mapped to a band-pass."""
    w0 = 2 * math.pi * math.sqrt(f_low * f_high)
    bandwidth = 2 * math.pi * (f_high - f_low)
    poles = []
    for p_low in (cmath.exp(1j * 3 * math.pi / 4),):
        # s^2 - p B s + w0^2 = 0 for each low-pass pole p
        b = -p_low * bandwidth
        root = cmath.sqrt(b * b - 4 * w0 * w0)
        for s in ((-b + root) / 2, (-b - root) / 2):
            poles.append((s.real, abs(s.imag)))
    return sorted(poles, key=lambda pole: abs(complex(*pole)))


def poles_to_capacitors(alpha, beta, gm=GM):
    """C1 and C2 of one biquad from its pole pair alpha +- j beta (rad/s, alpha < 0)."""
    if alpha >= 0:
        raise ValueError("pole pair must lie in the left half-plane")
    c1 = -gm / (2 * alpha)
    c2 = -2 * alpha * gm / (alpha * alpha + beta * beta)
    return c1, c2


def design_capacitors(gm=GM):
    """[(C1, C2), (C3, C4)] from the band-pass Butterworth pole pairs."""
    return [poles_to_capacitors(alpha, beta, gm) for alpha, beta in butterworth_bandpass_poles()]


def damping_conductance(c1, c2, g1, g2, gm=GM):
    """Damping cell that keeps the s term of the biquad: Gm - G1 - (C1/C2) G2."""
    g_damp = gm - g1 - (c1 / c2) * g2
    if g_damp <= 0:
        raise ValueError("node losses exceed the damping that the biquad needs")
    return g_damp


def biquad_response(s, c1, c2, g_in, g_damp, g1, g2, g_forward=GM, g_feedback=GM):
    """v1/vin of one biquad with lossy nodes.

    Node 1 carries C1, the input cell, the damping cell and the feedback cell; node 2 carries C2
    and the forward cell. g1 and g2 are the other conductances on each node, per side.
    """
    ga = g_damp + g1
    return g_in * (s * c2 + g2) / ((s * c1 + ga) * (s * c2 + g2) + g_feedback * g_forward)


def filter_response(f, design):
    s = 2j * math.pi * f
    h = design.get("buffer_gain", BUFFER_GAIN)
    for stage in design["biquads"]:
        h *= biquad_response(s, **stage)
    return h


def design_filter(node_g, gm=GM, buffer_gain=BUFFER_GAIN):
    """Biquad parameters with losses carried, and one input cell sized for 0 dB at 30 MHz.

    node_g holds the measured node conductances per side: [(G1, G2), (G3, G4)].
    Biquad2 uses a half forward cell and a double feedback path (node scaling).
    """
    caps = design_capacitors(gm)
    scaling = [(gm, gm), (gm / 2, 2 * gm)]
    stages = []
    for (c1, c2), (g1, g2), (g_forward, g_feedback) in zip(caps, node_g, scaling):
        stages.append(dict(c1=c1, c2=c2, g_in=1.0, g_damp=damping_conductance(c1, c2, g1, g2, gm),
                           g1=g1, g2=g2, g_forward=g_forward, g_feedback=g_feedback))
    design = {"biquads": stages, "buffer_gain": buffer_gain}
    # both input cells equal: |H| is proportional to g_in squared
    unit = abs(filter_response(F_CENTRE, design))
    g_in = math.sqrt(1.0 / unit)
    for stage in stages:
        stage["g_in"] = g_in
    return design


def band_edges(design, f_start=5e6, f_stop=120e6, points=4000):
    """-3 dB edges and their geometric mean, against the response peak."""
    freqs = [f_start * (f_stop / f_start) ** (k / (points - 1)) for k in range(points)]
    mags = [abs(filter_response(f, design)) for f in freqs]
    peak = max(mags)
    level = peak / math.sqrt(2)
    above = [f for f, m in zip(freqs, mags) if m >= level]
    low, high = above[0], above[-1]
    return low, high, math.sqrt(low * high)


def capacitor_bank(c_nominal, c_parasitic):
    """Fixed capacitor and binary trim units of one node, per side."""
    fixed = FIXED_SHARE * c_nominal - c_parasitic
    if fixed <= 0:
        raise ValueError("node parasitics exceed the fixed share of the capacitor")
    units = [TRIM_UNIT_SHARE * c_nominal * 2 ** bit for bit in range(TRIM_BITS)]
    return fixed, units


def trim_scale(code):
    """Node capacitance against nominal at a trim code."""
    return FIXED_SHARE + TRIM_UNIT_SHARE * code


def node_loads(loads, g_in, g_damp1, g_damp2, gm=GM):
    """Conductance and capacitance per side on the four nodes, from the cells that touch them.

    Outputs on node 1: input, damping and feedback cells; inputs on node 1: damping and forward
    cells. Node 2 carries the forward cell's output and the feedback cells' inputs.
    """
    units_in, units_damp = g_in / gm / INPUT_GM_PER_UNIT, (g_damp1 / gm, g_damp2 / gm)
    outputs = {"b1n1": units_in + units_damp[0] + 1, "b1n2": 1.0,
               "b2n1": units_in + units_damp[1] + 2, "b2n2": 0.5}
    # output conductance in gm_cell units: the input cells' is lower per unit of current
    conductances = {"b1n1": units_in * INPUT_GO_PER_UNIT + units_damp[0] + 1, "b1n2": 1.0,
                    "b2n1": units_in * INPUT_GO_PER_UNIT + units_damp[1] + 2, "b2n2": 0.5}
    inputs = {"b1n1": units_damp[0] + 1, "b1n2": 1.0,
              "b2n1": units_damp[1] + 0.5, "b2n2": 2.0}
    g = {node: (conductances[node] * loads["g_out_unit_us"] + loads["g_other_us"][node]) * 1e-6
         for node in outputs}
    c = {node: (outputs[node] * loads["c_out_unit_ff"] + inputs[node] * loads["c_in_unit_ff"]
                + loads["c_other_ff"][node]) * 1e-15 for node in outputs}
    return g, c


def design_with_loads(loads, gm=GM, passes=20):
    """Damping and input cells that carry their own output conductance, by fixed-point passes."""
    g_in, g_damp1, g_damp2 = 1.6 * gm, 0.7 * gm, 0.7 * gm
    for _ in range(passes):
        g, c = node_loads(loads, g_in, g_damp1, g_damp2, gm)
        design = design_filter([(g["b1n1"], g["b1n2"]), (g["b2n1"], g["b2n2"])], gm)
        b1, b2 = design["biquads"]
        g_in, g_damp1, g_damp2 = b1["g_in"], b1["g_damp"], b2["g_damp"]
    return design, g, c


def calibrate(design, calibration):
    """Input cell and capacitor scale corrected by whole-filter runs at typical.

    The capacitors scale so that the nominal code lands on 30 MHz. Both input cells scale by half
    the gain error in dB against the target, because the gain goes with the square of gm_in. The
    run's gm_in is its cell scale, in units of gm_cell's current.
    """
    capacitors = calibration["capacitors"]
    target_fc = F_CENTRE / math.sqrt(trim_scale(NOMINAL_CODE))
    cap_scale = capacitors["cap_scale"] * capacitors["fc_nominal_mhz"] * 1e6 / target_fc
    inputs = calibration["input_cells"]
    error_db = inputs["target_gain_db"] - inputs["gain_db"]
    g_in_run = inputs["gm_in"] * INPUT_GM_PER_UNIT * GM
    g_in_scale = g_in_run / design["biquads"][0]["g_in"] * 10 ** (error_db / 40)
    return cap_scale, g_in_scale


def write_values(loads_file, out_dir, calibration_file=None):
    loads = json.loads(Path(loads_file).read_text())
    design, g, c = design_with_loads(loads)
    cap_scale, g_in_scale = 1.0, 1.0
    if calibration_file is not None and Path(calibration_file).exists():
        cap_scale, g_in_scale = calibrate(design, json.loads(Path(calibration_file).read_text()))
    b1, b2 = design["biquads"]
    targets = {"gm_in": {"scale": round(b1["g_in"] * g_in_scale / GM / INPUT_GM_PER_UNIT, 3),
                         "pair_width": INPUT_PAIR_WIDTH,
                         "degeneration_width": INPUT_DEGENERATION_WIDTH,
                         "degeneration_length": INPUT_DEGENERATION_LENGTH},
               "gm_half": 0.5,
               "gm_damp1": round(b1["g_damp"] / GM, 3),
               "gm_damp2": round(b2["g_damp"] / GM, 3)}
    caps = design_capacitors()
    banks = {}
    for name, c_nominal in zip(("b1n1", "b1n2", "b2n1", "b2n2"),
                               (caps[0][0], caps[0][1], caps[1][0], caps[1][1])):
        fixed, units = capacitor_bank(c_nominal * cap_scale, c[name])
        banks[name] = {"nominal_pf": c_nominal * cap_scale * 1e12, "parasitic_pf": c[name] * 1e12,
                       "fixed_pf": fixed * 1e12, "unit_pf": [u * 1e12 for u in units],
                       "g_node_us": g[name] * 1e6}
    out = Path(out_dir)
    (out / "cell_targets.json").write_text(json.dumps(targets, indent=1) + "\n")
    (out / "capbank.json").write_text(json.dumps(banks, indent=1) + "\n")
    return targets, banks


if __name__ == "__main__":
    here = Path(__file__).parent
    print(json.dumps(write_values(here / "node_loads.json", here, here / "calibration.json"),
                     indent=1))
