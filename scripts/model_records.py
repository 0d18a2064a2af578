"""Records on the Verilog-A model that are too long for CI: two-tone IM3, a long spectrum, wakes.

Each record takes the model cards that the model bench fitted at a corner (its model_cards.spice)
and runs the model alone:

    python3 scripts/model_records.py im3 CARDS OUT_DIR [--png doc/model_im3.png]
    python3 scripts/model_records.py im3-spacing CARDS OUT_DIR
    python3 scripts/model_records.py spectrum CARDS OUT_DIR --noise-nv NV
    python3 scripts/model_records.py wake CARDS OUT_DIR
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_bench, model_fit, wake_post  # noqa: E402

TONES = (29e6, 31e6)
PRODUCTS = (27e6, 33e6)
LEVELS_DBV = (-46, -40, -34, -28, -22, -16)
# lower tone, spacing and record window of the transistor records at each spacing
SPACINGS = ((29.5e6, 0.5e6, 2e-6), (29e6, 2e6, 1e-6), (26e6, 8e6, 1e-6))
SPECTRUM_TONE = 30e6
SPECTRUM_US = 100
SETTLE_US = 2
NOISE_STEP = 1e-9


def corner_lines(cards_path):
    """The corner's .param and .temp lines, from the header beside the cards."""
    header = Path(cards_path).with_name("header.spice")
    lines = [line for line in header.read_text().splitlines()
             if line.lower().startswith((".param", ".temp"))]
    if not any(line.lower().startswith(".param vdd") for line in lines):
        raise ValueError(f"{header}: no supply")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in model_bench.MODEL_SOURCES:
        path = ROOT / "build" / "model" / f"{name}.osdi"
        if not path.exists():
            raise FileNotFoundError(f"missing {path}: run make model")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fixture(cards_path, sources, enable="Ven ens 0 {vdd}", base="fixture.inc"):
    """The model in one of the benches' fixtures, with its own input sources in place of the
    tone. The fixture with the controller runs it in d_cosim from build/logic (make cosim).
    """
    body = []
    for line in (ROOT / "benches" / base).read_text().splitlines():
        if not line.lower().startswith(".include"):
            body.append(line)
        elif line.split()[1].startswith("benches/"):
            body.extend((ROOT / line.split()[1]).read_text().splitlines())
    kept = [line for line in body if not line.lower().startswith(("vsp ", "vsn "))]
    text = "\n".join(kept).replace("$ROOT", str(ROOT)) + "\n"
    text = plain_capacitors(text)
    if "wake_ctrl_cosim.vvp" in text and not (ROOT / "build/logic/wake_ctrl_cosim.vvp").exists():
        raise FileNotFoundError("missing build/logic/wake_ctrl_cosim.vvp: run make cosim")
    return (corner_lines(cards_path) + Path(cards_path).read_text()
            + f".include {ROOT / 'model' / 'bpf_model.spice'}\n"
            + text.replace(" bpf\n", " bpf_model\n") + sources + enable + "\n")


def plain_capacitors(text):
    """The kit's wire-load elements as plain capacitors, because the model runs without the kit."""
    return re.sub(r"^X(\S+) (\S+) (\S+) cparasitic c=(\S+)$", r"CW\1 \2 \3 \4", text,
                  flags=re.M)


def gain_at(folder, cards, frequency):
    """|H| of the model at one frequency, code 7."""
    sources = "Vsp sp cm dc 0 ac 0.5\nVsn sn cm dc 0 ac -0.5\n"
    deck = ("baffle-wake model: gain at one frequency\n.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0\n"
            + fixture(cards, sources)
            + f".control\nac lin 1 {frequency:g} {frequency:g}\n"
            "let g = abs(v(outp) - v(outn))\necho \"gain = $&g\"\n.endc\n.end\n")
    figures = model_fit.read_figures(model_bench.run_deck(folder, "gain", deck))
    return model_fit.need(figures, "gain")[0]


def tone_amplitude(times, values, frequency, start, stop):
    """Amplitude of one tone over [start, stop), which must hold whole periods of it."""
    mask = (times >= start) & (times < stop)
    t, v = times[mask], values[mask]
    if t.size < 100:
        raise ValueError("too few samples in the window")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError("the window holds no whole number of periods")
    phase = 2 * math.pi * frequency * t
    dt = numpy.gradient(t)
    re = (v * numpy.cos(phase) * dt).sum()
    im = (v * numpy.sin(phase) * dt).sum()
    return 2 * math.hypot(re, im) / (stop - start)


def intercept(levels_in, fundamental_out, im3_out):
    """Input and output third-order intercept in dBV, from points of slope near 3.

    Levels are lists of the same length in dBV. Each point gives IIP3 = Pin + (P1 - P3)/2; the
    points whose IM3 slope to the next lies within 3 +- 0.3 are averaged.
    """
    if not len(levels_in) == len(fundamental_out) == len(im3_out) or len(levels_in) < 2:
        raise ValueError("IM3 needs matching level lists of at least two points")
    chosen = []
    for k in range(len(levels_in) - 1):
        slope = (im3_out[k + 1] - im3_out[k]) / (levels_in[k + 1] - levels_in[k])
        if abs(slope - 3) <= 0.3:
            chosen.append(k)
    if not chosen:
        raise ValueError("no pair of levels shows an IM3 slope of 3")
    iip3 = [levels_in[k] + (fundamental_out[k] - im3_out[k]) / 2 for k in chosen]
    oip3 = [fundamental_out[k] + (fundamental_out[k] - im3_out[k]) / 2 for k in chosen]
    return sum(iip3) / len(iip3), sum(oip3) / len(oip3), chosen


def db(value):
    return 20 * math.log10(max(value, 1e-30))


def read_columns(path, count):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns")
    return data[:, 0], data[:, 1]


def im3(cards, folder, png=None):
    gain = gain_at(folder, cards, 30e6)
    rows = []
    for level in LEVELS_DBV:
        # per-tone output amplitude at this level, so the drive is level/gain per tone
        amplitude = 10 ** (level / 20) / gain
        sources = (f"Vsp sp cm dc 0 sin(0 {amplitude / 2:.6g} {TONES[0]:g}) \n"
                   f"Vsq sq sp dc 0 sin(0 {amplitude / 2:.6g} {TONES[1]:g})\n"
                   f"Vsn sn cm dc 0 sin(0 {-amplitude / 2:.6g} {TONES[0]:g})\n"
                   f"Vsm sm sn dc 0 sin(0 {-amplitude / 2:.6g} {TONES[1]:g})\n")
        text = fixture(cards, sources).replace("Rsp sp inp 25", "Rsp sq inp 25")
        text = text.replace("Rsn sn inn 25", "Rsn sm inn 25")
        deck = ("baffle-wake model: two tones at 29 and 31 MHz\n"
                ".param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0\n"
                ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n" + text
                + ".control\ntran 0.05n 4u 0 0.05n\nlinearize v(outp) v(outn)\n"
                "wrdata im3.txt v(outp)-v(outn)\n.endc\n.end\n")
        model_bench.run_deck(folder, "im3", deck)
        times, values = read_columns(folder / "im3.txt", 1)
        fundamental = [tone_amplitude(times, values, f, 3e-6, 4e-6) for f in TONES]
        products = [tone_amplitude(times, values, f, 3e-6, 4e-6) for f in PRODUCTS]
        rows.append((level, db(amplitude), db(min(fundamental)), db(max(products))))
        print(f"level {level:+d} dBV out per tone: input {db(amplitude):.2f} dBV per tone, "
              f"fundamental {db(min(fundamental)):.2f} dBV, IM3 {db(max(products)):.2f} dBV, "
              f"IM3 against tone {db(max(products)) - db(min(fundamental)):.2f} dBc")
    inputs = [row[1] for row in rows]
    outputs = [row[2] for row in rows]
    products = [row[3] for row in rows]
    iip3, oip3, chosen = intercept(inputs, outputs, products)
    print(f"iip3_dbv = {iip3:.2f}")
    print(f"oip3_dbv = {oip3:.2f}")
    print(f"slope-3 points: {', '.join(str(LEVELS_DBV[k]) for k in chosen)} dBV")
    if png:
        plot_im3(inputs, outputs, products, iip3, oip3, png)
    return 0


def im3_spacing(cards, folder):
    """The model in the datasheet's im3 deck at the tone spacings of the transistor records."""
    body = (Path(cards).read_text() + f".include {ROOT / 'model' / 'bpf_model.spice'}\n"
            + plain_capacitors(model_bench.model_fixture(corner_lines(cards))))
    for low, spacing, window in SPACINGS:
        name = f"spacing_{spacing / 1e6:g}mhz"
        title = f"baffle-wake model: two tones {spacing / 1e6:g} MHz apart"
        deck = model_bench.two_tone_deck(title, body, name, {"ftone": low, "spacing": spacing,
                                                             "window": window})
        model_bench.run_deck(folder, name, deck)
        figures = model_bench.two_tone_im3(folder, name)
        print(f"tones {low / 1e6:g} and {(low + spacing) / 1e6:g} MHz: IM3 "
              f"{figures['im3_lower_dbc']:.2f} dBc at {(low - spacing) / 1e6:g} MHz, "
              f"{figures['im3_upper_dbc']:.2f} dBc at {(low + 2 * spacing) / 1e6:g} MHz, "
              f"im3_dbc {figures['im3_dbc']:.2f}")
    return 0


def plot_im3(inputs, outputs, products, iip3, oip3, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    ax.plot(inputs, outputs, "o-", color="tab:blue", label="each tone, 29 and 31 MHz")
    ax.plot(inputs, products, "s-", color="tab:red", label="IM3, 27 and 33 MHz")
    span = [min(inputs), iip3]
    ax.plot(span, [oip3 - (iip3 - x) for x in span], ":", color="tab:blue", lw=0.8)
    ax.plot(span, [oip3 - 3 * (iip3 - x) for x in span], ":", color="tab:red", lw=0.8)
    ax.plot([iip3], [oip3], "k+", ms=10)
    ax.annotate(f"IIP3 {iip3:.1f} dBV", (iip3, oip3), textcoords="offset points", xytext=(-95, -4))
    ax.set_ylim(top=oip3 + 10)
    ax.set_title("Verilog-A model, typical, code 7", fontsize=9)
    ax.set_xlabel("input per tone (dBV, differential amplitude)")
    ax.set_ylabel("output (dBV)")
    ax.grid(True, color="0.9")
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def spectrum(cards, folder, noise_nv):
    gain = gain_at(folder, cards, SPECTRUM_TONE)
    amplitude = 0.1 / gain
    sigma = noise_nv * 1e-9 / gain / math.sqrt(2 * NOISE_STEP)
    sources = (f"Vsp spt cm dc 0 sin(0 {amplitude / 2:.6g} {SPECTRUM_TONE:g})\n"
               f"Vnz sp spt dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.6g} 0)\n"
               f"Vsn sn cm dc 0 sin(0 {-amplitude / 2:.6g} {SPECTRUM_TONE:g})\n")
    stop = (SETTLE_US + SPECTRUM_US) * 1e-6
    deck = ("baffle-wake model: long spectrum, 200 mVpp at 30 MHz with the input noise\n"
            ".param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0\n.options seed=1\n"
            + fixture(cards, sources)
            + f".control\ntran 0.25n {stop:g} {SETTLE_US}u 0.25n\n"
            "linearize v(outp) v(outn)\nwrdata spectrum.txt v(outp)-v(outn)\n.endc\n.end\n")
    model_bench.run_deck(folder, "spectrum", deck)
    times, values = read_columns(folder / "spectrum.txt", 1)
    figures = spectrum_figures(times, values, SETTLE_US * 1e-6, stop)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


def spectrum_figures(times, values, start, stop, tone=SPECTRUM_TONE):
    """Tone level, harmonics and noise floor of a record, with a Blackman-Harris window."""
    mask = (times >= start) & (times < stop)
    t, v = times[mask], values[mask]
    step = numpy.median(numpy.diff(t))
    if numpy.ptp(numpy.diff(t)) > 1e-3 * step:
        raise ValueError("the record is not on a uniform grid")
    n = t.size
    window = blackman_harris(n)
    power = numpy.abs(numpy.fft.rfft(v * window)) ** 2
    freqs = numpy.fft.rfftfreq(n, step)
    resolution = freqs[1]
    energy = (window ** 2).sum()

    # a tone of amplitude A puts N A^2 sum(w^2)/4 into the bins of its lobe
    def peak(f):
        k = int(round(f / resolution))
        return 2 * math.sqrt(power[k - 4:k + 5].sum() / (n * energy))

    fundamental = peak(tone)
    harmonics = [peak(k * tone) for k in (2, 3) if k * tone < freqs[-1]]
    if len(harmonics) < 2:
        raise ValueError("the record's sampling does not reach the third harmonic")
    band = (freqs >= 20e6) & (freqs <= 45e6)
    clear = band & (numpy.abs(freqs - tone) > 10 * resolution)
    # white noise of one-sided density D gives each bin D sum(w^2) / (2 step)
    density = math.sqrt(2 * step * power[clear].mean() / energy)
    noise_rms = density * math.sqrt(25e6)
    return {"tone_mvpp": 2 * fundamental * 1e3,
            "hd2_dbc": db(harmonics[0]) - db(fundamental),
            "hd3_dbc": db(harmonics[1]) - db(fundamental),
            "floor_nv": density * 1e9,
            "snr_20_45_db": db(fundamental / math.sqrt(2)) - db(noise_rms)}


def blackman_harris(n):
    k = numpy.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * math.pi * k / (n - 1)
    return a[0] - a[1] * numpy.cos(x) + a[2] * numpy.cos(2 * x) - a[3] * numpy.cos(3 * x)


def wake(cards, folder):
    """The wake bench's own deck with the model in place of the filter, controller included."""
    deck = (ROOT / "benches" / "wake.sp").read_text()
    match = re.search(r"^\.include benches/(fixture\w*\.inc)\n", deck, re.M)
    if not match or "\n.control" not in deck:
        raise ValueError("benches/wake.sp includes no fixture or has no control block")
    head, rest = deck[:match.start()], deck[match.end():]
    enable = rest.split("\n.control", 1)[0].strip()
    control = ".control" + rest.split("\n.control", 1)[1]
    sources = ("Vsp sp cm dc 0 sin(0 {amp/4} {ftone})\n"
               "Vsn sn cm dc 0 sin(0 {-amp/4} {ftone})\n")
    text = head + fixture(cards, sources, enable, base=match.group(1)) + control
    model_bench.run_deck(folder, "wake", text)
    times, outputs, enables = wake_post.read_columns(folder / "wake_out.txt")
    results = wake_post.wake_times(times, outputs, enables)
    for number, (wake_time, final) in enumerate(results, 1):
        print(f"wake {number}: {wake_time * 1e9:.1f} ns to {2 * final * 1e3:.1f} mVpp")
    worst, index = model_fit.worst([w for w, _ in results])
    print(f"wake_ns = {worst * 1e9:.1f} (wake {index + 1})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("im3", "im3-spacing", "spectrum", "wake"))
    parser.add_argument("cards")
    parser.add_argument("out")
    parser.add_argument("--png")
    parser.add_argument("--noise-nv", type=float)
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(args.cards).exists():
        raise FileNotFoundError(f"{args.cards}: no model cards; run the model bench first")
    spiceinit(folder)
    if args.record == "im3":
        return im3(args.cards, folder, args.png)
    if args.record == "im3-spacing":
        return im3_spacing(args.cards, folder)
    if args.record == "spectrum":
        if args.noise_nv is None:
            raise ValueError("the spectrum needs --noise-nv from the noise bench")
        return spectrum(args.cards, folder, args.noise_nv)
    return wake(args.cards, folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.SimulationError, ValueError, OSError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        sys.exit(1)
