import math

import pytest

from benches import im3_post

STEP = 0.1e-9


def record(tones, products=(0.0, 0.0), highs=(0.0, 0.0), source=0.5, stop=4e-6,
           frequencies=im3_post.TONES):
    """Time, output and lower-tone source of a made-up two-tone record."""
    inner, outer = im3_post.products(frequencies)
    count = int(round(stop / STEP))
    times = [n * STEP for n in range(count + 1)]
    parts = list(zip(frequencies, tones)) + list(zip(inner, products)) + list(zip(outer, highs))
    outputs = [sum(a * math.sin(2 * math.pi * f * t + 0.2 * k) for k, (f, a) in enumerate(parts))
               for t in times]
    sources = [source * math.sin(2 * math.pi * frequencies[0] * t) for t in times]
    return times, outputs, sources


def test_known_products_and_intercept():
    # tones of 0.1 V out from 0.05 V at the source, products of 1 mV: IM3 -40 dBc
    figures = im3_post.im3(*record((0.1, 0.1), (0.001, 0.0005), (0.0002, 0.0), source=0.05))
    assert figures["tone_in_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert figures["tone_out_dbv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["im3_lower_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["im3_upper_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["iip3_dbv"] == pytest.approx(20 * math.log10(0.05) + 20, abs=0.05)
    assert figures["oip3_dbv"] == pytest.approx(0.0, abs=0.05)
    assert figures["im3_high_dbc"] == pytest.approx(-54.0, abs=0.05)


def test_narrow_spacing_reads_its_own_products():
    # 29.5 and 30 MHz: products at 29 and 30.5 MHz, a 2 us window
    tones = (29.5e6, 30e6)
    figures = im3_post.im3(*record((0.1, 0.1), (0.0005, 0.002), stop=3e-6, frequencies=tones),
                           tones=tones, window=2e-6)
    assert figures["im3_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert figures["im3_lower_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert figures["im3_upper_dbc"] == pytest.approx(-33.98, abs=0.05)


def test_worst_product_and_smaller_tone_in_both_orders():
    first = im3_post.im3(*record((0.1, 0.05), (0.002, 0.001)))
    second = im3_post.im3(*record((0.05, 0.1), (0.001, 0.002)))
    for figures in (first, second):
        assert figures["tone_out_dbv"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
        assert figures["im3_out_dbv"] == pytest.approx(20 * math.log10(0.002), abs=0.05)


def test_a_window_without_whole_periods_fails():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.1, 0.1)), tones=(29.5e6, 30e6), window=1e-6)


def test_a_record_shorter_than_the_window_fails():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.1, 0.1), stop=0.5e-6))


def test_tones_out_of_order_fail():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.1, 0.1)), tones=(31e6, 29e6))


def test_a_silent_output_fails():
    with pytest.raises(ValueError):
        im3_post.im3(*record((0.0, 0.0)))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        im3_post.read_columns(tmp_path / "im3_out.txt")
    with pytest.raises(OSError):
        im3_post.read_tones(tmp_path / "im3_tones.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(ValueError):
        im3_post.read_columns(garbled)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 x\n1e-9 2 1e-9 3\n")
    with pytest.raises(ValueError):
        im3_post.read_columns(bad)
    short = tmp_path / "tones.txt"
    short.write_text("2.9E+07 3.1E+07\n")
    with pytest.raises(ValueError):
        im3_post.read_tones(short)
    short.write_text("2.9E+07 3.1E+07 zero\n")
    with pytest.raises(ValueError):
        im3_post.read_tones(short)


def test_tones_file_reads_back(tmp_path):
    path = tmp_path / "im3_tones.txt"
    path.write_text("2.9E+07 3.1E+07 1E-06\n")
    assert im3_post.read_tones(path) == ((29e6, 31e6), 1e-6)
