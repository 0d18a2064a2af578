import math

import pytest

from benches import im3_post

STEP = 0.1e-9


def record(tones, products=(0.0, 0.0), highs=(0.0, 0.0), source=0.5, stop=4e-6):
    """Time, output and 29 MHz source of a made-up two-tone record."""
    count = int(round(stop / STEP))
    times = [n * STEP for n in range(count + 1)]
    parts = list(zip(im3_post.TONES, tones)) + list(zip(im3_post.PRODUCTS, products)) \
        + list(zip(im3_post.HIGH_PRODUCTS, highs))
    outputs = [sum(a * math.sin(2 * math.pi * f * t + 0.2 * k) for k, (f, a) in enumerate(parts))
               for t in times]
    sources = [source * math.sin(2 * math.pi * im3_post.TONES[0] * t) for t in times]
    return times, outputs, sources


def test_known_products_and_intercept():
    # tones of 0.1 V out from 0.05 V at the source, products of 1 mV: IM3 -40 dBc
    figures = im3_post.im3(*record((0.1, 0.1), (0.001, 0.0005), (0.0002, 0.0), source=0.05))
    assert figures["tone_in_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert figures["tone_out_dbv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["iip3_dbv"] == pytest.approx(20 * math.log10(0.05) + 20, abs=0.05)
    assert figures["oip3_dbv"] == pytest.approx(0.0, abs=0.05)
    assert figures["im3_high_dbc"] == pytest.approx(-54.0, abs=0.05)


def test_worst_product_and_smaller_tone_in_both_orders():
    first = im3_post.im3(*record((0.1, 0.05), (0.002, 0.001)))
    second = im3_post.im3(*record((0.05, 0.1), (0.001, 0.002)))
    for figures in (first, second):
        assert figures["tone_out_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
        assert figures["im3_out_dbv"] == pytest.approx(20 * math.log10(0.002), abs=0.05)


def test_a_record_shorter_than_the_window_fails():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.1, 0.1), stop=3.5e-6))


def test_a_silent_output_fails():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.0, 0.0)))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        im3_post.read_columns(tmp_path / "im3_out.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(ValueError):
        im3_post.read_columns(garbled)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 x\n1e-9 2 1e-9 3\n")
    with pytest.raises(ValueError):
        im3_post.read_columns(bad)
