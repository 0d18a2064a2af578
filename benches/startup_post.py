"""Start-up figures of the startup bench: settling after the supply ramp with en high, the late
wake, and the margin from each settling to the rise of ready."""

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
