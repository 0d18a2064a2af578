"""Plots the function bench's AC response: python3 scripts/plot_response.py DATA PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    freqs, gains = [], []
    for line in open(path):
        fields = line.split()
        if len(fields) >= 2:
            freqs.append(float(fields[0]))
            gains.append(float(fields[1]))
    if not freqs:
        raise ValueError(f"{path}: no data")
    return freqs, gains


def main(data, png):
    freqs, gains = read(data)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.semilogx([f / 1e6 for f in freqs], gains, color="tab:blue")
    for edge in (20, 30, 45):
        ax.axvline(edge, color="0.7", lw=0.8, ls="--")
    ax.set_xlim(1, 300)
    ax.set_ylim(-60, 5)
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Gain (dB)")
    ax.set_title("baffle-wake response, schematic, typical, code 7")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
