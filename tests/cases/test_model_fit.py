import math

import numpy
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


def cell_record(gm, c3, t3, amplitude, tz=0.0, even=0.0, frequency=30e6, periods=7, step=0.05e-9):
    """Input and output current of i = gm (v + c3 v^3) + d/dt(gm (tz v + t3 v^3)) + even v^2."""
    t = numpy.arange(0, periods / frequency + step / 2, step)
    w = 2 * math.pi * frequency
    v = amplitude * numpy.sin(w * t)
    dv = amplitude * w * numpy.cos(w * t)
    i = gm * (v + c3 * v ** 3) + gm * (tz + 3 * t3 * v ** 2) * dv + even * v ** 2
    return t, v, i


def test_phasor_of_a_sine_and_its_harmonic():
    t, v, _ = cell_record(1e-3, 0, 0, 0.146)
    assert model_fit.phasor(t, v, 30e6, 5) == pytest.approx(-0.146j, abs=1e-5)
    assert abs(model_fit.phasor(t, v, 30e6, 5, order=3)) < 1e-6
    cosine = 0.2 * numpy.cos(2 * math.pi * 90e6 * t)
    assert model_fit.phasor(t, cosine, 30e6, 5, order=3) == pytest.approx(0.2, rel=2e-4)


def test_phasor_rejects_short_or_garbled_records():
    t, v, _ = cell_record(1e-3, 0, 0, 0.146, periods=3)
    with pytest.raises(ValueError):
        model_fit.phasor(t, v, 30e6, 5)
    with pytest.raises(ValueError):
        model_fit.phasor(t[::-1], v, 30e6, 2)
    with pytest.raises(ValueError):
        model_fit.phasor(t, v[:-1], 30e6, 2)


@pytest.mark.parametrize("c3, t3", [(-0.03, -380e-12), (0.05, 200e-12), (0.0, -350e-12),
                                    (-0.06, 0.0)])
def test_cubic_terms_recover_static_and_lead_parts_of_either_sign(c3, t3):
    t, v, i = cell_record(1e-3, c3, t3, 0.292 / 2, tz=230e-12, even=2e-4)
    tone = model_fit.phasor(t, v, 30e6, 5)
    third = model_fit.phasor(t, i, 30e6, 5, order=3)
    fitted_c3, fitted_t3 = model_fit.cubic_terms(tone, third, 1e-3)
    assert fitted_c3 == pytest.approx(c3, abs=1e-3)
    assert fitted_t3 == pytest.approx(t3, abs=3e-12)


def test_cubic_terms_reject_a_swapped_pair_and_no_tone():
    with pytest.raises(ValueError):
        model_fit.cubic_terms(-0.1j, 1e-9, -1e-3)
    with pytest.raises(ValueError):
        model_fit.cubic_terms(0j, 1e-9, 1e-3)


@pytest.mark.parametrize("g3, q3", [(2.5e-4, -1.2e-13), (-1e-4, 3e-14), (0.0, 5e-14)])
def test_load_cubic_recovers_per_side_terms_of_either_sign(g3, q3):
    t = numpy.arange(0, 7 / 30e6 + 0.025e-9, 0.05e-9)
    w = 2 * math.pi * 30e6
    vd = 0.146 * numpy.sin(w * t)
    dvd = 0.146 * w * numpy.cos(w * t)

    def given_out(v, dv):
        return -(85e-6 * v + 110e-15 * dv + g3 * v ** 3 + 3 * q3 * v ** 2 * dv)

    current = given_out(vd / 2, dvd / 2) - given_out(-vd / 2, -dvd / 2)
    tone = model_fit.phasor(t, vd, 30e6, 5)
    third = model_fit.phasor(t, current, 30e6, 5, order=3)
    fitted_g3, fitted_q3 = model_fit.load_cubic(tone, third)
    assert fitted_g3 == pytest.approx(g3, abs=2e-6)
    assert fitted_q3 == pytest.approx(q3, abs=1e-15)
    with pytest.raises(ValueError):
        model_fit.load_cubic(0j, third)


def test_gain_at_interpolates_on_log_frequency_and_stays_inside():
    frequencies = [10e6, 100e6]
    assert model_fit.gain_at(frequencies, [0.0, -20.0], math.sqrt(10e6 * 100e6)) == pytest.approx(-10)
    assert model_fit.gain_at(frequencies, [-20.0, 0.0], 10e6) == pytest.approx(-20)
    with pytest.raises(ValueError):
        model_fit.gain_at(frequencies, [0.0, -20.0], 200e6)
    with pytest.raises(ValueError):
        model_fit.gain_at(frequencies, [0.0], 30e6)


def test_thd_error_sign_and_size():
    assert model_fit.thd_error_db(0.045, 0.090) == pytest.approx(-6.0206, abs=1e-3)
    assert model_fit.thd_error_db(0.180, 0.090) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        model_fit.thd_error_db(0.0, 0.090)
    with pytest.raises(ValueError):
        model_fit.thd_error_db(0.09, -0.1)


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


def test_line_couplings_leave_the_node_loads_and_are_counted_per_net():
    netlist = "\n".join(["C1 outp vss 1e-13", "C2 outn vss 1e-13", "C3 outp vbn 48e-15",
                         "C4 vbn x2p 15e-15", "C5 x2n vbn_cm 4e-15", "C6 vbn outp 2e-15"])
    loads = model_fit.wire_loads(netlist, {"n1": ("outp", "outn")}, exclude=("vbn",))
    assert loads["n1"] == pytest.approx(100e-15)
    found = model_fit.couplings(netlist, ("outp", "outn", "x2p", "x2n"), "vbn")
    assert found == pytest.approx({"outp": 50e-15, "outn": 0.0, "x2p": 15e-15, "x2n": 0.0})
    with pytest.raises(ValueError):
        model_fit.couplings("C1 outp vbn wide\n", ("outp",), "vbn")


def test_line_admittance_of_a_lossy_capacitor():
    y = complex(1 / 10e3, W * 20e-12)
    z = 1 / y
    c, g = model_fit.line_admittance(z.real, z.imag)
    assert c == pytest.approx(20e-12, rel=1e-9)
    assert g == pytest.approx(1e-4, rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.line_admittance(z.real, -z.imag)
    with pytest.raises(ValueError):
        model_fit.line_admittance(0.0, 0.0)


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


# tone records of the block runs

def test_block_deck_drives_each_cell_at_its_swing_in_antiphase():
    deck = model_bench.blocks_deck("header.spice", "netlist.spice")
    quarter = model_bench.SWING_MVPP["gm_cell"] / 4000
    assert f"Vip_gm_cell inp_gm_cell mip_gm_cell dc 0 ac 0.5 sin(0 {quarter:g} 3e+07)" in deck
    assert f"Vin_gm_cell inn_gm_cell min_gm_cell dc 0 ac 0.5 180 sin(0 {-quarter:g} 3e+07)" in deck


def test_tone_columns_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "gm_tone.txt"
    path.write_text("".join(f"{k}e-9 {k} {k}e-9 {2 * k}\n" for k in range(12)))
    times, records = model_bench.read_columns(path, 2)
    assert times[3] == pytest.approx(3e-9)
    assert records[1][3] == pytest.approx(6)
    path.write_text("".join(f"{k}e-9 {k} {k}e-9\n" for k in range(12)))
    with pytest.raises(ValueError):
        model_bench.read_columns(path, 2)
    path.write_text("1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        model_bench.read_columns(path, 2)
