import pytest

from benches import decks, model_bench, powerdown_bench


# figures

def test_figure_read_once():
    log = "holds closed 2.09e-06 s\nidd_filter_ua = 2.97\nhold_error_mv = 12.5\n"
    assert decks.figure(log, "idd_filter_ua") == 2.97
    assert decks.figure(log, "hold_error_mv") == 12.5


def test_missing_repeated_or_garbled_figure_fails():
    with pytest.raises(model_bench.SimulationError):
        decks.figure("hold_error_mv = 12.5\n", "idd_filter_ua")
    with pytest.raises(model_bench.SimulationError):
        decks.figure("idd_filter_ua = 1\nidd_filter_ua = 2\n", "idd_filter_ua")
    with pytest.raises(model_bench.SimulationError):
        decks.figure("idd_filter_ua = nan\n", "idd_filter_ua")
    with pytest.raises(ValueError):
        decks.figure("idd_filter_ua = 2.9.7\n", "idd_filter_ua")


# the sum over both supplies

def test_total_is_the_sum_of_both_supplies():
    assert powerdown_bench.total_current(3.03, 1.31) == pytest.approx(4.34)
    assert powerdown_bench.total_current(1.31, 3.03) == pytest.approx(4.34)


def test_a_sourcing_supply_is_a_sign_error():
    with pytest.raises(ValueError):
        powerdown_bench.total_current(3.03, -1.31)
    with pytest.raises(ValueError):
        powerdown_bench.total_current(-3.03, 1.31)


# deck composition

def test_compose_drops_netlist_cells_and_inlines_bench_files(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include cells/biquad1.spice\n.include cells/biquad2.spice\n"
                    ".include benches/controller.inc\nVdd vdd 0 1\n")
    text = decks.compose(deck, "/h.spice", "/n.spice", {"biquad1", "drivers"})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert not any("biquad1.spice" in line for line in lines)
    assert f".include {decks.ROOT / 'cells/biquad2.spice'}" in lines
    assert any(line.startswith("Actrl ") for line in lines)
    assert "$ROOT" not in text
    assert str(decks.ROOT / "build/logic/wake_ctrl_cosim.vvp") in text
    assert lines[-1] == "Vdd vdd 0 1"


# the controller's run must have woken and slept

def test_controller_that_woke_and_slept_passes():
    powerdown_bench.controller_asleep(1.31, 0.002, 1.32)


def test_controller_that_never_woke_or_stayed_awake_fails():
    with pytest.raises(ValueError):
        powerdown_bench.controller_asleep(0.01, 0.002, 1.32)
    with pytest.raises(ValueError):
        powerdown_bench.controller_asleep(1.31, 1.30, 1.32)
    with pytest.raises(ValueError):
        powerdown_bench.controller_asleep(0.002, 1.31, 1.32)


# the worse controller state

def test_controller_counts_the_worse_state_in_both_orders():
    assert powerdown_bench.controller_current(1.46, 1.52) == 1.52
    assert powerdown_bench.controller_current(1.52, 1.46) == 1.52


def test_a_sourcing_controller_fails():
    with pytest.raises(ValueError):
        powerdown_bench.controller_current(-1.46, 1.52)
    with pytest.raises(ValueError):
        powerdown_bench.controller_current(1.46, -1.52)


def test_outputs_up_with_reset_held_fail():
    powerdown_bench.controller_held(0.001, 0.002, 1.32)
    with pytest.raises(ValueError):
        powerdown_bench.controller_held(1.3, 0.002, 1.32)
    with pytest.raises(ValueError):
        powerdown_bench.controller_held(0.001, 1.3, 1.32)


# parameters set in a composed deck

def test_set_params_replaces_each_value_once():
    text = "title\n.param amp=0.1 b0=1 b1=1 b2=1 b3=0 rst=20n\n.param period=31.25n\nRb0 a b 1k\n"
    out = decks.set_params(text, {"b0": 1, "b1": 0, "b2": 0, "b3": 1})
    assert ".param amp=0.1 b0=1 b1=0 b2=0 b3=1 rst=20n" in out.splitlines()
    assert "Rb0 a b 1k" in out.splitlines()


def test_set_params_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        decks.set_params("title\n.param amp=0.1\n", {"b0": 1})
    with pytest.raises(ValueError):
        decks.set_params("title\n.param b0=1\n.param b0=0\n", {"b0": 1})
