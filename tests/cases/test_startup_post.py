import math

import pytest

from benches import startup_post

F = 30e6
STEP = 0.1e-9
RAMP = 2e-6


def power_on(stop, tau, delay=0.0, amplitude=0.05, vdd=1.2):
    """Supply ramp to RAMP, then a tone whose envelope rises as 1 - exp(-t/tau) after RAMP + delay."""
    times, outputs, supply = [], [], []
    for n in range(int(stop / STEP) + 1):
        t = n * STEP
        start = RAMP + delay
        level = amplitude * (1 - math.exp(-(t - start) / tau)) if t >= start else 0.0
        times.append(t)
        outputs.append(level * math.sin(2 * math.pi * F * t))
        supply.append(vdd * min(t / RAMP, 1.0))
    return times, outputs, supply


def expected(tau, delay=0.0):
    return delay + tau * math.log(1 / (1 - 10 ** (-1 / 20)))


def test_ramp_end_found():
    times, _, supply = power_on(3e-6, 50e-9)
    assert startup_post.ramp_end(times, supply) == pytest.approx(RAMP, rel=0.002)


def test_settle_counts_from_the_end_of_the_ramp():
    times, outputs, supply = power_on(3.5e-6, 80e-9)
    settle, final = startup_post.settle_after_ramp(times, outputs, supply)
    assert final == pytest.approx(0.05, rel=0.01)
    assert expected(80e-9) <= settle <= expected(80e-9) + 2 / F


def test_late_start_of_the_tone_adds_its_delay():
    times, outputs, supply = power_on(4e-6, 40e-9, delay=500e-9)
    settle, _ = startup_post.settle_after_ramp(times, outputs, supply)
    assert expected(40e-9, 500e-9) <= settle <= expected(40e-9, 500e-9) + 2 / F


def test_no_supply_fails():
    times, outputs, _ = power_on(3e-6, 50e-9)
    with pytest.raises(ValueError):
        startup_post.ramp_end(times, [0.0] * len(times))


def test_two_enable_edges_fail():
    times, outputs, _ = power_on(3e-6, 50e-9)
    enables = [1.2 if (0.5e-6 < t < 1e-6 or t > 1.5e-6) else 0.0 for t in times]
    with pytest.raises(ValueError):
        startup_post.late_wake(times, outputs, enables)


def test_late_wake_from_the_enable_edge():
    times, outputs, _ = power_on(3.5e-6, 60e-9)
    enables = [1.2 if t >= RAMP else 0.0 for t in times]
    wake, _ = startup_post.late_wake(times, outputs, enables)
    assert expected(60e-9) <= wake <= expected(60e-9) + 2 / F
