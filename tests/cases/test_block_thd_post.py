import math

import pytest

from benches.cells import block_thd_post


def record(path, columns, periods=12, points=600):
    """A wrdata file with vector names and one time column, 30 MHz tone."""
    stop = periods / 30e6
    lines = ["time " + " ".join(columns)]
    for k in range(points + 1):
        t = stop * k / points
        lines.append(" ".join([f"{t:.12e}"] + [f"{columns[name](t):.12e}" for name in columns]))
    path.write_text("\n".join(lines) + "\n")


def tone(amplitude, second=0.0, third=0.0, offset=0.0):
    w = 2 * math.pi * 30e6
    return lambda t: (offset + amplitude * math.sin(w * t) + second * math.cos(2 * w * t)
                      + third * math.sin(3 * w * t))


def test_known_harmonics_of_each_record(tmp_path):
    path = tmp_path / "blocks.txt"
    record(path, {"gb1": tone(1e-4, third=1e-7, offset=3e-6),
                  "buffer": tone(0.1, second=2e-4, third=5e-5),
                  "cmfb_b1n1": tone(0.0, second=3e-7, offset=0.5)}, points=3600)
    times, columns = block_thd_post.read_records(path)
    figures = {}
    for name, values in columns.items():
        figures.update(block_thd_post.figures(name, block_thd_post.harmonics(times, values)))
    assert figures["gb1_hd3_pct"] == pytest.approx(0.1, rel=0.02)
    assert figures["gb1_hd2_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["buffer_hd2_pct"] == pytest.approx(0.2, rel=0.02)
    assert figures["buffer_hd3_pct"] == pytest.approx(0.05, rel=0.02)
    assert figures["buffer_thd_pct"] == pytest.approx(math.hypot(0.2, 0.05), rel=0.02)
    assert figures["cmfb_b1n1_ripple_2f_uv"] == pytest.approx(0.3, rel=0.02)
    assert "cmfb_b1n1_thd_pct" not in figures


def test_short_record_missing_tone_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "blocks.txt"
    record(path, {"gb1": tone(1e-4)}, periods=5)
    times, columns = block_thd_post.read_records(path)
    with pytest.raises(ValueError):
        block_thd_post.harmonics(times, columns["gb1"])
    with pytest.raises(ValueError):
        block_thd_post.figures("gb1", [0.0] * 9)
    path.write_text("time gb1\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(ValueError):
        block_thd_post.read_records(path)
    with pytest.raises(OSError):
        block_thd_post.read_records(tmp_path / "missing.txt")
