"""Harmonics of every record of the block_thd cell bench, over its last ten periods."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from benches import thd_post  # noqa: E402

F_TONE = 30e6
PERIODS = 10
HARMONICS = range(2, 10)


def read_records(path):
    """Time and named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no record")
    names = lines[0]
    if len(names) < 2:
        raise ValueError(f"{path}: no vector names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: expected {len(names)} columns")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    times = columns.pop(names[0])
    return times, columns


def harmonics(times, values, periods=PERIODS, f_tone=F_TONE):
    """Amplitudes of the tone and its harmonics 1 to 9, over the last whole periods."""
    stop = times[-1]
    start = stop - periods / f_tone
    samples = thd_post.resample(times, values, start, stop, periods * thd_post.SAMPLES_PER_PERIOD)
    mean = sum(samples) / len(samples)
    samples = [x - mean for x in samples]
    return [thd_post.harmonic_amplitude(samples, periods, order) for order in range(1, 10)]


def figures(name, amplitudes):
    """Distortion figures of one record; a CMFB output carries no tone, only its 2f ripple."""
    if name.startswith("cmfb_"):
        return {f"{name}_ripple_2f_uv": amplitudes[1] * 1e6}
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise ValueError(f"{name}: no tone")
    rest = math.sqrt(sum(amplitudes[order - 1] ** 2 for order in HARMONICS))
    return {f"{name}_hd2_pct": 100 * amplitudes[1] / fundamental,
            f"{name}_hd3_pct": 100 * amplitudes[2] / fundamental,
            f"{name}_thd_pct": 100 * rest / fundamental}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, columns = read_records(folder / "blocks.txt")
    for name, values in columns.items():
        for figure, value in figures(name, harmonics(times, values)).items():
            print(f"{figure} = {value:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as problem:
        print(f"block_thd: {problem}", file=sys.stderr)
        sys.exit(1)
