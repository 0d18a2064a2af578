import math

import pytest

from benches import wake_post

F = 30e6
STEP = 0.1e-9


def record(wakes, stop, tau=50e-9, amplitude=0.05, vdd=1.2):
    """Tone whose envelope rises as 1 - exp(-t/tau) after each wake; enable from the list."""
    count = int(stop / STEP)
    times, outputs, enables = [], [], []
    for n in range(count + 1):
        t = n * STEP
        level, enable = 0.0, 0.0
        for rise, fall, time_constant in wakes:
            if rise <= t < fall:
                level = amplitude * (1 - math.exp(-(t - rise) / time_constant))
                enable = vdd
        times.append(t)
        outputs.append(level * math.sin(2 * math.pi * F * t))
        enables.append(enable)
    return times, outputs, enables


def expected(tau):
    # 1 dB below final is a level of 0.891, reached at tau ln(1/0.109), rounded up to a period
    t = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    return t


def test_single_wake_time():
    times, outputs, enables = record([(200e-9, 10, 50e-9)], 1.5e-6)
    (wake, final), = wake_post.wake_times(times, outputs, enables)
    assert final == pytest.approx(0.05, rel=0.01)
    assert expected(50e-9) <= wake <= expected(50e-9) + 2 / F


def test_slower_wake_is_longer_not_halved_or_doubled():
    times, outputs, enables = record([(200e-9, 10, 100e-9)], 2e-6)
    (wake, _), = wake_post.wake_times(times, outputs, enables)
    assert expected(100e-9) <= wake <= expected(100e-9) + 2 / F


def test_worst_of_several_wakes_in_both_orders():
    slow_first = record([(200e-9, 1.7e-6, 120e-9), (1.8e-6, 10, 30e-9)], 3.3e-6)
    fast_first = record([(200e-9, 1.7e-6, 30e-9), (1.8e-6, 10, 120e-9)], 3.3e-6)
    a = [w for w, _ in wake_post.wake_times(*slow_first)]
    b = [w for w, _ in wake_post.wake_times(*fast_first)]
    assert a[0] > a[1] and b[1] > b[0]
    assert max(a) == pytest.approx(max(b), abs=2 / F)
    assert expected(120e-9) <= max(a) <= expected(120e-9) + 2 / F


def test_falling_edge_is_not_a_wake():
    times, outputs, enables = record([(200e-9, 1.2e-6, 40e-9)], 1.5e-6)
    rising, falling = wake_post.edges(times, enables)
    assert len(rising) == 1 and len(falling) == 1
    assert rising[0] == pytest.approx(200e-9, abs=STEP)
    assert falling[0] == pytest.approx(1.2e-6, abs=STEP)


def test_no_enable_fails():
    times, outputs, enables = record([], 1e-6)
    with pytest.raises(ValueError):
        wake_post.wake_times(times, outputs, enables)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake_out.txt"
    path.write_text("0 0.1 0 0\n1e-9 0.2\n")
    with pytest.raises(ValueError):
        wake_post.read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wake_post.read_columns(tmp_path / "absent.txt")


def test_transient_fallback_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Transient op started\n")
    with pytest.raises(RuntimeError):
        wake_post.check_log(log)
    log.write_text("Doing analysis at TEMP = 27\n")
    wake_post.check_log(log)
    with pytest.raises(FileNotFoundError):
        wake_post.check_log(tmp_path / "absent.log")


# ready against the settled output

def ready_trace(times, rises, falls=(), vdd=1.2):
    """ready high from each rise to the next fall."""
    events = sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls])
    values = []
    for t in times:
        level = 0.0
        for when, value in events:
            if when <= t:
                level = value
        values.append(level)
    return values


def test_ready_margin_from_the_settling_instant():
    times, outputs, enables = record([(200e-9, 10, 50e-9)], 1.5e-6)
    records = wake_post.wake_records(times, outputs, enables)
    ready = ready_trace(times, [900e-9])
    margin, = wake_post.ready_margins(records, times, ready, 0.6)
    settled = 200e-9 + records[0][2]
    assert margin == pytest.approx(900e-9 - settled, abs=STEP)
    assert 900e-9 - 200e-9 - expected(50e-9) - 2 / F <= margin <= 900e-9 - 200e-9 - expected(50e-9)


def test_ready_before_the_settling_is_a_negative_margin():
    times, outputs, enables = record([(200e-9, 10, 100e-9)], 2e-6)
    records = wake_post.wake_records(times, outputs, enables)
    margin, = wake_post.ready_margins(records, times, ready_trace(times, [300e-9]), 0.6)
    assert margin < -100e-9


def test_worst_margin_of_several_wakes_in_both_orders():
    wakes = [(200e-9, 1.7e-6, 40e-9), (1.8e-6, 10, 40e-9)]
    times, outputs, enables = record(wakes, 3.3e-6)
    records = wake_post.wake_records(times, outputs, enables)
    early_first = ready_trace(times, [500e-9, 2.6e-6], [1.75e-6])
    early_second = ready_trace(times, [1.0e-6, 2.1e-6], [1.75e-6])
    a = wake_post.ready_margins(records, times, early_first, 0.6)
    b = wake_post.ready_margins(records, times, early_second, 0.6)
    assert a[0] < a[1] and b[1] < b[0]
    assert min(a) == pytest.approx(min(b), abs=2 / F)


def test_missing_ready_rise_fails():
    times, outputs, enables = record([(200e-9, 1.2e-6, 40e-9)], 1.5e-6)
    records = wake_post.wake_records(times, outputs, enables)
    with pytest.raises(ValueError):
        wake_post.ready_margins(records, times, [0.0] * len(times), 0.6)
    stuck_high = [1.2] * len(times)
    with pytest.raises(ValueError):
        wake_post.ready_margins(records, times, stuck_high, 0.6)


def test_ready_rise_after_the_wake_interval_does_not_count():
    wakes = [(200e-9, 1.2e-6, 40e-9), (1.3e-6, 10, 40e-9)]
    times, outputs, enables = record(wakes, 2.8e-6)
    records = wake_post.wake_records(times, outputs, enables)
    ready = ready_trace(times, [2.0e-6])
    with pytest.raises(ValueError):
        wake_post.ready_margins(records, times, ready, 0.6)


def write_columns(path, times, first, second):
    path.write_text("".join(f"{t:.6e} {a:.6e} {t:.6e} {b:.6e}\n"
                            for t, a, b in zip(times, first, second)))


def test_report_prints_the_figures(tmp_path, capsys):
    times, outputs, enables = record([(200e-9, 1.7e-6, 40e-9), (1.8e-6, 10, 60e-9)], 3.3e-6)
    write_columns(tmp_path / "wake_out.txt", times, outputs, enables)
    write_columns(tmp_path / "wake_ready.txt", times, ready_trace(times, [800e-9, 2.5e-6], [1.75e-6]),
                  enables)
    wake_post.report(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert expected(60e-9) <= float(lines["wake_ns"]) * 1e-9 <= expected(60e-9) + 2 / F
    assert float(lines["ready_margin_ns"]) == pytest.approx(
        (800e-9 - 200e-9 - expected(40e-9)) * 1e9, abs=2e9 / F)


def test_report_without_the_ready_file_fails(tmp_path):
    times, outputs, enables = record([(200e-9, 10, 40e-9)], 1.5e-6)
    write_columns(tmp_path / "wake_out.txt", times, outputs, enables)
    with pytest.raises(FileNotFoundError):
        wake_post.report(tmp_path)
