"""Start-up figures of the startup bench: settling after the supply ramp, and the late wake."""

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, outputs, supply = wake_post.read_columns(folder / "startup_on.txt")
    settle, final = settle_after_ramp(times, outputs, supply)
    print(f"settled to {2 * final * 1e3:.1f} mVpp")
    print(f"startup_settle_us = {settle * 1e6:.3f}")
    times, outputs, enables = wake_post.read_columns(folder / "startup_late.txt")
    wake, final = late_wake(times, outputs, enables)
    print(f"woke to {2 * final * 1e3:.1f} mVpp")
    print(f"startup_wake_ns = {wake * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
