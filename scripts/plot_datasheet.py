"""Plots the datasheet's curves from bench output: python3 -m scripts.plot_datasheet KIND PNG INPUTS."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import wake_post

SIZE = (6, 3.6)
NETLIST = "biquad1 extracted, the rest schematic"


def columns(path, count):
    """The first `count` columns of an ngspice wrdata file, which must hold some rows."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < count:
            raise ValueError(f"{path}:{number}: expected {count} columns")
        rows.append([float(field) for field in fields[:count]])
    if not rows:
        raise ValueError(f"{path}: no data")
    return list(zip(*rows))


def labelled(inputs):
    """LABEL=PATH pairs."""
    pairs = []
    for item in inputs:
        label, separator, path = item.partition("=")
        if not separator:
            raise ValueError(f"{item}: expected LABEL=PATH")
        pairs.append((label, path))
    return pairs


def figure(title):
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    return fig, ax


def response(inputs, title):
    fig, ax = figure(title)
    for label, path in labelled(inputs):
        freqs, gains = columns(path, 2)
        ax.semilogx([f / 1e6 for f in freqs], gains, label=label.replace("_", " "))
    for edge in (20, 30, 45):
        ax.axvline(edge, color="0.7", lw=0.8, ls="--")
    ax.set_xlim(1, 300)
    ax.set_ylim(-50, 5)
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Gain (dB)")
    ax.legend(fontsize=8)
    return fig


def printed(path, name):
    """The last value printed as `name = number` in a run log."""
    found = re.findall(rf"^{name} = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{path}: no {name}")
    return float(found[-1])


def thd(inputs, title):
    points = sorted((printed(path, "out_mvpp"), printed(path, "thd_pct")) for path in inputs)
    fig, ax = figure(title)
    ax.plot([p[0] for p in points], [p[1] for p in points], marker="o")
    ax.axhline(2, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("Differential output (mVpp)")
    ax.set_ylabel("THD (%)")
    ax.set_yscale("log")
    return fig


def wake(inputs, title):
    fig, ax = figure(title)
    colours = {}
    for label, path in labelled(inputs):
        corner = label.removesuffix("_conventional")
        colour = colours.setdefault(corner, f"C{len(colours)}")
        style = "--" if corner != label else "-"
        times, outputs, enables = wake_post.read_columns(path)
        rising, falling = wake_post.edges(times, enables)
        if not rising:
            raise ValueError(f"{path}: enable never rises")
        start = rising[0]
        stop = min([t for t in falling if t > start] + [times[-1], start + 1e-6])
        windows = wake_post.envelope(times, outputs, start, stop, 1 / wake_post.F_TONE)
        ax.step([(end - start) * 1e9 for end, _ in windows], [2e3 * level for _, level in windows],
                where="pre", label=label.replace("_", " "), color=colour, ls=style)
    ax.set_xlim(0, 1000)
    ax.set_xlabel("Time after en rises (ns)")
    ax.set_ylabel("Output envelope (mVpp)")
    ax.legend(fontsize=8)
    return fig


EN_FALLS_US = 2.0


HELD_NODES = ["m1p", "m1n", "xq1.x2p", "xq1.x2n", "m2p", "m2n", "xq2.x2p", "xq2.x2n"]


def holds_close(times, hold):
    """First instant after en falls at which the hold line crosses half its swing upwards."""
    half = (max(hold) + min(hold)) / 2
    for k in range(1, len(times)):
        if times[k] * 1e6 >= EN_FALLS_US and hold[k - 1] < half <= hold[k]:
            return times[k - 1] + (half - hold[k - 1]) / (hold[k] - hold[k - 1]) * (
                times[k] - times[k - 1])
    raise ValueError("the holds never close after en falls")


def held_traces(ax, inputs, length_us, scale):
    """Each held node against its active level for length_us from the moment the holds close."""
    for label, path in labelled(inputs):
        data = columns(path, 2 * len(HELD_NODES) + 2)
        closed = holds_close(data[0], data[-1])
        keep = [k for k, t in enumerate(data[0]) if 0 <= (t - closed) * 1e6 <= length_us]
        if not keep:
            raise ValueError(f"{path}: no points after the holds close")
        for index, name in enumerate(HELD_NODES):
            ax.plot([(data[0][k] - closed) * scale for k in keep],
                    [data[2 * index + 1][k] * 1e3 for k in keep], lw=0.8,
                    label=f"{label} {name}" if len(inputs) > 1 else name)
    for limit in (-50, 50):
        ax.axhline(limit, color="tab:red", lw=0.8, ls="--")
    ax.set_ylabel("Node against active level (mV)")
    ax.legend(fontsize=6, ncol=4)


def held(inputs, title):
    fig, ax = figure(title)
    held_traces(ax, inputs, math.inf, 1e6)
    ax.set_xlabel("Time after the holds close (us)")
    return fig


def held_edge(inputs, title):
    fig, ax = figure(title)
    held_traces(ax, inputs, 0.3, 1e9)
    ax.set_xlabel("Time after the holds close (ns)")
    return fig


def noise(inputs, title):
    fig, ax = figure(title)
    for label, path in labelled(inputs):
        freqs, density = columns(path, 2)
        if any(not math.isfinite(value) for value in density):
            raise ValueError(f"{path}: density is not finite")
        ax.plot([f / 1e6 for f in freqs], [value * 1e9 for value in density], label=label)
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Output noise (nV/rtHz)")
    ax.legend(fontsize=8)
    return fig


KINDS = {"response": response, "thd": thd, "wake": wake, "held": held, "held_edge": held_edge,
         "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)
    fig = KINDS[args.kind](args.inputs, f"{args.title} ({NETLIST})")
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
