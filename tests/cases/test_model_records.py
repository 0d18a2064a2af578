import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

import model_records  # noqa: E402


def test_tone_amplitude_of_two_tones():
    times = numpy.arange(0, 2e-6, 0.05e-9)
    values = 0.3 * numpy.sin(2 * math.pi * 29e6 * times) + 0.01 * numpy.cos(2 * math.pi * 27e6 * times)
    assert model_records.tone_amplitude(times, values, 29e6, 1e-6, 2e-6) == pytest.approx(0.3, rel=1e-3)
    assert model_records.tone_amplitude(times, values, 27e6, 1e-6, 2e-6) == pytest.approx(0.01, rel=1e-2)
    assert model_records.tone_amplitude(times, values, 33e6, 1e-6, 2e-6) < 1e-5


def test_tone_amplitude_needs_whole_periods():
    times = numpy.arange(0, 2e-6, 0.05e-9)
    with pytest.raises(ValueError):
        model_records.tone_amplitude(times, numpy.sin(times), 29e6, 1e-6, 1.9e-6 + 1e-9)


def test_intercept_of_an_ideal_cubic():
    # output = input (0 dB gain), IM3 = 3 input - 2 IIP3 with IIP3 at 10 dBV
    levels = [-40.0, -34.0, -28.0, -22.0]
    fundamental = list(levels)
    im3 = [3 * level - 20 for level in levels]
    iip3, oip3, chosen = model_records.intercept(levels, fundamental, im3)
    assert iip3 == pytest.approx(10.0)
    assert oip3 == pytest.approx(10.0)
    assert chosen == [0, 1, 2]
    # read in the other order
    iip3_back, _, _ = model_records.intercept(levels[::-1], fundamental[::-1], im3[::-1])
    assert iip3_back == pytest.approx(10.0)


def test_intercept_ignores_a_numerical_floor_and_fails_without_slope_three():
    levels = [-40.0, -34.0, -28.0, -22.0]
    im3 = [-150.0, -122.0, -104.0, -86.0]
    iip3, _, chosen = model_records.intercept(levels, levels, im3)
    assert chosen == [1, 2]
    assert iip3 == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model_records.intercept(levels, levels, [-150.0] * 4)
    with pytest.raises(ValueError):
        model_records.intercept(levels[:1], levels[:1], im3[:1])


def test_spectrum_figures_of_a_tone_with_harmonics_and_white_noise():
    step = 0.25e-9
    times = numpy.arange(0, 20e-6, step)
    rng = numpy.random.default_rng(1)
    density = 30e-9
    noise = rng.normal(0, density / math.sqrt(2 * step), times.size)
    values = (0.1 * numpy.sin(2 * math.pi * 30e6 * times) + 5e-4 * numpy.sin(2 * math.pi * 60e6 * times)
              + 1e-3 * numpy.sin(2 * math.pi * 90e6 * times) + noise)
    figures = model_records.spectrum_figures(times, values, 0, 20e-6)
    assert figures["tone_mvpp"] == pytest.approx(200, rel=1e-3)
    assert figures["hd2_dbc"] == pytest.approx(-46.02, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.5)
    assert figures["floor_nv"] == pytest.approx(30, rel=0.1)
    expected = 20 * math.log10(0.1 / math.sqrt(2) / (density * math.sqrt(25e6)))
    assert figures["snr_20_45_db"] == pytest.approx(expected, abs=1)


def test_spectrum_figures_reject_a_nonuniform_record():
    times = numpy.cumsum(numpy.r_[0, numpy.full(999, 1e-9), numpy.full(1000, 2e-9)])
    with pytest.raises(ValueError):
        model_records.spectrum_figures(times, numpy.zeros(times.size), 0, times[-1])


def test_fixture_keeps_the_pins_of_the_shared_source_file(tmp_path):
    (tmp_path / "header.spice").write_text(".lib kit tt\n.param vdd=1.2\n.temp 27\n")
    cards = tmp_path / "model_cards.spice"
    cards.write_text(".model gm_cell_m bw_gm gm=1e-3\n")
    text = model_records.fixture(cards, "Vsp sp cm dc 0 ac 0.5\n")
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [f".include {model_records.ROOT / 'model' / 'bpf_model.spice'}"]
    assert "\nVdd vdd 0 {vdd}" in text
    assert "Bref 0 iref" in text
    assert " bpf_model\n" in text and " bpf\n" not in text
    assert text.count("\nVsp ") == 1
    with pytest.raises(OSError):
        model_records.fixture(tmp_path / "nowhere" / "model_cards.spice", "")


def test_wire_loads_become_plain_capacitors():
    text = "XWclk clk 0 cparasitic c=50f\nXF a b bpf\nXWE filter_en 0 cparasitic c=20f\n"
    assert model_records.plain_capacitors(text) == (
        "CWWclk clk 0 50f\nXF a b bpf\nCWWE filter_en 0 20f\n")
