"""Wake time of each enable in the wake bench: rising edge to output envelope within 1 dB, and
the margin from that settling to the rise of ready."""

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


def wake_records(times, outputs, enables):
    """Each wake as its enable rise, the end of its interval, wake time and final envelope."""
    rising, falling = edges(times, enables)
    if not rising:
        raise ValueError("enable never rises")
    records = []
    for t_rise in rising:
        later = [t for t in falling if t > t_rise]
        stop = later[0] if later else times[-1]
        wake, final = wake_time(times, outputs, t_rise, stop)
        records.append((t_rise, stop, wake, final))
    return records


def wake_times(times, outputs, enables):
    return [(wake, final) for _, _, wake, final in wake_records(times, outputs, enables)]


def rise_after(times, values, threshold, start, stop):
    """First upward crossing of threshold within (start, stop], or None."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        if times[k - 1] > stop:
            break
        before, after = values[k - 1], values[k]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            t = times[k - 1] + share * (times[k] - times[k - 1])
            if start < t <= stop:
                return t
    return None


def ready_margin(settled, times, ready, threshold, start, stop):
    """From the settling instant to the first rise of ready after start; no rise is an error."""
    rise = rise_after(times, ready, threshold, start, stop)
    if rise is None:
        raise ValueError(f"ready never rises between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return rise - settled


def ready_margins(records, times, ready, threshold):
    """Margin of each wake, from its settling instant (rise plus wake time) to ready."""
    if len(ready) != len(times):
        raise ValueError("ready and the output are not on the same time points")
    return [ready_margin(t_rise + wake, times, ready, threshold, t_rise, stop)
            for t_rise, stop, wake, _ in records]


def check_log(path):
    """The wake must start from a real power-down operating point, not a transient fallback."""
    text = Path(path).read_text(errors="replace").lower()
    if "transient op" in text:
        raise RuntimeError(f"{path}: the operating point fell back to a transient one")


def report(folder):
    """Print each wake and the figures from a wake run's files in folder."""
    times, outputs, enables = read_columns(folder / "wake_out.txt")
    records = wake_records(times, outputs, enables)
    ready_times, ready, ready_enables = read_columns(folder / "wake_ready.txt")
    if ready_times != times:
        raise ValueError("wake_ready.txt and wake_out.txt differ in their time points")
    threshold = (max(ready_enables) + min(ready_enables)) / 2
    margins = ready_margins(records, times, ready, threshold)
    for number, ((_, _, wake, final), margin) in enumerate(zip(records, margins), 1):
        print(f"wake {number}: {wake * 1e9:.1f} ns to {2 * final * 1e3:.1f} mVpp, "
              f"ready {margin * 1e9:.1f} ns after")
    print(f"wake_first_ns = {records[0][2] * 1e9:.1f}")
    print(f"wake_ns = {max(wake for _, _, wake, _ in records) * 1e9:.1f}")
    print(f"ready_margin_ns = {min(margins) * 1e9:.1f}")
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_log(folder / "run.log")
    return report(folder)


if __name__ == "__main__":
    sys.exit(main())
