import math

import pytest

from benches import model_bench, model_fit

W = 2 * math.pi * 30e6


def butterworth_bandpass_db(f, low, high):
    """Second-order Butterworth band-pass mapped from a low-pass, in dB, peak 0 dB."""
    centre = math.sqrt(low * high)
    x = (f / centre - centre / f) * centre / (high - low)
    return -10 * math.log10(1 + x ** 4)


def sweep(start=5e6, stop=150e6, points=800):
    return [start * (stop / start) ** (k / (points - 1)) for k in range(points)]


# figures from the log

def test_figures_read_and_missing_one_fails():
    figures = model_fit.read_figures("noise\ngm.re = 1.5e-3\nbank.code0_im = -2e-4\n")
    assert figures == {"gm.re": 1.5e-3, "bank.code0_im": -2e-4}
    with pytest.raises(KeyError):
        model_fit.need(figures, "gm.re", "gm.im")


def test_empty_or_garbled_figure_is_not_a_zero():
    assert model_fit.read_figures("b1n1.code15_re = \n") == {}
    with pytest.raises(ValueError):
        model_fit.read_figures("gm.re = nan\n")
    with pytest.raises(ValueError):
        model_fit.read_figures("gm.re = 1\ngm.re = 2\n")


# cells

def test_admittance_gives_capacitance_not_its_double():
    g, c = model_fit.admittance(85e-6, W * 127e-15)
    assert g == pytest.approx(85e-6)
    assert c == pytest.approx(127e-15, rel=1e-9)


def test_transconductance_lead_and_swapped_pair():
    gm, lead = model_fit.transconductance(1e-3, 1e-3 * W * 230e-12)
    assert gm == pytest.approx(1e-3)
    assert lead == pytest.approx(230e-12, rel=1e-9)
    _, lag = model_fit.transconductance(1e-3, -1e-3 * W * 100e-12)
    assert lag == pytest.approx(-100e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.transconductance(-1e-3, 0)


def test_cubic_fit_recovers_compression_and_ignores_even_part():
    inputs = [-0.2 + 0.005 * k for k in range(81)]
    currents = [1e-3 * (v - 0.5 * v ** 3) + 2e-5 * v * v + 1e-6 for v in inputs]
    gm, c3 = model_fit.cubic_fit(inputs, currents)
    assert gm == pytest.approx(1e-3, rel=1e-6)
    assert c3 == pytest.approx(-0.5, rel=1e-6)
    # the same sweep read from its far end
    gm_back, c3_back = model_fit.cubic_fit(inputs[::-1], currents[::-1])
    assert (gm_back, c3_back) == pytest.approx((gm, c3))


def test_cubic_fit_rejects_swapped_outputs_and_short_sweep():
    inputs = [-0.2 + 0.05 * k for k in range(9)]
    with pytest.raises(ValueError):
        model_fit.cubic_fit(inputs, [-1e-3 * v for v in inputs])
    with pytest.raises(ValueError):
        model_fit.cubic_fit(inputs[:3], [1e-3 * v for v in inputs[:3]])


# banks

def test_bank_fit_recovers_binary_steps():
    steps = [0.37e-12, 0.74e-12, 1.48e-12, 2.96e-12]
    values = {code: model_fit.bank_value(8.9e-12, steps, code) for code in range(16)}
    base, fitted = model_fit.bank_fit(values)
    assert base == pytest.approx(8.9e-12)
    assert fitted == pytest.approx(steps)
    # bit order: code 1 is the smallest step, code 8 the largest
    assert model_fit.bank_value(base, fitted, 1) < model_fit.bank_value(base, fitted, 8)


def test_bank_fit_needs_five_codes():
    with pytest.raises(ValueError):
        model_fit.bank_fit({0: 1e-12, 1: 1.1e-12})


# buffer

def test_buffer_fit_from_a_known_pole():
    a0, gout, load = 0.86, 3.5e-3, 2e-12
    high = a0 / complex(1, W * load / gout)
    gain, fitted = model_fit.buffer_fit(a0, (high.real, high.imag), load)
    assert gain == pytest.approx(a0)
    assert fitted == pytest.approx(gout, rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.buffer_fit(a0, (high.real, -high.imag), load)


# wiring

def test_wire_loads_count_the_partner_side_twice():
    netlist = "\n".join(["* extracted", "C1 outp 0 100f".replace("100f", "1e-13"),
                         "C2 outn vss 1e-13", "C3 outp outn 5e-15", "C4 x2p outp 2e-15",
                         "C5 x2n vss 3e-14", "C6 x2p vss 3e-14", "Xm outp a b c nmos"])
    loads = model_fit.wire_loads(netlist, {"n1": ("outp", "outn"), "n2": ("x2p", "x2n")})
    assert loads["n1"] == pytest.approx((100e-15 + 100e-15 + 2 * 2 * 5e-15 + 2e-15) / 2)
    assert loads["n2"] == pytest.approx((30e-15 + 30e-15 + 2e-15) / 2)


def test_wire_loads_fail_on_unread_value():
    with pytest.raises(ValueError):
        model_fit.wire_loads("C1 outp 0 big\n", {"n1": ("outp", "outn")})


def test_biquad2_wire_loads_are_per_side():
    text = "XW1P outp vss cparasitic c=30f\nXW1N outn vss cparasitic c=30f\n" \
           "XW2P x2p vss cparasitic c=20f\nXW2N x2n vss cparasitic c=20f\nXW3 cmi1 vss cparasitic c=40f\n"
    loads = model_bench.biquad2_wiring(text)
    assert loads["b2n1"] == pytest.approx(30e-15)
    assert loads["b2n2"] == pytest.approx(20e-15)
    with pytest.raises(ValueError):
        model_bench.biquad2_wiring("XW1P outp vss cparasitic c=lots\n")


# centre frequency

def test_band_edges_of_a_known_butterworth():
    freqs = sweep()
    gains = [butterworth_bandpass_db(f, 20e6, 45e6) for f in freqs]
    low, high, centre = model_fit.band_edges(freqs, gains)
    assert low == pytest.approx(20e6, rel=2e-3)
    assert high == pytest.approx(45e6, rel=2e-3)
    assert centre == pytest.approx(30e6, rel=2e-3)


def test_band_edges_follow_a_shifted_band_and_a_gain_offset():
    freqs = sweep()
    gains = [butterworth_bandpass_db(f, 10e6, 22.5e6) + 6 for f in freqs]
    low, high, centre = model_fit.band_edges(freqs, gains)
    assert (low, high) == pytest.approx((10e6, 22.5e6), rel=2e-3)
    assert centre == pytest.approx(15e6, rel=2e-3)


def test_band_edges_fail_without_a_lower_edge():
    freqs = sweep(start=25e6)
    gains = [butterworth_bandpass_db(f, 20e6, 45e6) for f in freqs]
    with pytest.raises(ValueError):
        model_fit.band_edges(freqs, gains)
    with pytest.raises(ValueError):
        model_fit.band_edges(freqs[:2], gains[:2])


def test_fc_error_in_percent_of_the_transistors():
    assert model_fit.fc_error_pct(30.3e6, 30e6) == pytest.approx(1.0)
    assert model_fit.fc_error_pct(29.7e6, 30e6) == pytest.approx(1.0)
    assert model_fit.fc_error_pct(30e6, 29.7e6) == pytest.approx(1.0101, rel=1e-3)
    with pytest.raises(ValueError):
        model_fit.fc_error_pct(30e6, 0)


# wake

def test_wake_fit_recovers_edge_and_kick_of_either_sign():
    times = [k * 0.1e-9 for k in range(16000)]
    for kick in (0.3, -0.3):
        share = model_fit.wake_share(times, 100e-9, 6e-9, 1.5e-9, kick, 180e-9)
        delay, rise, fitted, tbias = model_fit.wake_fit(times, list(share), 100e-9)
        assert delay == pytest.approx(6e-9, rel=0.02)
        assert rise == pytest.approx(1.5e-9, rel=0.15)
        assert fitted == pytest.approx(kick, rel=0.05)
        assert tbias == pytest.approx(180e-9, rel=0.05)


def test_wake_fit_without_kick():
    times = [k * 0.1e-9 for k in range(6000)]
    share = model_fit.wake_share(times, 100e-9, 3e-9, 1e-9, 0.0, 50e-9)
    delay, _, kick, _ = model_fit.wake_fit(times, list(share), 100e-9)
    assert delay == pytest.approx(3e-9, rel=0.03)
    assert kick == 0.0


def test_wake_fit_rejects_records_that_never_settle_or_start_early():
    times = [k * 0.5e-9 for k in range(1200)]
    with pytest.raises(ValueError):
        model_fit.wake_fit(times, [0.0] * len(times), 100e-9)
    with pytest.raises(ValueError):
        model_fit.wake_fit(times, [1.0] * len(times), 100e-9)


def test_worst_in_both_orders():
    assert model_fit.worst([0.4, 1.2, 0.7]) == (1.2, 1)
    assert model_fit.worst([1.2, 0.4, 0.7]) == (1.2, 0)
    with pytest.raises(ValueError):
        model_fit.worst([])


# simulation failures

def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n"
    with pytest.raises(model_bench.SimulationError):
        model_bench.run_deck(tmp_path, "broken", deck)


def test_clean_simulation_gives_its_figures(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet x = v(b)\necho \"x = $&x\"\n.endc\n.end\n"
    figures = model_fit.read_figures(model_bench.run_deck(tmp_path, "divider", deck))
    assert figures["x"] == pytest.approx(0.75)
