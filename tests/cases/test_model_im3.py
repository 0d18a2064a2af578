import cmath
import math

import numpy
import pytest

from benches import model_bench, model_fit

TONES = (29e6, 31e6)
CENTRE = 2 * math.pi * 30e6


def excess(vd, vo, x21, q21, x12, q12):
    """The two products' phasors of the cross terms with these coefficients, per unit Gm."""
    out = []
    for side, frequency in enumerate(model_fit.tone_products(TONES)):
        upper = side == 1
        w = 2 * math.pi * frequency
        out.append((x21 + 1j * w * q21) * model_fit.triple_product(vd, vd, vo, upper)
                   + (x12 + 1j * w * q12) * model_fit.triple_product(vd, vo, vo, upper))
    return out


def use(vd, turn, coefficients):
    vo = [v * turn for v in vd]
    return vd, vo, excess(vd, vo, *coefficients)


def test_triple_product_of_a_cube():
    u = (0.1 * cmath.exp(0.3j), 0.05 * cmath.exp(-1.1j))
    lower = model_fit.triple_product(u, u, u)
    upper = model_fit.triple_product(u, u, u, upper=True)
    assert lower == pytest.approx(0.75 * u[0] ** 2 * u[1].conjugate())
    assert upper == pytest.approx(0.75 * u[1] ** 2 * u[0].conjugate())


def test_tone_products_and_tones_out_of_order():
    assert model_fit.tone_products(TONES) == (27e6, 33e6)
    with pytest.raises(ValueError):
        model_fit.tone_products((31e6, 29e6))


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_terms_recover_known_coefficients_of_either_sign(sign):
    known = (sign * 0.04, sign * 500e-12, -sign * 0.03, sign * 400e-12)
    vd = (0.09 * cmath.exp(-0.4j), 0.08 * cmath.exp(-0.9j))
    uses = [use(vd, 0.7 * cmath.exp(-1.75j), known), use(vd, 1.5 * cmath.exp(-1.4j), known),
            use(vd, 0.9 * cmath.exp(0.7j), known)]
    terms = model_fit.cross_terms(uses, TONES)
    for name, value in zip(("x21", "q21", "x12", "q12"), known):
        assert terms[name] == pytest.approx(value, rel=1e-3)
    assert terms["residual"] < 1e-6


def test_a_damping_use_is_met_with_the_smallest_terms():
    vd = (0.09 * cmath.exp(-0.4j), 0.085 * cmath.exp(-0.7j))
    only = use(vd, -1, (0.02, 30e-12, 0.0, 0.0))
    terms = model_fit.cross_terms([only], TONES)
    # vd^2 vo and vd vo^2 are one term here, so the fit splits it evenly with opposite signs
    assert terms["x21"] == pytest.approx(0.01, rel=1e-3)
    assert terms["x12"] == pytest.approx(-0.01, rel=1e-3)
    assert terms["residual"] < 1e-6


@pytest.mark.parametrize("heavy", [0, 1])
def test_cross_terms_follow_the_heavier_uses(heavy):
    sets = [(0.05, 300e-12, -0.02, -100e-12), (-0.03, -150e-12, 0.04, 200e-12)]
    vd = (0.1 * cmath.exp(0.4j), 0.09 * cmath.exp(-0.5j))
    uses = []
    for k, coefficients in enumerate(sets):
        weight = 1.0 if k == heavy else 1e-4
        for turn in (cmath.exp(1.2j), -0.8, 1.3 * cmath.exp(-2.0j)):
            uses.append((*use(vd, turn, coefficients), (weight, weight)))
    terms = model_fit.cross_terms(uses, TONES)
    for name, value in zip(("x21", "q21", "x12", "q12"), sets[heavy]):
        assert terms[name] == pytest.approx(value, rel=1e-2)


def test_cross_terms_refuse_a_negative_or_missing_weight():
    vd = (0.1, 0.1)
    with pytest.raises(ValueError):
        model_fit.cross_terms([(*use(vd, -1, (0.05, 0, 0, 0)), (1.0, -1.0))], TONES)
    with pytest.raises(ValueError):
        model_fit.cross_terms([(*use(vd, -1, (0.05, 0, 0, 0)), (1.0,))], TONES)


def test_cross_terms_fail_without_uses_or_with_garbled_phasors():
    with pytest.raises(ValueError):
        model_fit.cross_terms([], TONES)
    vd = (0.1, 0.1)
    with pytest.raises(ValueError):
        model_fit.cross_terms([(vd, (0.1, 0.1), (float("nan"), 0.0))], TONES)
    with pytest.raises(ValueError):
        model_fit.cross_terms([(vd, (0.1,), (0.0, 0.0))], TONES)
    with pytest.raises(ValueError):
        model_fit.cross_terms([((0, 0), (0, 0), (1e-6, 1e-6))], TONES)


def test_im3_error_sign_and_size():
    assert model_fit.im3_error_db(-66.0, -56.0) == pytest.approx(-10.0)
    assert model_fit.im3_error_db(-56.0, -66.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model_fit.im3_error_db(3.0, -56.0)
    with pytest.raises(ValueError):
        model_fit.im3_error_db(-56.0, float("nan"))


def test_sine_chain_puts_the_phasor_on_the_node():
    pair = [0.08 * cmath.exp(-2.0j), 0.05 * cmath.exp(0.6j)]
    lines = model_bench.sine_chain("x", "vcm", pair, TONES)
    times = numpy.linspace(0, 1e-6, 4001)
    sides = {"p": numpy.zeros_like(times), "n": numpy.zeros_like(times)}
    for line in lines:
        name, _, _, source = line.split(" ", 3)
        fields = source[len("sin("):-1].split()
        amplitude, frequency, degrees = float(fields[1]), float(fields[2]), float(fields[5])
        side = "p" if name.startswith("Vxp") else "n"
        phase = 2 * math.pi * frequency * times + math.radians(degrees)
        sides[side] += amplitude * numpy.sin(phase)
    wanted = sum((p * numpy.exp(2j * math.pi * f * times)).real for p, f in zip(pair, TONES))
    assert numpy.allclose(sides["p"] - sides["n"], wanted, atol=1e-6)
    assert numpy.allclose(sides["p"] + sides["n"], 0, atol=1e-12)


def test_node_phasors_turn_a_sine_response_and_need_every_node():
    figures = {"phasor.gain": 2.0}
    for node in model_bench.FILTER_NODES:
        for k in range(2):
            figures[f"phasor.{node}.tone{k}_re"] = 1.0
            figures[f"phasor.{node}.tone{k}_im"] = 0.0
    phasors, amplitude = model_bench.node_phasors(figures, TONES)
    assert amplitude == pytest.approx(10 ** (model_bench.TWO_TONE_LEVEL_DBV / 20) / 2)
    # a sine in phase with the source is -j in Re(x e^(jwt))
    assert phasors["b1n1"][0] == pytest.approx(-1j * amplitude)
    del figures["phasor.b2n2.tone1_im"]
    with pytest.raises(KeyError):
        model_bench.node_phasors(figures, TONES)


def use_phasors():
    return {node: [0.08 * cmath.exp(0.4j * k), 0.05 * cmath.exp(-0.7j * k)]
            for k, node in enumerate(model_bench.FILTER_NODES)}


def deck_elements(deck):
    return {line.split()[0]: line.split()[1:] for line in deck.splitlines()
            if line and line[0] in "VXNC"}


def test_use_deck_hangs_transistor_uses_on_their_node_centres():
    wiring = {"b1n1": 450e-15, "b1n2": 260e-15, "b2n1": 30e-15, "b2n2": 20e-15}
    deck = model_bench.use_deck("header.spice", "cells.spice", use_phasors(), "", TONES, wiring)
    elements = deck_elements(deck)

    # gb1 reads b1n2 and drives b1n1; its model twin hangs from vcm
    assert elements["Vi_tgb1p0"][1] == "c_b1n2"
    assert elements["Vo_tgb1n0"][1] == "c_b1n1"
    assert elements["Vi_mgb1p0"][1] == "vcm"
    assert elements["Vo_mgb1p0"][1] == "vcm"
    assert elements["Vi_tgi1p0"][1] == "vcm"

    # the loads of each transistor cell follow the CMFB of the node that it drives
    assert elements["Xtgb1"][4] == "fb_b1n1"
    assert elements["Xtgf1"][4] == "fb_b1n2"
    assert elements["Xb2n1_cm"][:4] == ["n_b2n1p", "n_b2n1n", "vcm", "fb_b2n1"]
    assert float(elements["Cwb1n1p"][2]) == pytest.approx(450e-15)
    assert float(elements["Cwb2n2n"][2]) == pytest.approx(20e-15)

    # the second feedback cell of biquad2 stands on the same sources without a record
    assert elements["Xtgb2_1"][:4] == ["i_tgb2p", "i_tgb2n", "o_tgb2p", "o_tgb2n"]
    assert "Xtgb2_2" not in elements
    assert deck.count("i(vop_") == len(model_bench.USES) * 2


def test_use_deck_needs_the_wiring_of_every_node():
    wiring = {"b1n1": 450e-15, "b1n2": 260e-15, "b2n1": 30e-15}
    with pytest.raises(KeyError):
        model_bench.use_deck("header.spice", "cells.spice", use_phasors(), "", TONES, wiring)


def test_two_tone_deck_takes_the_datasheet_deck_around_a_body():
    deck = model_bench.two_tone_deck("title", "BODY\n", "model")
    assert deck.startswith("title\n")
    assert "BODY\n" in deck and ".include benches/fixture.inc" not in deck
    assert "wrdata model_im3.txt" in deck and "> model_tones.txt" in deck
    assert f"settle={model_bench.TWO_TONE_SETTLE:g}" in deck.split(".control")[0]


def use_records(products_of):
    """A use deck's record: for every use, transistor and model output and input currents, each
    a sum of the two products with the phasors that products_of(use, column) gives."""
    lower, upper = model_fit.tone_products(TONES)
    times = numpy.arange(0, 1.2e-6, 0.05e-9)
    currents = []
    for use in model_bench.USES:
        for column in range(4):
            a, b = products_of(use, column)
            currents.append(list((a * numpy.exp(2j * math.pi * lower * times)
                                  + b * numpy.exp(2j * math.pi * upper * times)).real))
    return list(times), currents


def transfers(value):
    figures = {}
    for node in model_bench.FILTER_NODES:
        for side in range(2):
            figures[f"transfer.{node}.product{side}_re"] = value.real
            figures[f"transfer.{node}.product{side}_im"] = value.imag
    return figures


def test_summed_products_count_orientation_and_repeats():
    # 1 nA out of the transistor gb1 alone, which meets its node reversed, through 1 kohm
    def products_of(use, column):
        return (1e-9, 2e-9) if use == "gb1" and column in (0, 2) else (0, 0)
    summed = model_bench.summed_products(transfers(1000 + 0j), use_records(products_of), TONES,
                                         tone_db=0)
    assert summed["transistors"][0] == pytest.approx(20 * math.log10(1e-6), abs=0.01)
    assert summed["transistors"][1] == pytest.approx(20 * math.log10(2e-6), abs=0.01)

    # gb2 stands twice in biquad2, and its reversed output cancels its own input's product
    def repeated(use, column):
        if use != "gb2":
            return (0, 0)
        return {0: (1e-9, 1e-9), 1: (3e-9, 3e-9), 2: (1e-9, 1e-9)}.get(column, (0, 0))
    summed = model_bench.summed_products(transfers(1000 + 0j), use_records(repeated), TONES,
                                         tone_db=0)
    assert summed["transistors"][0] == pytest.approx(20 * math.log10(2 * 2e-6), abs=0.01)
    assert summed["model"][0] == pytest.approx(20 * math.log10(2 * 1e-6), abs=0.01)


def test_summed_products_of_a_silent_record_fail():
    with pytest.raises(ValueError):
        model_bench.summed_products(transfers(1000 + 0j), use_records(lambda use, column: (0, 0)),
                                    TONES)


def test_summed_products_need_every_transfer():
    figures = transfers(1000 + 0j)
    del figures["transfer.b2n2.product1_im"]
    with pytest.raises(KeyError):
        model_bench.summed_products(figures, use_records(lambda use, column: (1e-9, 1e-9)),
                                    TONES)


def test_fit_cross_takes_the_transistors_excess_over_the_model():
    known = (0.05, 300e-12, -0.02, -100e-12)
    phasors = {node: [0.1 * cmath.exp(-0.3j * k), 0.09 * cmath.exp(-0.3j * k - 0.2j)]
               for k, node in enumerate(model_bench.FILTER_NODES)}
    cells = {cell: {"gm": 1e-3} for cell, *_ in model_bench.USES.values()}

    def products_of(use, column):
        cell, source, node, sign = model_bench.USES[use]
        if column != 0:
            return (0, 0)
        vo = [sign * v for v in phasors[node]]
        lower, upper = excess(phasors[source], vo, *known)
        return (1e-3 * lower, 1e-3 * upper)
    model_bench.fit_cross(cells, phasors, use_records(products_of), TONES,
                          transfers(1000 + 0j))
    # gm_cell has three uses with different phases, so the terms are fixed by them
    for name, value in zip(("x21", "q21", "x12", "q12"), known):
        assert cells["gm_cell"][name] == pytest.approx(value, rel=2e-2)


def test_model_fixture_takes_the_corner_and_tight_tolerances():
    header = (".lib /somewhere/cornerMOSlv.lib mos_tt\n.option seed=1 method=gear reltol=1e-4\n"
              ".temp 27\n.param vdd=1.2\n")
    text = model_bench.model_fixture(header)
    lines = text.splitlines()
    assert model_bench.MODEL_OPTIONS in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines
    assert not any(line.startswith((".lib", ".include")) for line in lines)
    assert "reltol=1e-4" not in text
    assert " bpf_model" in text and " bpf\n" not in text
