"""Two-tone IM3 of the im3 bench: tones f1 < f2, products at 2f1 - f2 and 2f2 - f1.

Reads im3_out.txt (time, differential output, time, f1 source voltage) and im3_tones.txt (f1, f2
and the window in seconds), and prints each tone and product as a differential amplitude in dBV
over the last window of the record, which must hold whole periods of all of them:

    tone_in_dbv   the source's open-circuit amplitude of the f1 tone (the f2 tone equals it)
    tone_out_dbv  the smaller of the two output tones
    im3_out_dbv   the larger of the products at 2f1 - f2 and 2f2 - f1
    im3_dbc       im3_out_dbv - tone_out_dbv, and im3_lower_dbc and im3_upper_dbc for each product
    iip3_dbv      tone_in_dbv + (tone_out_dbv - im3_out_dbv) / 2, and oip3_dbv likewise
    im3_high_dbc  the larger of the products at 2f1 + f2 and 2f2 + f1 against the tone
"""

import math
import os
import sys
from pathlib import Path

from benches import thd_post
from benches.wake_post import read_columns  # time, output, time, source: the same four columns

TONES = (29e6, 31e6)
WINDOW = 1e-6
SAMPLES_PER_NS = 20


def products(tones):
    low, high = tones
    return (2 * low - high, 2 * high - low), (2 * low + high, 2 * high + low)


def tone_amplitude(samples, length, frequency):
    """Amplitude of one frequency in uniform samples over a window of whole periods."""
    cycles = length * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"the window holds no whole number of periods of {frequency:g} Hz")
    return thd_post.harmonic_amplitude(samples, round(cycles), 1)


def db(value):
    if value <= 0:
        raise ValueError("no signal")
    return 20 * math.log10(value)


def im3(times, outputs, sources, tones=TONES, window=WINDOW):
    """The figures of the module's docstring, as a dict, from the record's last window."""
    low, high = tones
    if not 0 < low < high:
        raise ValueError(f"tones {low:g} and {high:g} Hz are not two rising frequencies")
    inner, outer = products(tones)
    if inner[0] <= 0:
        raise ValueError("the lower product falls below zero frequency")
    stop = times[-1]
    start = stop - window
    count = round(window * 1e9 * SAMPLES_PER_NS)
    out = thd_post.resample(times, outputs, start, stop, count)
    src = thd_post.resample(times, sources, start, stop, count)
    tone_in = db(tone_amplitude(src, window, low))
    tone_out = db(min(tone_amplitude(out, window, f) for f in tones))
    sides = [db(tone_amplitude(out, window, f)) for f in inner]
    product = max(sides)
    far = db(max(tone_amplitude(out, window, f) for f in outer))
    return {
        "tone_in_dbv": tone_in,
        "tone_out_dbv": tone_out,
        "im3_out_dbv": product,
        "im3_dbc": product - tone_out,
        "im3_lower_dbc": sides[0] - tone_out,
        "im3_upper_dbc": sides[1] - tone_out,
        "iip3_dbv": tone_in + (tone_out - product) / 2,
        "oip3_dbv": tone_out + (tone_out - product) / 2,
        "im3_high_dbc": far - tone_out,
    }


def read_tones(path):
    """f1, f2 and the window from the line that the deck writes."""
    fields = Path(path).read_text().split()
    if len(fields) != 3:
        raise ValueError(f"{path}: expected f1, f2 and the window")
    low, high, window = (float(field) for field in fields)
    if window <= 0:
        raise ValueError(f"{path}: no window")
    return (low, high), window


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tones, window = read_tones(folder / "im3_tones.txt")
    figures = im3(*read_columns(folder / "im3_out.txt"), tones=tones, window=window)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
