"""Wake time of each enable in the wake bench: rising edge to output envelope within 1 dB."""

import math
import os
import sys
from pathlib import Path

F_TONE = 30e6
WINDOW_DB = 1.0
FINAL_PERIODS = 5
MIN_PERIODS = 12


def read_columns(path):
    """Time, output and enable from an ngspice wrdata file of two vectors."""
    times, outputs, enables = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected four columns")
        times.append(float(fields[0]))
        outputs.append(float(fields[1]))
        enables.append(float(fields[3]))
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, outputs, enables


def edges(times, enables):
    """Rising and falling crossings of half the enable swing."""
    threshold = (max(enables) + min(enables)) / 2
    rising, falling = [], []
    for k in range(1, len(times)):
        before, after = enables[k - 1], enables[k]
        if before < threshold <= after or before >= threshold > after:
            share = (threshold - before) / (after - before)
            t = times[k - 1] + share * (times[k] - times[k - 1])
            (rising if after > before else falling).append(t)
    return rising, falling


def envelope(times, outputs, start, stop, period):
    """Half the peak-to-peak in each whole period from start, with each window's end time."""
    windows = []
    k = 0
    begin = start
    while begin + period <= stop + 1e-15:
        end = begin + period
        while k < len(times) and times[k] < begin:
            k += 1
        values = []
        j = k
        while j < len(times) and times[j] <= end:
            values.append(outputs[j])
            j += 1
        if len(values) < 8:
            raise ValueError("waveform too sparse for the envelope")
        windows.append((end, (max(values) - min(values)) / 2))
        begin = end
    return windows


def wake_time(times, outputs, start, stop, f_tone=F_TONE):
    """From start until the envelope stays within 1 dB of its final value, to one period."""
    period = 1 / f_tone
    windows = envelope(times, outputs, start, stop, period)
    if len(windows) < MIN_PERIODS:
        raise ValueError("wake interval too short to find a final envelope")
    final = sum(level for _, level in windows[-FINAL_PERIODS:]) / FINAL_PERIODS
    if final <= 0:
        raise ValueError("no output tone")
    # the end of the first period of the last run inside the window, so a whole period late at most
    first_inside = 0
    for index, (_, level) in enumerate(windows):
        if level <= 0 or abs(20 * math.log10(level / final)) > WINDOW_DB:
            first_inside = index + 1
    if first_inside >= len(windows) - FINAL_PERIODS:
        raise ValueError("output envelope never settles within the wake interval")
    return windows[first_inside][0] - start, final


def wake_times(times, outputs, enables):
    rising, falling = edges(times, enables)
    if not rising:
        raise ValueError("enable never rises")
    results = []
    for t_rise in rising:
        later = [t for t in falling if t > t_rise]
        stop = later[0] if later else times[-1]
        results.append(wake_time(times, outputs, t_rise, stop))
    return results


def check_log(path):
    """The wake must start from a real power-down operating point, not a transient fallback."""
    text = Path(path).read_text(errors="replace").lower()
    if "transient op" in text:
        raise RuntimeError(f"{path}: the operating point fell back to a transient one")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_log(folder / "run.log")
    times, outputs, enables = read_columns(folder / "wake_out.txt")
    results = wake_times(times, outputs, enables)
    for number, (wake, final) in enumerate(results, 1):
        print(f"wake {number}: {wake * 1e9:.1f} ns to {2 * final * 1e3:.1f} mVpp")
    print(f"wake_first_ns = {results[0][0] * 1e9:.1f}")
    print(f"wake_ns = {max(wake for wake, _ in results) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
