import pytest

from benches import decks, model_bench, wake_bench


def test_code_bits_least_significant_first():
    assert wake_bench.code_bits(7) == {"b0": 1, "b1": 1, "b2": 1, "b3": 0}
    assert wake_bench.code_bits(8) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1}
    assert wake_bench.code_bits(15.0) == {"b0": 1, "b1": 1, "b2": 1, "b3": 1}
    assert wake_bench.code_bits(0) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0}


def test_code_outside_the_trim_range_fails():
    for code in (-1, 16, 7.5):
        with pytest.raises(ValueError):
            wake_bench.code_bits(code)


# the search deck's log

def test_a_failed_search_measure_passes_and_others_fail():
    searched = "code 7: fc 2.9e7 Hz\nError: measure  flo  when(WHEN) : out of interval\nbest_code = 7\n"
    assert model_bench.check_log("wake_code", searched, 0, ("flo", "fhi")) == searched
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("wake_code", searched, 0)
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("wake_code", "Error: measure  g30  when(WHEN) : out of interval\n", 0,
                        ("flo", "fhi"))
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("wake_code", "doAnalyses: TRAN:  Timestep too small\n", 0, ("flo",))
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("wake_code", "best_code = 7\n", 1, ("flo",))


def test_command_exits_with_the_bench_status_and_fails_on_an_error(capsys):
    with pytest.raises(SystemExit) as done:
        decks.command("wake", lambda: 0)
    assert done.value.code == 0

    def broken():
        raise model_bench.SimulationError("wake: timestep too small")

    with pytest.raises(SystemExit) as failed:
        decks.command("wake", broken)
    assert failed.value.code == 1
    assert "timestep too small" in capsys.readouterr().err
