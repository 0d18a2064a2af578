import pytest

from scripts import plot_datasheet as plot

STEP = 1e-9


def hold_line(rise_us, fall_us=None, level=1.2, points=4000):
    """A hold line that rises at rise_us and, if given, falls again at fall_us."""
    times = [k * STEP for k in range(points)]
    values = []
    for t in times:
        high = t * 1e6 >= rise_us and (fall_us is None or t * 1e6 < fall_us)
        values.append(level if high else 0.0)
    return times, values


def test_holds_close_at_the_rise_after_en_falls():
    times, hold = hold_line(2.1)
    assert plot.holds_close(times, hold) == pytest.approx(2.1e-6, abs=2 * STEP)


def test_a_rise_before_en_falls_is_not_taken():
    times, hold = hold_line(0.5, fall_us=1.0)
    tail = [1.2 if t * 1e6 >= 2.5 else 0.0 for t in times]
    hold = [max(a, b) for a, b in zip(hold, tail)]
    assert plot.holds_close(times, hold) == pytest.approx(2.5e-6, abs=2 * STEP)


def test_a_falling_line_is_not_a_closing():
    times, hold = hold_line(0.0, fall_us=2.5)
    with pytest.raises(ValueError):
        plot.holds_close(times, hold)


def test_half_swing_is_the_threshold():
    times = [0.0, 2.0e-6, 2.1e-6, 2.2e-6]
    hold = [0.0, 0.0, 0.3, 1.2]
    # half of 1.2 V is crossed a third of the way from 2.1 to 2.2 us
    assert plot.holds_close(times, hold) == pytest.approx(2.1333e-6, rel=1e-3)
