"""THD of the thd bench's output, from an integer number of periods at the tone."""

import math
import os
import sys
from pathlib import Path

F_TONE = 30e6
PERIODS = 10
HARMONICS = range(2, 10)
SAMPLES_PER_PERIOD = 256


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path}:{number}: expected time and value")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, values


def resample(times, values, start, stop, count):
    """Linear interpolation onto count uniform points in [start, stop)."""
    if start < times[0] or stop > times[-1]:
        raise ValueError("waveform does not cover the analysis window")
    out, k = [], 0
    for n in range(count):
        t = start + (stop - start) * n / count
        while times[k + 1] < t:
            k += 1
        t0, t1 = times[k], times[k + 1]
        share = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
        out.append(values[k] + share * (values[k + 1] - values[k]))
    return out


def harmonic_amplitude(samples, periods, order):
    """Amplitude of the given harmonic of a record holding exactly `periods` periods."""
    count = len(samples)
    cycles = periods * order
    re = sum(x * math.cos(2 * math.pi * cycles * n / count) for n, x in enumerate(samples))
    im = sum(x * math.sin(2 * math.pi * cycles * n / count) for n, x in enumerate(samples))
    return 2 * math.hypot(re, im) / count


def thd(times, values, f_tone=F_TONE, periods=PERIODS):
    """THD in percent and the fundamental's peak-to-peak, over the last `periods` periods."""
    stop = times[-1]
    start = stop - periods / f_tone
    samples = resample(times, values, start, stop, periods * SAMPLES_PER_PERIOD)
    fundamental = harmonic_amplitude(samples, periods, 1)
    if fundamental <= 0:
        raise ValueError("no fundamental")
    rest = math.sqrt(sum(harmonic_amplitude(samples, periods, k) ** 2 for k in HARMONICS))
    return 100 * rest / fundamental, 2 * fundamental


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, values = read_waveform(folder / "thd_out.txt")
    thd_pct, swing = thd(times, values)
    print(f"out_mvpp = {swing * 1e3:.2f}")
    print(f"thd_pct = {thd_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
