import math

import pytest

from design import filter_design as fd

# pole pairs in Hz and capacitors at Gm = 1 mS, Bozomitu and Cehan, Tables 1 and 2
PAPER_POLES_HZ = [(-6.244e6, 21.273e6), (-11.433e6, 38.95e6)]
PAPER_CAPS_PF = [12.7, 4.0, 7.0, 2.2]


def test_pole_pairs_match_the_paper():
    for (alpha, beta), (alpha_hz, beta_hz) in zip(fd.butterworth_bandpass_poles(), PAPER_POLES_HZ):
        assert alpha / (2 * math.pi) == pytest.approx(alpha_hz, rel=2e-3)
        assert beta / (2 * math.pi) == pytest.approx(beta_hz, rel=2e-3)


def test_capacitors_at_one_millisiemens():
    caps = [c * 1e12 for pair in fd.design_capacitors(1e-3) for c in pair]
    for got, want in zip(caps, PAPER_CAPS_PF):
        assert got == pytest.approx(want, rel=0.02)


def test_capacitors_from_paper_poles_directly():
    caps = []
    for alpha_hz, beta_hz in PAPER_POLES_HZ:
        caps += fd.poles_to_capacitors(2 * math.pi * alpha_hz, 2 * math.pi * beta_hz, 1e-3)
    for got, want in zip(caps, PAPER_CAPS_PF):
        assert got * 1e12 == pytest.approx(want, rel=0.02)


def test_capacitors_scale_with_gm():
    alpha, beta = fd.butterworth_bandpass_poles()[0]
    c1, c2 = fd.poles_to_capacitors(alpha, beta, 2e-3)
    assert c1 * 1e12 == pytest.approx(2 * 12.7, rel=0.02)
    assert c2 * 1e12 == pytest.approx(2 * 4.0, rel=0.02)


def test_swapped_alpha_and_beta_is_refused_or_wrong():
    alpha, beta = fd.butterworth_bandpass_poles()[0]
    with pytest.raises(ValueError):
        fd.poles_to_capacitors(beta, alpha)
    c1, c2 = fd.poles_to_capacitors(-beta, -alpha)
    assert abs(c1 * 1e12 - 12.7) > 1.0
    assert abs(c2 * 1e12 - 4.0) > 0.5


def test_lossless_design_is_butterworth_at_30_mhz():
    design = fd.design_filter([(0, 0), (0, 0)])
    assert design["biquads"][0]["g_in"] == pytest.approx(1.59e-3, rel=0.01)
    assert abs(fd.filter_response(30e6, design)) == pytest.approx(1.0, rel=1e-6)
    low, high, centre = fd.band_edges(design)
    assert low == pytest.approx(20e6, rel=0.005)
    assert high == pytest.approx(45e6, rel=0.005)
    assert centre == pytest.approx(30e6, rel=0.005)


def test_damping_cell_carries_node_losses():
    # 60 uS on node 1 and 40 uS on node 2 of biquad1, C1/C2 = 3.15
    c1, c2 = fd.design_capacitors()[0]
    g_damp = fd.damping_conductance(c1, c2, 60e-6, 40e-6)
    assert g_damp == pytest.approx(1e-3 - 60e-6 - (c1 / c2) * 40e-6, rel=1e-9)
    assert g_damp == pytest.approx(0.814e-3, rel=0.01)
    # losses on node 2 count C1/C2 times those on node 1
    assert fd.damping_conductance(c1, c2, 0, 40e-6) < fd.damping_conductance(c1, c2, 40e-6, 0)


def test_lossy_design_keeps_passband_and_gain():
    losses = [(120e-6, 50e-6), (170e-6, 30e-6)]
    design = fd.design_filter(losses)
    assert abs(fd.filter_response(30e6, design)) == pytest.approx(1.0, rel=1e-6)
    low, high, centre = fd.band_edges(design)
    assert centre == pytest.approx(30e6, rel=0.03)
    assert high - low == pytest.approx(25e6, rel=0.05)
    # losses need a larger input cell than the lossless one
    assert design["biquads"][0]["g_in"] > fd.design_filter([(0, 0), (0, 0)])["biquads"][0]["g_in"]


def test_uncorrected_losses_would_cost_gain():
    losses = [(120e-6, 50e-6), (170e-6, 30e-6)]
    design = fd.design_filter(losses)
    for stage in design["biquads"]:
        stage["g_damp"] = 1e-3
    assert 20 * math.log10(abs(fd.filter_response(30e6, design))) < -1.0


def test_excess_losses_are_refused():
    c1, c2 = fd.design_capacitors()[0]
    with pytest.raises(ValueError):
        fd.damping_conductance(c1, c2, 500e-6, 200e-6)


def test_trim_range_and_nominal_code():
    assert fd.trim_scale(0) == pytest.approx(0.80)
    assert fd.trim_scale(15) == pytest.approx(1.25)
    assert fd.trim_scale(fd.NOMINAL_CODE) == pytest.approx(1.01)
    fixed, units = fd.capacitor_bank(10e-12, 0.5e-12)
    assert fixed == pytest.approx(7.5e-12)
    assert units == pytest.approx([0.3e-12, 0.6e-12, 1.2e-12, 2.4e-12])
    with pytest.raises(ValueError):
        fd.capacitor_bank(2e-12, 1.7e-12)


def test_input_cells_count_their_current_on_the_nodes():
    loads = {"g_out_unit_us": 100, "c_out_unit_ff": 100, "c_in_unit_ff": 0,
             "g_other_us": dict.fromkeys(("b1n1", "b1n2", "b2n1", "b2n2"), 0),
             "c_other_ff": dict.fromkeys(("b1n1", "b1n2", "b2n1", "b2n2"), 0)}
    g, c = fd.node_loads(loads, 1.2e-3, 0, 0)
    units = 1.2 / fd.INPUT_GM_PER_UNIT
    # node 1 of biquad1: the input cell and the feedback cell
    assert c["b1n1"] == pytest.approx((units + 1) * 100e-15)
    assert g["b1n1"] == pytest.approx((units * fd.INPUT_GO_PER_UNIT + 1) * 100e-6)
    assert g["b1n2"] == pytest.approx(100e-6)


def test_calibrated_input_scale_is_in_units_of_current():
    design = fd.design_filter([(0, 0), (0, 0)])
    calibration = {"capacitors": {"cap_scale": 1.0, "fc_nominal_mhz": 30.0},
                   "input_cells": {"gm_in": 2.0, "gain_db": 1.0, "target_gain_db": 1.0}}
    _, g_in_scale = fd.calibrate(design, calibration)
    scale = design["biquads"][0]["g_in"] * g_in_scale / fd.GM / fd.INPUT_GM_PER_UNIT
    assert scale == pytest.approx(2.0)
    # 2 dB short of the target asks for 1 dB more in each input cell
    calibration["input_cells"]["gain_db"] = -1.0
    _, g_in_scale = fd.calibrate(design, calibration)
    scale = design["biquads"][0]["g_in"] * g_in_scale / fd.GM / fd.INPUT_GM_PER_UNIT
    assert scale == pytest.approx(2.0 * 10 ** (1 / 20))
