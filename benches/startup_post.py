"""Start-up figures of the startup bench: settling after the supply ramp with en high, the late
wake, and the margin from each settling to the rise of ready; and the supply dip of the brownout
bench."""

import bisect
import collections
import os
import sys
from pathlib import Path

from benches import wake_post


def ramp_end(times, supply, share=0.999):
    """First time at which the supply reaches its final value."""
    final = supply[-1]
    if final <= 0:
        raise ValueError("no supply")
    for t, v in zip(times, supply):
        if v >= share * final:
            return t
    raise ValueError("supply never reaches its final value")


def settle_after_ramp(times, outputs, supply):
    start = ramp_end(times, supply)
    return wake_post.wake_time(times, outputs, start, times[-1])


def late_wake(times, outputs, enables):
    results = wake_post.wake_times(times, outputs, enables)
    if len(results) != 1:
        raise ValueError(f"expected one enable edge, found {len(results)}")
    return results[0]


def same_points(times, other, name):
    if other != times:
        raise ValueError(f"{name} and the output differ in their time points")


def power_on(times, outputs, supply, ready, reset):
    """Settling after the ramp, final envelope and ready margin of a power-on with en high.

    The margin takes its settling instant from windows that start as reset rises, because with
    reset released inside the ramp the filter may settle, and ready rise, before the ramp ends.
    """
    settle, final = settle_after_ramp(times, outputs, supply)
    threshold = supply[-1] / 2
    release = wake_post.rise_after(times, reset, threshold, times[0], times[-1])
    if release is None:
        raise ValueError("reset is never released")
    wake, _ = wake_post.wake_time(times, outputs, release, times[-1])
    margin = wake_post.ready_margin(release + wake, times, ready, threshold, release, times[-1])
    return settle, final, margin


def late_power_on(times, outputs, enables, ready):
    """Wake time, final envelope and ready margin of the power-on with en late."""
    records = wake_post.wake_records(times, outputs, enables)
    if len(records) != 1:
        raise ValueError(f"expected one enable edge, found {len(records)}")
    threshold = (max(enables) + min(enables)) / 2
    margin, = wake_post.ready_margins(records, times, ready, threshold)
    return records[0][2], records[0][3], margin


def read_power_on(folder, name):
    times, outputs, supply = wake_post.read_columns(folder / f"{name}.txt")
    ready_times, ready, reset = wake_post.read_columns(folder / f"{name}_ready.txt")
    same_points(times, ready_times, f"{name}_ready.txt")
    return power_on(times, outputs, supply, ready, reset)


def dip_start(times, supply, share=0.999):
    """First time after the ramp at which the supply falls below its final value."""
    start = ramp_end(times, supply, share)
    final = supply[-1]
    for t, v in zip(times, supply):
        if t > start and v < share * final:
            return t
    raise ValueError("the supply never dips after the ramp")


def fall_after(times, values, threshold, start, stop):
    """First downward crossing of threshold within (start, stop], or None."""
    return wake_post.rise_after(times, [-v for v in values], -threshold, start, stop)


def level_at(times, values, t):
    k = bisect.bisect_left(times, t)
    if k >= len(times):
        raise ValueError("instant after the record")
    return values[k]


def invalid_ready(times, outputs, ready, threshold, start, final):
    """Time from start to the end of the record during which ready is high while the envelope of
    the tone period that ends at that instant lies more than 1 dB from the final envelope.

    Each instant looks back one period, so a period that ends while ready is high is judged as a
    whole, and what the output does after ready falls is not ready's claim.
    """
    period = 1 / wake_post.F_TONE
    low = final * 10 ** (-wake_post.WINDOW_DB / 20)
    high = final * 10 ** (wake_post.WINDOW_DB / 20)
    highest, lowest = collections.deque(), collections.deque()
    total = 0.0
    for k, t in enumerate(times):
        while highest and outputs[highest[-1]] <= outputs[k]:
            highest.pop()
        highest.append(k)
        while lowest and outputs[lowest[-1]] >= outputs[k]:
            lowest.pop()
        lowest.append(k)
        while times[highest[0]] < t - period:
            highest.popleft()
        while times[lowest[0]] < t - period:
            lowest.popleft()
        if k == 0 or t <= start or t - period < times[0]:
            continue
        if ready[k - 1] < threshold and ready[k] < threshold:
            continue
        level = (outputs[highest[0]] - outputs[lowest[0]]) / 2
        if not low <= level <= high:
            total += t - times[k - 1]
    return total


def dip(times, outputs, supply, ready, supply_good):
    """Figures of a supply dip with en high and ready high before it.

    Returns the ready margin after the dip (from the output settling for good, read from the
    start of the dip, to the next rise of ready), the time with ready high on an unsettled output,
    the final envelope, the fall of ready and the rise of supply_good, both from the dip's start.
    """
    begin = dip_start(times, supply)
    threshold = supply[-1] / 2
    if level_at(times, ready, begin) < threshold:
        raise ValueError("ready is not high as the supply starts to dip")
    wake, final = wake_post.wake_time(times, outputs, begin, times[-1])
    fall = fall_after(times, ready, threshold, begin, times[-1])
    if fall is None:
        raise ValueError("ready never falls in the dip")
    good_fall = fall_after(times, supply_good, threshold, begin, times[-1])
    if good_fall is None:
        raise ValueError("supply_good never falls in the dip")
    good_rise = wake_post.rise_after(times, supply_good, threshold, good_fall, times[-1])
    if good_rise is None:
        raise ValueError("supply_good never rises after the dip")
    margin = wake_post.ready_margin(begin + wake, times, ready, threshold, fall, times[-1])
    invalid = invalid_ready(times, outputs, ready, threshold, begin, final)
    return margin, invalid, final, fall - begin, good_rise - begin, begin + wake - good_rise


def read_dip(folder):
    times, outputs, supply = wake_post.read_columns(folder / "startup_dip.txt")
    ready_times, ready, supply_good = wake_post.read_columns(folder / "startup_dip_ready.txt")
    same_points(times, ready_times, "startup_dip_ready.txt")
    return dip(times, outputs, supply, ready, supply_good)


def dip_main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margin, invalid, final, fall, good_rise, recovery = read_dip(folder)
    print(f"dip: ready fell {fall * 1e9:.1f} ns after the supply began to fall, supply_good rose again "
          f"at {good_rise * 1e9:.1f} ns, the output settled to {2 * final * 1e3:.1f} mVpp "
          f"{recovery * 1e9:.1f} ns after that and ready rose {margin * 1e9:.1f} ns after it")
    print(f"dip_ready_fall_ns = {fall * 1e9:.1f}")
    print(f"dip_recovery_ns = {recovery * 1e9:.1f}")
    print(f"ready_invalid_dip_ns = {invalid * 1e9:.1f}")
    print(f"ready_margin_dip_ns = {margin * 1e9:.1f}")
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settles, margins = [], []
    for name, label in (("startup_on", "por"), ("startup_reset", "reset")):
        settle, final, margin = read_power_on(folder, name)
        print(f"{label}: settled to {2 * final * 1e3:.1f} mVpp, ready {margin * 1e9:.1f} ns after")
        print(f"startup_settle_{label}_us = {settle * 1e6:.3f}")
        print(f"ready_margin_{label}_ns = {margin * 1e9:.1f}")
        settles.append(settle)
        margins.append(margin)

    times, outputs, enables = wake_post.read_columns(folder / "startup_late.txt")
    ready_times, ready, _ = wake_post.read_columns(folder / "startup_late_ready.txt")
    same_points(times, ready_times, "startup_late_ready.txt")
    wake, final, margin = late_power_on(times, outputs, enables, ready)
    print(f"late: woke to {2 * final * 1e3:.1f} mVpp, ready {margin * 1e9:.1f} ns after")
    print(f"ready_margin_late_ns = {margin * 1e9:.1f}")
    margins.append(margin)

    print(f"startup_settle_us = {max(settles) * 1e6:.3f}")
    print(f"startup_wake_ns = {wake * 1e9:.1f}")
    print(f"ready_margin_ns = {min(margins) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
