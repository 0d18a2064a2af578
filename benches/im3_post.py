"""Two-tone IM3 of the im3 bench: tones at 29 and 31 MHz, products at 27 and 33 MHz.

Reads im3_out.txt (time, differential output, time, 29 MHz source voltage) and prints, each tone
and product as a differential amplitude in dBV over a 1 us window that holds whole periods of
all of them:

    tone_in_dbv   the source's open-circuit amplitude of the 29 MHz tone (the 31 MHz tone equals it)
    tone_out_dbv  the smaller of the two output tones
    im3_out_dbv   the larger of the products at 27 and 33 MHz
    im3_dbc       im3_out_dbv - tone_out_dbv
    iip3_dbv      tone_in_dbv + (tone_out_dbv - im3_out_dbv) / 2, and oip3_dbv likewise
    im3_high_dbc  the larger of the products at 87 and 89 MHz against the tone
"""

import math
import os
import sys
from pathlib import Path

from benches import thd_post
from benches.wake_post import read_columns  # time, output, time, source: the same four columns

TONES = (29e6, 31e6)
PRODUCTS = (27e6, 33e6)
HIGH_PRODUCTS = (87e6, 89e6)
WINDOW = (3e-6, 4e-6)
SAMPLES = 20000


def tone_amplitude(samples, start, stop, frequency):
    """Amplitude of one frequency in uniform samples of [start, stop), whole periods only."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"the window holds no whole number of periods of {frequency:g} Hz")
    return thd_post.harmonic_amplitude(samples, round(cycles), 1)


def db(value):
    if value <= 0:
        raise ValueError("no signal")
    return 20 * math.log10(value)


def im3(times, outputs, sources, window=WINDOW):
    """The figures of the module's docstring, as a dict."""
    start, stop = window
    out = thd_post.resample(times, outputs, start, stop, SAMPLES)
    src = thd_post.resample(times, sources, start, stop, SAMPLES)
    tone_in = db(tone_amplitude(src, start, stop, TONES[0]))
    tone_out = db(min(tone_amplitude(out, start, stop, f) for f in TONES))
    product = db(max(tone_amplitude(out, start, stop, f) for f in PRODUCTS))
    high = db(max(tone_amplitude(out, start, stop, f) for f in HIGH_PRODUCTS))
    return {
        "tone_in_dbv": tone_in,
        "tone_out_dbv": tone_out,
        "im3_out_dbv": product,
        "im3_dbc": product - tone_out,
        "iip3_dbv": tone_in + (tone_out - product) / 2,
        "oip3_dbv": tone_out + (tone_out - product) / 2,
        "im3_high_dbc": high - tone_out,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = im3(*read_columns(folder / "im3_out.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
