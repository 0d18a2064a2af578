"""Wake time of a conventional wake-up against the product's: python3 -m benches.wake_compare."""

import argparse
import math
import sys
from pathlib import Path

from benches import wake_post

# the conventional deck records 10 us after its enable edge
RECORD = 9.9e-6

# the wake deck's own log in the wake command bench's folder
DECK_LOG = "wake.log"


def settle_time(times, outputs, start, stop, final, f_tone=wake_post.F_TONE):
    """Time from start until the envelope stays within 1 dB of final, to one period.

    Returns (time, None) once the envelope has settled, or (None, bound) when it is still outside
    the window within the last periods of the record, bound being how long it was seen outside.
    """
    if final <= 0:
        raise ValueError("no final level to settle to")
    windows = wake_post.envelope(times, outputs, start, stop, 1 / f_tone)
    if len(windows) < wake_post.MIN_PERIODS:
        raise ValueError("record too short to judge a wake")
    last_outside = None
    for index, (_, level) in enumerate(windows):
        if level <= 0 or abs(20 * math.log10(level / final)) > wake_post.WINDOW_DB:
            last_outside = index
    if last_outside is None:
        return windows[0][0] - start, None
    if last_outside >= len(windows) - wake_post.FINAL_PERIODS:
        return None, windows[last_outside][0] - start
    return windows[last_outside + 1][0] - start, None


def product_wake(folder):
    """First wake, its final level and the worst of every wake, from a product wake run."""
    wake_post.check_log(Path(folder) / DECK_LOG)
    times, outputs, enables = wake_post.read_columns(Path(folder) / "wake_out.txt")
    results = wake_post.wake_times(times, outputs, enables)
    first, final = results[0]
    return first, final, max(wake for wake, _ in results)


def conventional_wake(folder, final, record=RECORD):
    """Wake of the conventional copy's single enable against the product's final level."""
    wake_post.check_log(Path(folder) / DECK_LOG)
    times, outputs, enables = wake_post.read_columns(Path(folder) / "wake_out.txt")
    rising, _ = wake_post.edges(times, enables)
    if len(rising) != 1:
        raise ValueError(f"{folder}: expected one rising enable, found {len(rising)}")
    start = rising[0]
    if times[-1] - start < record * (1 - 1e-6):
        raise ValueError(f"{folder}: record ends {(times[-1] - start) * 1e9:.0f} ns after enable")
    return settle_time(times, outputs, start, times[-1], final)


def compare(product_folder, conventional_folder, record=RECORD):
    first, final, worst = product_wake(product_folder)
    wake, bound = conventional_wake(conventional_folder, final, record)
    if wake is not None:
        return {"product": first, "worst": worst, "conventional": wake, "more_than": False,
                "ratio": wake / first}
    return {"product": first, "worst": worst, "conventional": bound, "more_than": True,
            "ratio": bound / first}


def line(corner, result):
    more = "more than " if result["more_than"] else ""
    return (f"{corner}: product {result['product'] * 1e9:.1f} ns (worst of its wakes "
            f"{result['worst'] * 1e9:.1f} ns), conventional {more}"
            f"{result['conventional'] * 1e9:.1f} ns, ratio {more}{result['ratio']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=float, default=RECORD,
                        help="least record after the conventional enable, in seconds")
    parser.add_argument("runs", nargs="+", metavar="CORNER:PRODUCT:CONVENTIONAL",
                        help="corner name and the two run folders")
    args = parser.parse_args(argv)
    for run in args.runs:
        parts = run.split(":")
        if len(parts) != 3:
            parser.error(f"{run}: expected CORNER:PRODUCT:CONVENTIONAL")
        corner, product_folder, conventional_folder = parts
        print(line(corner, compare(product_folder, conventional_folder, args.record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
