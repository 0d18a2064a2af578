"""Command bench model: block runs on transistors, fitted model cards, model against the whole filter."""

import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import im3_post, model_fit, thd_post

ROOT = Path(__file__).resolve().parent.parent
GM_CELLS = ("gm_cell", "gm_in", "gm_half", "gm_damp1", "gm_damp2")
BANKS = ("b1n1", "b1n2", "b2n1", "b2n2")
CMFB_OF = {"b1n1": "cmfb_node1", "b1n2": "cmfb_node2", "b2n1": "cmfb_node1", "b2n2": "cmfb_node2"}
NOMINAL_CODE = 7
LOAD = 2e-12
LINE_STEP = 1e-3
VCM_RATIO = 24 / 37
MODEL_SOURCES = ("bw_gm", "bw_node", "bw_buffer", "bw_wake")
OUTPUT_MVPP = 200
PERIODS = 5

# Differential swings in the filter with 200 mVpp at the output, typical, code 7 (thd bench,
# printed node swings): each transconductor's input at its largest use, the node that its
# outputs sit on, and each node pair.
SWING_MVPP = {"gm_cell": 292, "gm_in": 220, "gm_half": 235, "gm_damp1": 220, "gm_damp2": 235}
OUTPUT_SWING_MVPP = {"gm_cell": 292, "gm_in": 235, "gm_half": 282, "gm_damp1": 220,
                     "gm_damp2": 235}
NODE_SWING_MVPP = {"b1n1": 220, "b1n2": 292, "b2n1": 235, "b2n2": 282}

# Two tones for the cells' cross terms and the IM3 row: the datasheet's tones and upper level.
# The filter's record settles for 1 us, which reads the products within 0.1 dB of a 3 us settle.
TWO_TONE_LEVEL_DBV = -22
TWO_TONE_SETTLE = 1e-6
TWO_TONE_WINDOW = 1e-6
# The CMFB loops of the uses deck settle in 370 ns at slow after a step.
USE_SETTLE = 0.5e-6
USE_STEP = 0.1e-9
IM3_CORNER = "typical"
# The model's products lie 60 dB under its tones, and at ngspice's default tolerances its two-tone
# run read them up to 0.9 dB high. The model runs in seconds, so it takes much tighter ones.
MODEL_OPTIONS = ".option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"

# Differential node pairs of the whole filter, as the transistor decks name them.
FILTER_NODES = {"in": ("inp", "inn"), "b1n1": ("xf.m1p", "xf.m1n"),
                "b1n2": ("xf.xq1.x2p", "xf.xq1.x2n"), "b2n1": ("xf.m2p", "xf.m2n"),
                "b2n2": ("xf.xq2.x2p", "xf.xq2.x2n")}

# Each transconductor's use in the filter: its input node, its output node, and -1 where its
# outputs meet the node reversed. The second feedback cell of biquad2 repeats gb2.
USES = {"gi1": ("gm_in", "in", "b1n1", 1), "gd1": ("gm_damp1", "b1n1", "b1n1", -1),
        "gb1": ("gm_cell", "b1n2", "b1n1", -1), "gf1": ("gm_cell", "b1n1", "b1n2", 1),
        "gi2": ("gm_in", "b1n1", "b2n1", 1), "gd2": ("gm_damp2", "b2n1", "b2n1", -1),
        "gb2": ("gm_cell", "b2n2", "b2n1", -1), "gf2": ("gm_half", "b2n1", "b2n2", 1)}
USE_COUNT = {"gb2": 2}

class SimulationError(RuntimeError):
    pass


def spiceinit(folder, header_text):
    """ngspice start-up file with the kit's compiled models and our own, on one thread."""
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header_text, re.M)
    if not match:
        raise SimulationError("the header names no cornerMOSlv.lib, so the kit's models are unknown")
    kit = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = kit / f"{name}.osdi"
        if not path.exists():
            raise SimulationError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    for name in MODEL_SOURCES:
        path = ROOT / "build" / "model" / f"{name}.osdi"
        if not path.exists():
            raise SimulationError(f"missing {path}: run make model")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, may_fail=()):
    """Run one deck in the bench's folder and return its log.

    Any ngspice error is fatal, and so is a failed measure unless may_fail names it (a search
    whose failed steps are expected).
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return check_log(name, log, result.returncode, may_fail)


def check_log(name, log, returncode, may_fail=()):
    """The log of a run, or an error for its first problem; failed measures in may_fail pass."""
    allowed = {measure.lower() for measure in may_fail}
    problems = []
    for line in log.splitlines():
        measure = re.match(r"^\s*error: measure\s+(\S+)", line, re.I)
        if measure and measure.group(1).lower() in allowed:
            continue
        if re.search(r"^\s*error|timestep too small|transient op|simulation interrupted|"
                     r"no such vector|can't evaluate", line, re.I):
            problems.append(line)
    if returncode != 0 or problems:
        raise SimulationError(f"{name}: {problems[0] if problems else f'exit {returncode}'}")
    return log


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# Block runs

def input_sources():
    names = [f"vip_{cell}" for cell in GM_CELLS] + [f"vin_{cell}" for cell in GM_CELLS]
    return names + ["vbp", "vbn"]


def output_sources():
    names = [f"vop_{cell}" for cell in GM_CELLS] + [f"von_{cell}" for cell in GM_CELLS]
    names += [f"vkp_{bank}" for bank in BANKS] + [f"vkn_{bank}" for bank in BANKS]
    return names + [f"vsp_{cmfb}" for cmfb in ("cmfb_node1", "cmfb_node2")] + \
        [f"vsn_{cmfb}" for cmfb in ("cmfb_node1", "cmfb_node2")]


def drive(sources, level):
    """alter lines that set the AC magnitude of sources; a reset would undo the load gates."""
    return [f"alter @{name}[acmag] = {level}" for name in sources]


def blocks_deck(header, netlist):
    lines = ["baffle-wake model: transconductors, banks, CMFB sense and buffer at one corner",
             includes(header, netlist).rstrip(),
                          "Vdd vdd 0 {vdd}",
             "Bref 0 iref i=20u*(temper+273.15)/300.15",
             "XBI iref vbn_bias vbn_cm vbn_buf 0 bias",
             "Vline vbn vbn_bias dc 0",
             "Vrun run 0 {vdd}",
             "Vrunb run_b 0 0",
             "Vhold hold 0 0",
             "Vholdb hold_b 0 {vdd}",
             f"Vcm vcm 0 {{{VCM_RATIO}*vdd}}",
             "Vsw sweep 0 dc 0",
             "Vt0 t0 0 0", "Vt1 t1 0 0", "Vt2 t2 0 0", "Vt3 t3 0 0"]

    # Each transconductor sits with its outputs on sources at vcm, and its load gates on a source
    # that the control block sets until the outputs draw no common-mode current.
    for cell in GM_CELLS:
        lines += [f"* {cell}",
                  f"Emp_{cell} mip_{cell} vcm sweep 0 0.5",
                  f"Emn_{cell} min_{cell} vcm sweep 0 -0.5",
                  f"Vip_{cell} inp_{cell} mip_{cell} dc 0 ac 0.5 "
                  f"sin(0 {SWING_MVPP[cell] / 4000:g} {model_fit.F_FIT:g})",
                  f"Vin_{cell} inn_{cell} min_{cell} dc 0 ac 0.5 180 "
                  f"sin(0 {-SWING_MVPP[cell] / 4000:g} {model_fit.F_FIT:g})",
                  f"Vop_{cell} outp_{cell} vcm dc 0 ac 0 sin(0 0 {model_fit.F_FIT:g})",
                  f"Von_{cell} outn_{cell} vcm dc 0 ac 0 180 sin(0 0 {model_fit.F_FIT:g})",
                  f"Vg_{cell} vcmfb_{cell} 0 {{vdd-0.5}}",
                  f"X_{cell} inp_{cell} inn_{cell} outp_{cell} outn_{cell} vcmfb_{cell} vbn run "
                  f"run_b vdd 0 {cell}"]

    # banks, in active mode with the trim code from c0..c3
    for bank in BANKS:
        lines += [f"* capbank_{bank}",
                  f"Vkp_{bank} kp_{bank} vcm dc 0 ac 0 "
                  f"sin(0 {NODE_SWING_MVPP[bank] / 4000:g} {model_fit.F_FIT:g})",
                  f"Vkn_{bank} kn_{bank} vcm dc 0 ac 0 180 "
                  f"sin(0 {-NODE_SWING_MVPP[bank] / 4000:g} {model_fit.F_FIT:g})",
                  f"X_{bank} kp_{bank} kn_{bank} t0 t1 t2 t3 hold hold_b vcm vdd 0 capbank_{bank}"]

    # CMFB sense loads; the output sits on a source, because only the sense side is read
    for cmfb in ("cmfb_node1", "cmfb_node2"):
        lines += [f"* {cmfb}",
                  f"Vsp_{cmfb} sp_{cmfb} vcm dc 0 ac 0",
                  f"Vsn_{cmfb} sn_{cmfb} vcm dc 0 ac 0 180",
                  f"Vfb_{cmfb} fb_{cmfb} 0 {{0.45*vdd}}",
                  f"X_{cmfb} sp_{cmfb} sn_{cmfb} vcm fb_{cmfb} fb_{cmfb} vbn_cm run run_b hold "
                  f"hold_b vdd 0 {cmfb}"]

    # buffer into the 2 pF loads
    lines += ["* buffer",
              "Vbp bp vcm dc 0 ac 0.5",
              "Vbn bn vcm dc 0 ac 0.5 180",
              "XBU bp bn bop bon vbn_buf run_b vdd 0 buffer",
              f"Clp bop 0 {LOAD}", f"Cln bon 0 {LOAD}"]

    # load gates by the secant method, five steps from vdd - 0.5 V and 20 mV above it
    # The iterates live in shell variables (xa, xb, fa for each cell), because every op starts
    # a plot of its own.
    control = [".control", "op"]
    for k, cell in enumerate(GM_CELLS):
        control += [f"let a = v(vcmfb_{cell})", f"set xa{k} = \"$&a\"",
                    f"let a = i(vop_{cell}) + i(von_{cell})", f"set fa{k} = \"$&a\"",
                    f"let a = v(vcmfb_{cell}) + 0.02", f"set xb{k} = \"$&a\"",
                    f"alter @vg_{cell}[dc] = $&a"]
    for _ in range(5):
        control.append("op")
        for k, cell in enumerate(GM_CELLS):
            control += [f"let fb = i(vop_{cell}) + i(von_{cell})",
                        f"let fa = $fa{k}",
                        f"let xa = $xa{k}",
                        f"let xb = $xb{k}",
                        "if fb <> fa",
                        "let xc = xb - fb*(xb - xa)/(fb - fa)",
                        f"set xa{k} = \"$&xb\"",
                        f"set fa{k} = \"$&fb\"",
                        f"set xb{k} = \"$&xc\"",
                        f"alter @vg_{cell}[dc] = $&xc",
                        "end"]
    control += ["op", "let a = v(vdd)", "set supply = \"$&a\""]
    for cell in GM_CELLS:
        control += [f"let cm_ua = (i(vop_{cell}) + i(von_{cell}))*1e6",
                    f"echo \"{cell}.cm_ua = $&cm_ua\""]
    control += [
               "let buffer_shift = (v(bp) + v(bn) - v(bop) - v(bon))/2",
               "echo \"buffer_shift = $&buffer_shift\"",
               "* inputs driven: Gm, input admittance, buffer gain",
               "ac lin 1 1meg 1meg",
               "let h = v(bop) - v(bon)",
               "let buffer_low = real(h)",
               "echo \"buffer.low = $&buffer_low\"",
               "ac lin 1 30meg 30meg"]
    for cell in GM_CELLS:
        control += [f"let gm = i(vop_{cell}) - i(von_{cell})",
                    f"let yin = -i(vip_{cell})/0.5",
                    f"let {cell}_gm_re = real(gm)", f"let {cell}_gm_im = imag(gm)",
                    f"let {cell}_yin_re = real(yin)", f"let {cell}_yin_im = imag(yin)"]
        control += [f"echo \"{cell}.{part} = $&{cell}_{part}\""
                    for part in ("gm_re", "gm_im", "yin_re", "yin_im")]
    control += ["let h = v(bop) - v(bon)",
                "let yb = -i(vbp)/0.5",
                "let buffer_re = real(h)",
                "let buffer_im = imag(h)", "let buffer_yin_im = imag(yb)",
                "echo \"buffer.re = $&buffer_re\"",
                "echo \"buffer.im = $&buffer_im\"", "echo \"buffer.yin_im = $&buffer_yin_im\"",
                "* Gm with the tails' bias line raised",
                f"alter @vline[dc] = {LINE_STEP:g}",
                "ac lin 1 30meg 30meg"]
    for cell in GM_CELLS:
        control += [f"let gm = real(i(vop_{cell}) - i(von_{cell}))",
                    f"echo \"{cell}.gm_line = $&gm\""]
    control += ["alter @vline[dc] = 0",
                "* outputs driven: output admittance of the cells and the CMFB sense load",
                *drive(input_sources(), 0), *drive(output_sources(), 0.5),
                "ac lin 1 30meg 30meg"]
    for cell in GM_CELLS:
        control += [f"let y = -i(vop_{cell})/0.5",
                    f"let {cell}_yout_re = real(y)", f"let {cell}_yout_im = imag(y)",
                    f"let y = -i(vip_{cell})/0.5",
                    f"let {cell}_yrev_im = imag(y)",
                    f"echo \"{cell}.yout_re = $&{cell}_yout_re\"",
                    f"echo \"{cell}.yout_im = $&{cell}_yout_im\"",
                    f"echo \"{cell}.yrev_im = $&{cell}_yrev_im\""]
    for cmfb in ("cmfb_node1", "cmfb_node2"):
        control += [f"let y = -i(vsp_{cmfb})/0.5",
                    f"let {cmfb}_re = real(y)", f"let {cmfb}_im = imag(y)",
                    f"echo \"{cmfb}.y_re = $&{cmfb}_re\"", f"echo \"{cmfb}.y_im = $&{cmfb}_im\""]
    control.append("destroy all")

    # every trim code of the banks
    for code in range(16):
        control += [f"alter @vt{bit}[dc] = {'$supply' if value else 0}"
                    for bit, value in enumerate(model_fit.bits(code))]
        control += ["ac lin 1 30meg 30meg"]
        for bank in BANKS:
            control += [f"let y = -i(vkp_{bank})/0.5",
                        f"let k_re = real(y)", f"let k_im = imag(y)",
                        f"echo \"{bank}.code{code}_re = $&k_re\"",
                        f"echo \"{bank}.code{code}_im = $&k_im\""]
        control.append("destroy all")

    # Compression at the tone, each block at its own swing: the cells' inputs and the banks at
    # code 7 first, then the cells' outputs. The third harmonic of a cell's output current is
    # nearly in quadrature with the input's cube at 30 MHz, which a DC sweep misses.
    stop = 100e-9 + PERIODS / model_fit.F_FIT
    control += [f"alter @vt{bit}[dc] = {'$supply' if value else 0}"
                for bit, value in enumerate(model_fit.bits(NOMINAL_CODE))]
    control += [f"tran 0.05n {stop:.6g} 0 0.05n"]
    vectors = [f"v(inp_{cell})-v(inn_{cell}) i(vop_{cell})-i(von_{cell})" for cell in GM_CELLS]
    vectors += [f"v(kp_{bank})-v(kn_{bank}) i(vkp_{bank})-i(vkn_{bank})" for bank in BANKS]
    vectors += [f"v(inp_{cell})-v(inn_{cell}) i(vip_{cell})-i(vin_{cell})" for cell in GM_CELLS]
    control += [f"wrdata input_tone.txt {' '.join(vectors)}", "destroy all"]
    for cell in GM_CELLS:
        quarter = OUTPUT_SWING_MVPP[cell] / 4000
        control += [f"alter @vip_{cell}[sin] = [ 0 0 {model_fit.F_FIT:g} ]",
                    f"alter @vin_{cell}[sin] = [ 0 0 {model_fit.F_FIT:g} ]",
                    f"alter @vop_{cell}[sin] = [ 0 {quarter:g} {model_fit.F_FIT:g} ]",
                    f"alter @von_{cell}[sin] = [ 0 {-quarter:g} {model_fit.F_FIT:g} ]"]
    control += [f"tran 0.05n {stop:.6g} 0 0.05n"]
    vectors = [f"v(outp_{cell})-v(outn_{cell}) i(vop_{cell})-i(von_{cell})" for cell in GM_CELLS]
    control += [f"wrdata output_tone.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_columns(path, count):
    """Time and count vectors from a wrdata file, which repeats the time before each vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns")
        rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise ValueError(f"{path}: no record")
    data = list(zip(*rows))
    return list(data[0]), [list(data[2 * k + 1]) for k in range(count)]


# Each node pair of the filter with its cells, CMFB and bank. A cell reads the common mode of
# the node that feeds it in the filter, plus 10 mV on inp, and its outputs meet on its own node
# through sources that carry its differential current.
NODES = {
    "b1n1": ("cmfb_node1", [("gi1", "gm_in", "vcm"), ("gd1", "gm_damp1", "b1n1"),
                            ("gb1", "gm_cell", "b1n2")]),
    "b1n2": ("cmfb_node2", [("gf1", "gm_cell", "b1n1")]),
    "b2n1": ("cmfb_node1", [("gi2", "gm_in", "b1n1"), ("gd2", "gm_damp2", "b2n1"),
                            ("gb2a", "gm_cell", "b2n2"), ("gb2b", "gm_cell", "b2n2")]),
    "b2n2": ("cmfb_node2", [("gf2", "gm_half", "b2n1")]),
}


def wake_deck(header, netlist):
    """Bias, drivers, hold, buffer and the four node pairs with their CMFB loops, after a wake.

    The differential paths between the nodes are open, so the summed differential current of
    the cells over time is their Gm share, with the common mode of every node moving as in the
    filter.
    """
    lines = ["baffle-wake model: Gm share and common mode of every node pair after a wake",
             includes(header, netlist).rstrip(),
             "Vdd vdd 0 {vdd}",
             "Bref 0 iref i=20u*(temper+273.15)/300.15",
             "XBI iref vbn vbn_cm vbn_buf 0 bias",
             "XHO vcm vcm_hold vcm_hold vcmfb_hold vbn_cm run hold vdd 0 hold",
             "Ven ens 0 pwl(0 0 100n 0 101n {vdd})",
             "Ren ens en 1k",
             "XDR en vdd vdd vdd 0 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers",
             "XWR run 0 cparasitic c=200f", "XWRB run_b 0 cparasitic c=200f",
             "XWH hold 0 cparasitic c=100f", "XWHB hold_b 0 cparasitic c=100f",
             "XWV vcm_hold 0 cparasitic c=100f", "XWB vbn 0 cparasitic c=100f",
             "Evcm cm_vcm 0 vcm 0 1",
             "Vbp bp vcm 0", "Vbn bn vcm 0",
             "XBU bp bn bop bon vbn_buf run_b vdd 0 buffer",
             f"Clp bop 0 {LOAD}", f"Cln bon 0 {LOAD}"]
    names = []
    for node, (cmfb, cells) in NODES.items():
        lines += [f"* {node}",
                  f"X{node}_cm cm_{node} cm_{node} vcm fb_{node} vcmfb_hold vbn_cm run run_b hold "
                  f"hold_b vdd 0 {cmfb}",
                  f"X{node}_k cm_{node} cm_{node} t0 t1 t2 t3 hold hold_b vcm_hold vdd 0 "
                  f"capbank_{node}"]
        for name, cell, source in cells:
            names.append(name)
            lines += [f"Vip_{name} ip_{name} cm_{source} 0.01", f"Vin_{name} in_{name} cm_{source} 0",
                      f"Vop_{name} op_{name} cm_{node} 0", f"Von_{name} on_{name} cm_{node} 0",
                      f"X{name} ip_{name} in_{name} op_{name} on_{name} fb_{node} vbn run run_b "
                      f"vdd 0 {cell}"]
    share = " + ".join(f"i(vop_{name}) - i(von_{name})" for name in names)
    common = " ".join(f"v(cm_{node})-v(vcm)" for node in NODES)
    lines += [".control",
              "tran 0.2n 1.6u 0 0.5n",
              f"let total = {share}",
              "wrdata wake_share.txt total v(run)",
              f"wrdata wake_common.txt {common}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_two(path):
    times, first, second = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected four columns")
        times.append(float(fields[0]))
        first.append(float(fields[1]))
        second.append(float(fields[3]))
    if len(times) < 10:
        raise ValueError(f"{path}: no waveform")
    return times, first, second


# Cells at their use, two tones

def node_phasors(figures, tones):
    """Each node pair's differential phasors at the tones for the two-tone level, as
    Re(x e^(j w t)), and the source's amplitude of each tone."""
    gain, = model_fit.need(figures, "phasor.gain")
    amplitude = 10 ** (TWO_TONE_LEVEL_DBV / 20) / gain
    phasors = {}
    for node in FILTER_NODES:
        pair = []
        for k in range(len(tones)):
            re_part, im_part = model_fit.need(figures, f"phasor.{node}.tone{k}_re",
                                              f"phasor.{node}.tone{k}_im")
            # the source is a sine, so a node's sine phasor turns by -90 degrees
            pair.append(-1j * complex(re_part, im_part) * amplitude)
        phasors[node] = pair
    return phasors, amplitude


def sine_chain(name, start, pair, tones):
    """Sources in series from start that put the phasor pair on the differential node name."""
    lines, side_p, side_n = [], start, start
    for k, (phasor, frequency) in enumerate(zip(pair, tones)):
        sine = 1j * phasor / 2
        amplitude, degrees = abs(sine), math.degrees(cmath.phase(sine))
        end_p = f"{name}p" if k == len(tones) - 1 else f"{name}p{k}"
        end_n = f"{name}n" if k == len(tones) - 1 else f"{name}n{k}"
        wave = f"{frequency:g} 0 0 {degrees:.4f})"
        lines += [f"V{name}p{k} {end_p} {side_p} sin(0 {amplitude:.6e} {wave}",
                  f"V{name}n{k} {end_n} {side_n} sin(0 {-amplitude:.6e} {wave}"]
        side_p, side_n = end_p, end_n
    return lines


def use_deck(header, netlist, phasors, cards, tones, wiring):
    """Every transconductor at its use, inputs and outputs on the filter's two-tone phasors, on
    transistors and as the model (cards without cross terms) side by side.

    The transistor cells' node pairs keep a common mode of their own, as in the filter: every
    phasor source of a node hangs from one centre node, which carries the node's CMFB loop,
    bank and wiring, so the cells' even-order common-mode currents move it as in the filter.
    """
    lines = ["baffle-wake model: each transconductor at its use in the filter, two tones",
             includes(header, netlist).rstrip(), cards.rstrip(),
             "Vdd vdd 0 {vdd}",
             "Bref 0 iref i=20u*(temper+273.15)/300.15",
             "XBI iref vbn vbn_cm vbn_buf 0 bias",
             "Vrun run 0 {vdd}", "Vrunb run_b 0 0",
             "Vhold hold 0 0", "Vholdb hold_b 0 {vdd}",
             f"Vcm vcm 0 {{{VCM_RATIO}*vdd}}", "Vact act 0 1", "Vline line 0 0"]
    lines += [f"Vt{bit} t{bit} 0 {'{vdd}' if value else 0}"
              for bit, value in enumerate(model_fit.bits(NOMINAL_CODE))]

    # node pairs: centre, CMFB sense, bank and wiring on the node's own phasors
    centre = {"in": "vcm"}
    for node, (cmfb, _) in NODES.items():
        centre[node] = f"c_{node}"
        lines.append(f"* node {node}")
        lines += sine_chain(f"n_{node}", f"c_{node}", phasors[node], tones)
        lines += [f"X{node}_cm n_{node}p n_{node}n vcm fb_{node} fb_{node} vbn_cm run run_b "
                  f"hold hold_b vdd 0 {cmfb}",
                  f"X{node}_k n_{node}p n_{node}n t0 t1 t2 t3 hold hold_b vcm vdd 0 "
                  f"capbank_{node}",
                  f"Cw{node}p n_{node}p 0 {wiring[node]:.6e}",
                  f"Cw{node}n n_{node}n 0 {wiring[node]:.6e}"]
    lines += ["XBU n_b2n1p n_b2n1n bop bon vbn_buf run_b vdd 0 buffer",
              f"Clp bop 0 {LOAD}", f"Cln bon 0 {LOAD}"]

    vectors = []
    for use, (cell, source, node, sign) in USES.items():
        lines.append(f"* {use}")
        starts = {"t": (centre[source], centre[node]), "m": ("vcm", "vcm")}
        for kind in ("t", "m"):
            lines += sine_chain(f"i_{kind}{use}", starts[kind][0], phasors[source], tones)
            lines += sine_chain(f"o_{kind}{use}", starts[kind][1],
                                [sign * v for v in phasors[node]], tones)
            lines += [f"Vip_{kind}{use} ip_{kind}{use} i_{kind}{use}p 0",
                      f"Vin_{kind}{use} in_{kind}{use} i_{kind}{use}n 0",
                      f"Vop_{kind}{use} op_{kind}{use} o_{kind}{use}p 0",
                      f"Von_{kind}{use} on_{kind}{use} o_{kind}{use}n 0"]
            vectors += [f"i(vop_{kind}{use})-i(von_{kind}{use})",
                        f"i(vip_{kind}{use})-i(vin_{kind}{use})"]
        lines += [f"Xt{use} ip_t{use} in_t{use} op_t{use} on_t{use} fb_{node} vbn run run_b "
                  f"vdd 0 {cell}",
                  f"Nm{use} ip_m{use} in_m{use} op_m{use} on_m{use} vcm act line {cell}_m"]
        # the repeated cell adds its common-mode current to the node without a record
        for copy in range(1, USE_COUNT.get(use, 1)):
            lines.append(f"Xt{use}_{copy} i_t{use}p i_t{use}n o_t{use}p o_t{use}n fb_{node} vbn "
                         f"run run_b vdd 0 {cell}")
    stop = USE_SETTLE + TWO_TONE_WINDOW
    lines += [".control", f"tran {USE_STEP:g} {stop:.6g} 0 {USE_STEP:g}",
              f"wrdata use_tone.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def use_products(times, record, tones):
    """Phasors of a record at the two products, from the window of the use deck."""
    products = model_fit.tone_products(tones)
    grid = math.gcd(*(round(f) for f in (*tones, *products)))
    periods = round(TWO_TONE_WINDOW * grid)
    return [model_fit.phasor(times, record, grid, periods, round(f / grid), 20000 // periods)
            for f in products]


def summed_products(figures, records, tones, tone_db=TWO_TONE_LEVEL_DBV):
    """The uses' product currents summed through the filter to its output, in dBc of each tone
    out, for the transistor cells and the model's without cross terms: (lower, upper) each."""
    times, currents = records
    totals = {"transistors": [0j, 0j], "model": [0j, 0j]}
    for k, (use, (cell, source, node, sign)) in enumerate(USES.items()):
        for j, kind in enumerate(("transistors", "model")):
            outputs = use_products(times, currents[4 * k + 2 * j], tones)
            inputs = use_products(times, currents[4 * k + 2 * j + 1], tones)
            for side in range(2):
                into_node = complex(*model_fit.need(figures, f"transfer.{node}.product{side}_re",
                                                    f"transfer.{node}.product{side}_im"))
                into_source = complex(*model_fit.need(
                    figures, f"transfer.{source}.product{side}_re",
                    f"transfer.{source}.product{side}_im"))
                totals[kind][side] += USE_COUNT.get(use, 1) * (
                    into_node * sign * outputs[side] + into_source * inputs[side])
    return {kind: [im3_post.db(abs(value)) - tone_db for value in pair]
            for kind, pair in totals.items()}


def fit_cross(cells, phasors, records, tones, figures):
    """Cross terms of every transconductor type from its uses in the filter.

    records holds, for each use in turn, the output and input currents of the transistors and
    then of the model without cross terms; what the transistors' products at the outputs exceed
    the model's by is fitted. Each product is weighed by the size of the whole filter's transfer
    from the cell's output node to its output (figures of the transistors deck), times the
    number of cells at that use, so the fit leaves its residual where it reaches the output least.
    """
    times, currents = records
    uses = {}
    for k, (use, (cell, source, node, sign)) in enumerate(USES.items()):
        excess, compared = [], []
        pairs = zip(use_products(times, currents[4 * k], tones),
                    use_products(times, currents[4 * k + 2], tones))
        for on_transistors, on_model in pairs:
            excess.append((on_transistors - on_model) / cells[cell]["gm"])
            compared.append(f"{abs(on_transistors) * 1e9:.1f} nA at "
                            f"{math.degrees(cmath.phase(on_transistors)):.0f} deg against "
                            f"{abs(on_model) * 1e9:.1f} nA at "
                            f"{math.degrees(cmath.phase(on_model)):.0f} deg")
        print(f"{use} ({cell}): products on transistors against the model without cross "
              f"terms, {compared[0]} and {compared[1]}")
        weights = [USE_COUNT.get(use, 1) * abs(complex(*model_fit.need(
            figures, f"transfer.{node}.product{side}_re", f"transfer.{node}.product{side}_im")))
            for side in range(2)]
        uses.setdefault(cell, []).append(
            (phasors[source], [sign * v for v in phasors[node]], excess, weights))
    terms = {}
    for cell, cell_uses in uses.items():
        terms[cell] = model_fit.cross_terms(cell_uses, tones)
        cells[cell].update({name: terms[cell][name] for name in ("x21", "q21", "x12", "q12")})
    return terms


# Fits

def fit_cells(figures, inputs, outputs):
    """Cards of the transconductors.

    inputs and outputs are (times, records) of the two tone runs, with the driven port's
    differential voltage and the differential output current of each cell in turn.
    """
    cells = {}
    for k, cell in enumerate(GM_CELLS):
        residual, = model_fit.need(figures, f"{cell}.cm_ua")
        if abs(residual) > 1:
            raise ValueError(f"{cell}: load gates left {residual:.2f} uA of common-mode current")
        gm, lead = model_fit.transconductance(*model_fit.need(figures, f"{cell}.gm_re",
                                                              f"{cell}.gm_im"))
        go, co = model_fit.admittance(*model_fit.need(figures, f"{cell}.yout_re",
                                                      f"{cell}.yout_im"))
        _, ci = model_fit.admittance(*model_fit.need(figures, f"{cell}.yin_re",
                                                     f"{cell}.yin_im"))
        _, cf = model_fit.admittance(0, *model_fit.need(figures, f"{cell}.yrev_im"))
        tone, third = tone_and_third(*inputs, k)
        c3, t3 = model_fit.cubic_terms(tone, third, gm)
        output_tone, output_third = tone_and_third(*outputs, k)
        go3, qo3 = model_fit.load_cubic(output_tone, output_third)
        gi3, qi3 = model_fit.load_cubic(*tone_and_third(*inputs, len(GM_CELLS) + len(BANKS) + k))
        gm_line, = model_fit.need(figures, f"{cell}.gm_line")

        # The coupling from each input to the opposite output reads as capacitance to ground
        # in both port runs, where the far port sat at AC ground, so it comes out of both.
        cells[cell] = {"gm": gm, "tz": lead, "go": go, "co": co - cf, "ci": ci - cf, "cf": cf,
                       "c3": c3, "t3": t3, "swing": abs(tone) * 2, "go3": go3, "qo3": qo3,
                       "gi3": gi3, "qi3": qi3,
                       "kline": (gm_line / gm - 1) / LINE_STEP}
    return cells


def tone_and_third(times, records, index):
    """Phasors of one pair's driving voltage at the tone and its current at the third harmonic."""
    tone = model_fit.phasor(times, records[2 * index], model_fit.F_FIT, PERIODS)
    third = model_fit.phasor(times, records[2 * index + 1], model_fit.F_FIT, PERIODS, order=3)
    return tone, third


def fit_banks(figures, wiring, cmfb, tones):
    """Per-side capacitance and loss of each node at every code, with everything else on it."""
    nodes = {}
    for bank in BANKS:
        caps, losses = {}, {}
        for code in range(16):
            g, c = model_fit.admittance(*model_fit.need(figures, f"{bank}.code{code}_re",
                                                        f"{bank}.code{code}_im"))
            caps[code], losses[code] = c, g
        c_base, c_steps = model_fit.bank_fit(caps)
        g_base, g_steps = model_fit.bank_fit(losses)
        g3, q3 = model_fit.load_cubic(*tone_and_third(*tones, len(GM_CELLS) + BANKS.index(bank)))

        # the CMFB sense and the wiring sit on the node beside the bank
        sense_g, sense_c = cmfb[CMFB_OF[bank]]
        nodes[bank] = {"c_bank": caps, "g_bank": losses,
                       "c0": c_base + sense_c + wiring[bank], "d": c_steps,
                       "g0": max(0.0, g_base + sense_g), "e": g_steps, "g3": g3, "q3": q3,
                       "wiring": wiring[bank], "sense_c": sense_c, "sense_g": sense_g}
    return nodes


def biquad2_wiring(text):
    """Estimated wire loads of biquad2's four nets, per side, from its cparasitic lines."""
    nets = {"outp": "b2n1", "outn": "b2n1", "x2p": "b2n2", "x2n": "b2n2"}
    totals = {"b2n1": 0.0, "b2n2": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[3] == "cparasitic" and fields[1] in nets:
            match = re.fullmatch(r"c=([0-9.]+)f", fields[4])
            if not match:
                raise ValueError(f"unread wire load: {line.strip()}")
            totals[nets[fields[1]]] += float(match.group(1)) * 1e-15 / 2
    return totals


def model_cards(cells, nodes, buffer, wake, line):
    cards = [".param " + " ".join(f"{name}={value:.6e}" for name, value in line.items())]
    for cell, p in cells.items():
        cards.append(f".model {cell}_m bw_gm gm={p['gm']:.6e} c3={p['c3']:.6e} tz={p['tz']:.6e} "
                     f"t3={p['t3']:.6e} go={p['go']:.6e} co={p['co']:.6e} ci={p['ci']:.6e} "
                     f"cf={p['cf']:.6e} go3={p['go3']:.6e} qo3={p['qo3']:.6e} "
                     f"gi3={p['gi3']:.6e} qi3={p['qi3']:.6e} kline={p['kline']:.6e} "
                     + " ".join(f"{name}={p.get(name, 0.0):.6e}"
                                for name in ("x21", "q21", "x12", "q12")))
    for bank, p in nodes.items():
        steps = " ".join(f"d{k}={v:.6e}" for k, v in enumerate(p["d"]))
        losses = " ".join(f"e{k}={v:.6e}" for k, v in enumerate(p["e"]))
        cards.append(f".model {bank}_m bw_node c0={p['c0']:.6e} {steps} g0={p['g0']:.6e} "
                     f"{losses} g3={p['g3']:.6e} q3={p['q3']:.6e} gh=1e-4 "
                     f"vh={wake['held']:.6e}")
    cards.append(f".model buffer_m bw_buffer a0={buffer['a0']:.6e} gout={buffer['gout']:.6e} "
                 f"shift={buffer['shift']:.6e} ci={buffer['ci']:.6e}")
    cards.append(f".model wake_m bw_wake tdelay={wake['tdelay']:.6e} trise={wake['trise']:.6e} "
                 f"tbias={wake['tbias']:.6e} kick={wake['kick']:.6e} ion={wake['ion']:.6e} "
                 f"ioff={wake['ioff']:.6e} ratio={VCM_RATIO:.6f}")
    return "\n".join(cards) + "\n"


def fit_wake(times, share, start):
    """Drivers and bias line from the Gm share after the enable edge at start."""
    tail = max(3, len(share) // 10)
    final = sum(share[-tail:]) / tail
    if final <= 0:
        raise ValueError("no Gm after the wake: the cells' outputs read the wrong sign")
    normal = [value / final for value in share]
    return model_fit.wake_fit(times, normal, start)


# Filter runs

def fixture_body():
    """The benches' fixture without its own biquad1, which the netlist brings."""
    lines = (ROOT / "benches" / "fixture.inc").read_text().splitlines()
    kept = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split()[1]
            if target == "cells/biquad1.spice":
                continue
            line = f".include {ROOT / target}"
        kept.append(line)
    return "\n".join(kept) + "\n"


def code_params(code):
    return " ".join(f"b{bit}={value}" for bit, value in enumerate(model_fit.bits(code)))


def response_control(name, sweep="ac dec 200 8meg 110meg", after=()):
    return "\n".join([".control", "op", "let idd = -i(vdd)", f"echo \"{name}.idd = $&idd\"",
                      sweep, "let gain = db(v(outp) - v(outn))",
                      f"wrdata {name}_ac.txt gain", *after, ".endc", ".end"]) + "\n"


def phasor_control(tones):
    """Every node pair's differential phasor at each tone, per volt of source, and the gain."""
    control = ["ac lin 1 30meg 30meg", "let g = abs(v(outp) - v(outn))",
               "echo \"phasor.gain = $&g\""]
    for k, frequency in enumerate(tones):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for node, (p, n) in FILTER_NODES.items():
            control += [f"let h = v({p}) - v({n})", "let h_re = real(h)", "let h_im = imag(h)",
                        f"echo \"phasor.{node}.tone{k}_re = $&h_re\"",
                        f"echo \"phasor.{node}.tone{k}_im = $&h_im\""]
    return control


def injection_sources():
    return "".join(f"Ij_{node}p 0 {p} dc 0 ac 0\nIj_{node}n 0 {n} dc 0 ac 0\n"
                   for node, (p, n) in FILTER_NODES.items())


def injection_control(products):
    """The output per unit of differential current into each node pair, at each product."""
    control = ["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0"]
    for node in FILTER_NODES:
        control += [f"alter @ij_{node}p[acmag] = 0.5", f"alter @ij_{node}n[acmag] = -0.5"]
        for k, frequency in enumerate(products):
            control += [f"ac lin 1 {frequency:g} {frequency:g}", "let h = v(outp) - v(outn)",
                        "let h_re = real(h)", "let h_im = imag(h)",
                        f"echo \"transfer.{node}.product{k}_re = $&h_re\"",
                        f"echo \"transfer.{node}.product{k}_im = $&h_im\""]
        control += [f"alter @ij_{node}p[acmag] = 0", f"alter @ij_{node}n[acmag] = 0"]
    return control


def transistor_deck(header, netlist, code):
    """The whole filter's response, its node phasors at the two tones, the output per current
    into each node pair at the products, and the impedance of the tails' bias line in it."""
    line = [*phasor_control(im3_post.TONES),
            *injection_control(model_fit.tone_products(im3_post.TONES)),
            "alter @iline[acmag] = 1",
            "ac lin 1 30meg 30meg", "let z = v(xf.vbn)", "let z_re = real(z)",
            "let z_im = imag(z)", "echo \"line.z_re = $&z_re\"", "echo \"line.z_im = $&z_im\""]
    return (f"baffle-wake model: whole filter on transistors at code {code}\n"
            f".param amp=0 ftone=30meg {code_params(code)}\n"
            + includes(header, netlist) + fixture_body()
            + "Ven ens 0 {vdd}\n"
            + "Iline 0 xf.vbn dc 0 ac 0\n" + injection_sources()
            + response_control("transistors", after=line))


def tone_control(name):
    """The thd bench's transient: 700 ns of the tone, read over its last ten periods."""
    return (".control\ntran 0.1n 700n 0 0.1n\n"
            f"wrdata {name}_tone.txt v(outp)-v(outn)\n.endc\n.end\n")


def transistor_tone_deck(header, netlist, code, amp):
    return (f"baffle-wake model: whole filter on transistors, {OUTPUT_MVPP} mVpp at 30 MHz\n"
            f".param amp={amp:.6e} ftone=30meg {code_params(code)}\n"
            + includes(header, netlist) + fixture_body()
            + "Ven ens 0 {vdd}\n"
            + tone_control("transistors"))


def powerdown_deck(header, netlist):
    return ("baffle-wake model: whole filter on transistors in power-down\n"
            f".param amp=0 ftone=30meg {code_params(NOMINAL_CODE)}\n"
            + includes(header, netlist) + fixture_body()
            + "Ven ens 0 0\n"
            + ".control\nop\nlet idd = -i(vdd)\necho \"powerdown.idd = $&idd\"\n.endc\n.end\n")


def model_fixture(header_text):
    """The fixture around the model: the corner's supply and temperature, no kit devices."""
    keep = [line for line in header_text.splitlines()
            if line.lower().startswith((".param", ".temp"))]
    lines = [MODEL_OPTIONS]
    for line in (ROOT / "benches" / "fixture.inc").read_text().splitlines():
        if not line.lower().startswith(".include"):
            lines.append(line)
        elif line.split()[1].startswith("benches/"):
            lines.extend((ROOT / line.split()[1]).read_text().splitlines())
    text = "\n".join(keep + lines) + "\n"
    return text.replace(" bpf\n", " bpf_model\n")


def model_deck(header_text, cards, code):
    return (f"baffle-wake model: Verilog-A filter at code {code}\n"
            f".param amp=0 ftone=30meg {code_params(code)}\n"
            + cards + f".include {ROOT / 'model' / 'bpf_model.spice'}\n"
            + model_fixture(header_text)
            + "Ven ens 0 {vdd}\n"
            + response_control("model"))


def model_tone_deck(header_text, cards, code, amp):
    return (f"baffle-wake model: Verilog-A filter, {OUTPUT_MVPP} mVpp at 30 MHz\n"
            f".param amp={amp:.6e} ftone=30meg {code_params(code)}\n"
            + cards + f".include {ROOT / 'model' / 'bpf_model.spice'}\n"
            + model_fixture(header_text)
            + "Ven ens 0 {vdd}\n"
            + tone_control("model"))


def two_tone_deck(title, body, name, params=None):
    """The datasheet's im3 deck around a filter body, settled for TWO_TONE_SETTLE, with its
    other parameters (ftone, spacing, window) from params."""
    deck = (ROOT / "benches" / "datasheet" / "im3.sp").read_text()
    if "\n.include benches/fixture.inc\n" not in deck:
        raise SimulationError("benches/datasheet/im3.sp no longer includes the fixture")
    deck = deck.split("\n", 1)[1].replace(".include benches/fixture.inc\n", body)
    deck = deck.replace("im3_out.txt", f"{name}_im3.txt").replace("im3_tones.txt",
                                                                  f"{name}_tones.txt")
    settings = {"level": TWO_TONE_LEVEL_DBV, "settle": TWO_TONE_SETTLE, "window": TWO_TONE_WINDOW}
    settings.update(params or {})
    overrides = ".param " + " ".join(f"{key}={value:g}" for key, value in settings.items()) + "\n"
    return f"{title}\n" + deck.replace("\n.control\n", "\n" + overrides + ".control\n", 1)


def two_tone_im3(folder, name):
    tones, window = im3_post.read_tones(folder / f"{name}_tones.txt")
    return im3_post.im3(*im3_post.read_columns(folder / f"{name}_im3.txt"), tones=tones,
                        window=window)


def drive_for(response):
    """Source swing in Vpp for the output swing, from the gain at the tone."""
    gain_db = model_fit.gain_at(*response, model_fit.F_FIT)
    return OUTPUT_MVPP * 1e-3 / 10 ** (gain_db / 20)


def tone_thd(path):
    times, values = thd_post.read_waveform(path)
    thd_pct, swing = thd_post.thd(times, values)
    return thd_pct, swing


def read_response(path):
    frequencies, gains = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns")
        frequencies.append(float(fields[0]))
        gains.append(float(fields[1]))
    return frequencies, gains


def main(cards_only=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    spiceinit(folder, header_text)

    # block runs
    figures = model_fit.read_figures(run_deck(folder, "blocks", blocks_deck(header, netlist)))
    inputs = read_columns(folder / "input_tone.txt", 2 * (2 * len(GM_CELLS) + len(BANKS)))
    outputs = read_columns(folder / "output_tone.txt", 2 * len(GM_CELLS))
    cells = fit_cells(figures, inputs, outputs)
    cmfb = {name: model_fit.admittance(*model_fit.need(figures, f"{name}.y_re", f"{name}.y_im"))
            for name in ("cmfb_node1", "cmfb_node2")}
    # biquad1's wiring to the tails' bias line goes to the model's line, the rest on its node
    wiring = model_fit.wire_loads(netlist_text, {"b1n1": ("outp", "outn"),
                                                 "b1n2": ("x2p", "x2n")}, exclude=("vbn",))
    coupling = model_fit.couplings(netlist_text, ("outp", "outn", "x2p", "x2n"), "vbn")
    wiring.update(biquad2_wiring((ROOT / "cells" / "biquad2.spice").read_text()))
    nodes = fit_banks(figures, wiring, cmfb, inputs)
    a0, gout = model_fit.buffer_fit(*model_fit.need(figures, "buffer.low"),
                                    tuple(model_fit.need(figures, "buffer.re", "buffer.im")), LOAD)
    _, buffer_ci = model_fit.admittance(0, *model_fit.need(figures, "buffer.yin_im"))
    buffer = {"a0": a0, "gout": gout, "ci": buffer_ci,
              "shift": model_fit.need(figures, "buffer_shift")[0]}

    run_deck(folder, "wake", wake_deck(header, netlist))
    times, share, _ = read_two(folder / "wake_share.txt")
    tdelay, trise, kick, tbias = fit_wake(times, share, 100.5e-9)

    # whole filter on transistors
    transistor = model_fit.read_figures(run_deck(folder, "transistors",
                                                 transistor_deck(header, netlist, NOMINAL_CODE)))
    powerdown = model_fit.read_figures(run_deck(folder, "powerdown",
                                                powerdown_deck(header, netlist)))
    wake = {"tdelay": tdelay, "trise": trise, "tbias": tbias, "kick": kick, "held": 0.0,
            "ion": model_fit.need(transistor, "transistors.idd")[0],
            "ioff": model_fit.need(powerdown, "powerdown.idd")[0]}

    cline, gline = model_fit.line_admittance(*model_fit.need(transistor, "line.z_re", "line.z_im"))
    line = {"cline": cline, "gline": gline, "kout_p": coupling["outp"],
            "kout_n": coupling["outn"], "kx2_p": coupling["x2p"], "kx2_n": coupling["x2n"]}
    cards = model_cards(cells, nodes, buffer, wake, line)

    # cross terms of the cells from their uses in the filter, against the cards without them
    phasors, _ = node_phasors(transistor, im3_post.TONES)
    run_deck(folder, "uses", use_deck(header, netlist, phasors, cards, im3_post.TONES,
                                      wiring))
    uses = read_columns(folder / "use_tone.txt", 4 * len(USES))
    cross = fit_cross(cells, phasors, uses, im3_post.TONES, transistor)
    summed = summed_products(transistor, uses, im3_post.TONES)
    cards = model_cards(cells, nodes, buffer, wake, line)
    (folder / "model_cards.spice").write_text(cards)
    (folder / "model_fit.json").write_text(json.dumps(
        {"cells": cells, "nodes": nodes, "buffer": buffer, "wake": wake, "line": line}, indent=1,
        default=str))
    # the logic bench takes the fitted cards alone
    if cards_only:
        return 0
    run_deck(folder, "model", model_deck(header_text, cards, NOMINAL_CODE))

    response_t = read_response(folder / "transistors_ac.txt")
    response_m = read_response(folder / "model_ac.txt")
    low_t, high_t, fc_t = model_fit.band_edges(*response_t)
    low_m, high_m, fc_m = model_fit.band_edges(*response_m)

    # distortion at the same output swing, each from its own gain
    run_deck(folder, "transistors_tone", transistor_tone_deck(header, netlist, NOMINAL_CODE,
                                                              drive_for(response_t)))
    run_deck(folder, "model_tone", model_tone_deck(header_text, cards, NOMINAL_CODE,
                                                   drive_for(response_m)))
    thd_t, swing_t = tone_thd(folder / "transistors_tone.txt")
    thd_m, swing_m = tone_thd(folder / "model_tone.txt")

    # Two tones in the band, each filter from its own gain. The transistors' run takes most of
    # the bench's time, so it runs at the corner of the IM3 row alone.
    run_deck(folder, "model_two_tone", two_tone_deck(
        "baffle-wake model: Verilog-A filter, two tones",
        cards + f".include {ROOT / 'model' / 'bpf_model.spice'}\n" + model_fixture(header_text),
        "model"))
    im3_m = two_tone_im3(folder, "model")
    im3_t = None
    if os.environ.get("SIGNOFF_CORNER") == IM3_CORNER:
        run_deck(folder, "transistors_two_tone", two_tone_deck(
            "baffle-wake model: whole filter on transistors, two tones",
            includes(header, netlist) + fixture_body(), "transistors"))
        im3_t = two_tone_im3(folder, "transistors")

    for cell, p in cells.items():
        print(f"{cell}: gm {p['gm'] * 1e3:.4f} mS, lead {p['tz'] * 1e12:.1f} ps, "
              f"go {p['go'] * 1e6:.2f} uS, co {p['co'] * 1e15:.1f} fF, "
              f"ci {p['ci'] * 1e15:.1f} fF, cf {p['cf'] * 1e15:.1f} fF, c3 {p['c3']:.4f} /V^2, "
              f"t3 {p['t3'] * 1e12:.1f} ps/V^2 at {p['swing'] * 1e3:.0f} mVpp, "
              f"go3 {p['go3'] * 1e6:.1f} uS/V^2, qo3 {p['qo3'] * 1e15:.1f} fF/V^2, "
              f"gi3 {p['gi3'] * 1e6:.1f} uS/V^2, qi3 {p['qi3'] * 1e15:.1f} fF/V^2, "
              f"kline {p['kline']:.2f} /V")
    for bank, p in nodes.items():
        print(f"{bank}: bank {p['c_bank'][0] * 1e12:.4f} pF at code 0, "
              f"{p['c_bank'][NOMINAL_CODE] * 1e12:.4f} at 7, {p['c_bank'][15] * 1e12:.4f} at 15; "
              f"node {model_fit.bank_value(p['c0'], p['d'], NOMINAL_CODE) * 1e12:.4f} pF at 7; "
              f"g3 {p['g3'] * 1e6:.2f} uS/V^2, q3 {p['q3'] * 1e15:.1f} fF/V^2")
    print(f"bias line: {cline * 1e12:.2f} pF, {1 / gline / 1e3:.2f} kohm; from biquad1's nodes "
          + ", ".join(f"{net} {coupling[net] * 1e15:.1f} fF" for net in coupling))
    print(f"buffer: gain {a0:.4f}, output {gout * 1e3:.3f} mS, input {buffer_ci * 1e15:.1f} fF")
    print(f"wake: footers at half current {tdelay * 1e9:.2f} ns after the enable edge, rise "
          f"{trise * 1e9:.2f} ns, bias line kick {kick:.3f} recovering in {tbias * 1e9:.1f} ns")
    print(f"supply: {wake['ion'] * 1e3:.3f} mA active, {wake['ioff'] * 1e6:.3f} uA power-down")
    print(f"transistors: edges {low_t / 1e6:.3f} and {high_t / 1e6:.3f} MHz, fc {fc_t / 1e6:.3f} MHz")
    print(f"model: edges {low_m / 1e6:.3f} and {high_m / 1e6:.3f} MHz, fc {fc_m / 1e6:.3f} MHz")
    print(f"transistors: {swing_t * 1e3:.1f} mVpp at 30 MHz, THD {thd_t:.4f}%")
    print(f"model: {swing_m * 1e3:.1f} mVpp at 30 MHz, THD {thd_m:.4f}%")
    print(f"fc_transistors_mhz = {fc_t / 1e6:.4f}")
    print(f"fc_model_mhz = {fc_m / 1e6:.4f}")
    print(f"b1n1_code7_pf = {nodes['b1n1']['c_bank'][NOMINAL_CODE] * 1e12:.4f}")
    print(f"gm_in_ms = {cells['gm_in']['gm'] * 1e3:.4f}")
    print(f"fc_error_pct = {model_fit.fc_error_pct(fc_m, fc_t):.3f}")
    print(f"thd_transistors_pct = {thd_t:.4f}")
    print(f"thd_model_pct = {thd_m:.4f}")
    print(f"thd_error_db = {model_fit.thd_error_db(thd_m, thd_t):.2f}")
    for cell, terms in cross.items():
        print(f"{cell}: cross terms x21 {terms['x21']:.4f} /V^2, q21 {terms['q21'] * 1e12:.1f} "
              f"ps/V^2, x12 {terms['x12']:.4f} /V^2, q12 {terms['q12'] * 1e12:.1f} ps/V^2, "
              f"left over {terms['residual'] * 100:.0f}% of the uses' excess, weighed at the "
              "output")
    print("uses' products summed through the filter: transistor cells "
          f"{summed['transistors'][0]:.2f} and {summed['transistors'][1]:.2f} dBc, model cells "
          f"without cross terms {summed['model'][0]:.2f} and {summed['model'][1]:.2f} dBc")
    for name, figures in (("transistors", im3_t), ("model", im3_m)):
        if figures is None:
            print(f"{name}: no two-tone run at this corner")
            continue
        print(f"{name}: two tones at {TWO_TONE_LEVEL_DBV} dBV out, IM3 "
              f"{figures['im3_lower_dbc']:.2f} and {figures['im3_upper_dbc']:.2f} dBc at 27 and "
              f"33 MHz, {figures['im3_high_dbc']:.2f} dBc at 87 and 89 MHz, IIP3 "
              f"{figures['iip3_dbv']:.2f} dBV")
    print(f"im3_model_dbc = {im3_m['im3_dbc']:.2f}")
    if im3_t is not None:
        print(f"im3_transistors_dbc = {im3_t['im3_dbc']:.2f}")
        print(f"im3_error_db = {model_fit.im3_error_db(im3_m['im3_dbc'], im3_t['im3_dbc']):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(cards_only="--cards" in sys.argv[1:]))
    except (SimulationError, ValueError, KeyError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
