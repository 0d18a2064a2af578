import pytest

from benches import wake_bench


def test_code_bits_least_significant_first():
    assert wake_bench.code_bits(7) == {"b0": 1, "b1": 1, "b2": 1, "b3": 0}
    assert wake_bench.code_bits(8) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1}
    assert wake_bench.code_bits(15.0) == {"b0": 1, "b1": 1, "b2": 1, "b3": 1}
    assert wake_bench.code_bits(0) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0}


def test_code_outside_the_trim_range_fails():
    for code in (-1, 16, 7.5):
        with pytest.raises(ValueError):
            wake_bench.code_bits(code)
