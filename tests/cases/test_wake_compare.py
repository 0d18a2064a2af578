import math

import pytest

from benches import wake_compare

F = 30e6
STEP = 0.5e-9
LEVEL_1DB = 1 - 10 ** (-1 / 20)


def write_run(folder, wakes, stop, amplitude=0.05, vdd=1.2, log="run ok\n"):
    """A wake run folder: tone whose envelope rises as 1 - exp(-t/tau) after each enable."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for n in range(int(stop / STEP) + 1):
        t = n * STEP
        level, enable = 0.0, 0.0
        for rise, fall, tau in wakes:
            if rise <= t < fall:
                level = amplitude * (1 - math.exp(-(t - rise) / tau))
                enable = vdd
        value = level * math.sin(2 * math.pi * F * t)
        lines.append(f" {t:.6e} {value:.6e} {t:.6e} {enable:.6e}")
    (folder / "wake_out.txt").write_text("\n".join(lines) + "\n")
    (folder / wake_compare.DECK_LOG).write_text(log)
    return folder


def expected(tau):
    return tau * math.log(1 / LEVEL_1DB)


def product(tmp_path, tau=40e-9):
    return write_run(tmp_path / "product", [(200e-9, 1.7e-6, tau), (1.8e-6, 10, tau)], 3.3e-6)


def test_known_ratio(tmp_path):
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 400e-9)], 4.3e-6)
    result = wake_compare.compare(product(tmp_path), conventional, record=4e-6)
    assert not result["more_than"]
    assert expected(400e-9) <= result["conventional"] <= expected(400e-9) + 2 / F
    assert expected(40e-9) <= result["product"] <= expected(40e-9) + 2 / F
    assert result["ratio"] == pytest.approx(result["conventional"] / result["product"])
    # ten times the time constant, within a period or two at each end
    assert 6 < result["ratio"] < 11


def test_slower_conventional_is_twice_not_same(tmp_path):
    one = write_run(tmp_path / "one", [(200e-9, 10, 300e-9)], 4.3e-6)
    two = write_run(tmp_path / "two", [(200e-9, 10, 600e-9)], 4.3e-6)
    base = product(tmp_path)
    ratio_one = wake_compare.compare(base, one, record=4e-6)["ratio"]
    ratio_two = wake_compare.compare(base, two, record=4e-6)["ratio"]
    assert ratio_two / ratio_one == pytest.approx(2, rel=0.08)


def test_faster_conventional_reads_below_one(tmp_path):
    slow_product = product(tmp_path, tau=200e-9)
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 50e-9)], 4.3e-6)
    result = wake_compare.compare(slow_product, conventional, record=4e-6)
    assert result["ratio"] < 0.5


def test_worst_product_wake_in_both_orders(tmp_path):
    first_slow = write_run(tmp_path / "a", [(200e-9, 1.7e-6, 90e-9), (1.8e-6, 10, 30e-9)], 3.3e-6)
    first_fast = write_run(tmp_path / "b", [(200e-9, 1.7e-6, 30e-9), (1.8e-6, 10, 90e-9)], 3.3e-6)
    a = wake_compare.product_wake(first_slow)
    b = wake_compare.product_wake(first_fast)
    assert a[2] == pytest.approx(b[2], abs=2 / F)
    assert a[0] > b[0]
    assert expected(90e-9) <= a[2] <= expected(90e-9) + 2 / F


def test_wake_past_the_record_reads_more_than(tmp_path):
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 3e-6)], 4.3e-6)
    result = wake_compare.compare(product(tmp_path), conventional, record=4e-6)
    assert result["more_than"]
    # still outside at the end, so the bound is nearly the whole record
    assert 3.8e-6 < result["conventional"] <= 4.1e-6
    assert wake_compare.line("typical", result).count("more than") == 2


def test_settles_to_the_product_level_not_its_own(tmp_path):
    # 2 dB low at the end of its record: settled on its own terms, never on the product's
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 100e-9)], 4.3e-6,
                             amplitude=0.05 * 10 ** (-2 / 20))
    result = wake_compare.compare(product(tmp_path), conventional, record=4e-6)
    assert result["more_than"]


def test_short_record_fails(tmp_path):
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 100e-9)], 2e-6)
    with pytest.raises(ValueError, match="record ends"):
        wake_compare.compare(product(tmp_path), conventional, record=4e-6)


def test_missing_record_fails(tmp_path):
    (tmp_path / "conventional").mkdir()
    (tmp_path / "conventional" / wake_compare.DECK_LOG).write_text("run ok\n")
    with pytest.raises(FileNotFoundError):
        wake_compare.compare(product(tmp_path), tmp_path / "conventional", record=4e-6)


def test_garbled_record_fails(tmp_path):
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 100e-9)], 4.3e-6)
    path = conventional / "wake_out.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        wake_compare.compare(product(tmp_path), conventional, record=4e-6)


def test_transient_fallback_fails(tmp_path):
    conventional = write_run(tmp_path / "conventional", [(200e-9, 10, 100e-9)], 4.3e-6,
                             log="Transient op started\n")
    with pytest.raises(RuntimeError):
        wake_compare.compare(product(tmp_path), conventional, record=4e-6)


def test_bad_argument_fails():
    with pytest.raises(SystemExit):
        wake_compare.main(["typical:only_one"])
