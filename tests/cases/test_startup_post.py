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


# ready against the settled output

def step(times, when, level=1.2):
    return [level if t >= when else 0.0 for t in times]


def por_run(stop, release, tau, ready_at, amplitude=0.05):
    """Reset released inside the ramp, a tone from then on that settles with tau, ready at ready_at."""
    times, _, supply = power_on(stop, tau)
    outputs = [amplitude * (1 - math.exp(-(t - release) / tau)) * math.sin(2 * math.pi * F * t)
               if t >= release else 0.0 for t in times]
    return times, outputs, supply, step(times, ready_at), step(times, release)


def test_power_on_margin_from_the_settling_after_reset():
    release = 1.4e-6
    times, outputs, supply, ready, reset = por_run(3.5e-6, release, 60e-9, 1.8e-6)
    settle, final, margin = startup_post.power_on(times, outputs, supply, ready, reset)
    assert final == pytest.approx(0.05, rel=0.01)
    assert settle <= 2 / F
    settled = release + expected(60e-9)
    assert 1.8e-6 - settled - 2 / F <= margin <= 1.8e-6 - settled


def test_power_on_ready_before_settling_is_negative():
    times, outputs, supply, ready, reset = por_run(3.5e-6, 1.4e-6, 200e-9, 1.5e-6)
    _, _, margin = startup_post.power_on(times, outputs, supply, ready, reset)
    assert margin < -200e-9


def test_power_on_without_ready_or_reset_fails():
    times, outputs, supply, ready, reset = por_run(3.5e-6, 1.4e-6, 60e-9, 1.8e-6)
    with pytest.raises(ValueError):
        startup_post.power_on(times, outputs, supply, [0.0] * len(times), reset)
    with pytest.raises(ValueError):
        startup_post.power_on(times, outputs, supply, ready, [0.0] * len(times))


def test_late_power_on_margin():
    times, outputs, _ = power_on(3.5e-6, 60e-9)
    enables = step(times, RAMP)
    wake, _, margin = startup_post.late_power_on(times, outputs, enables, step(times, 2.9e-6))
    assert expected(60e-9) <= wake <= expected(60e-9) + 2 / F
    assert margin == pytest.approx(2.9e-6 - RAMP - wake, abs=STEP)
    with pytest.raises(ValueError):
        startup_post.late_power_on(times, outputs, enables, [0.0] * len(times))


def write_columns(path, times, first, second):
    path.write_text("".join(f"{t:.6e} {a:.6e} {t:.6e} {b:.6e}\n"
                            for t, a, b in zip(times, first, second)))


def test_main_takes_the_worse_settling_and_margin_in_both_orders(tmp_path, capsys, monkeypatch):
    quick = por_run(3.5e-6, 1.4e-6, 40e-9, 2.9e-6)
    slow = por_run(3.5e-6, 2.2e-6, 120e-9, 2.6e-6)
    times, outputs, _ = power_on(3.5e-6, 60e-9)
    enables = step(times, RAMP)
    results = []
    for first, second in ((quick, slow), (slow, quick)):
        for name, run in (("startup_on", first), ("startup_reset", second)):
            times_run, outputs_run, supply, ready, reset = run
            write_columns(tmp_path / f"{name}.txt", times_run, outputs_run, supply)
            write_columns(tmp_path / f"{name}_ready.txt", times_run, ready, reset)
        write_columns(tmp_path / "startup_late.txt", times, outputs, enables)
        write_columns(tmp_path / "startup_late_ready.txt", times, step(times, 3.2e-6), enables)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        startup_post.main()
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                     if " = " in line)
        results.append((float(lines["startup_settle_us"]), float(lines["ready_margin_ns"])))
    assert results[0] == pytest.approx(results[1])
    settle, margin = results[0]
    assert settle * 1e-6 >= 2.2e-6 - RAMP + expected(120e-9) - 2 / F
    assert margin * 1e-9 <= 2.6e-6 - 2.2e-6 - expected(120e-9)
    assert margin * 1e-9 >= 2.6e-6 - 2.2e-6 - expected(120e-9) - 2 / F


def test_main_without_a_power_on_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        startup_post.main()


# supply dip with en high

DIP = 2.5e-6


def dip_run(tau, ready_fall, ready_rise, cut=2.6e-6, back=3.1e-6, stop=4.2e-6, amplitude=0.05):
    """Ramp to RAMP, a dip from DIP to 0.85 V and back by 3.1 us; the tone stops at cut and
    rises again with tau from back; ready high from 2.2 us to ready_fall and again from ready_rise."""
    times, _, supply = power_on(stop, tau)
    outputs, ready, good = [], [], []
    for index, t in enumerate(times):
        if t < cut:
            level = amplitude
        elif t < back:
            level = 0.0
        else:
            level = amplitude * (1 - math.exp(-(t - back) / tau))
        outputs.append(level * math.sin(2 * math.pi * F * t))
        if DIP <= t < DIP + 0.2e-6:
            supply[index] = 1.2 - 0.35 * (t - DIP) / 0.2e-6
        elif DIP + 0.2e-6 <= t < DIP + 0.4e-6:
            supply[index] = 0.85
        elif DIP + 0.4e-6 <= t < DIP + 0.6e-6:
            supply[index] = 0.85 + 0.35 * (t - DIP - 0.4e-6) / 0.2e-6
        ready.append(1.2 if 2.2e-6 <= t < ready_fall or t >= ready_rise else 0.0)
        good.append(1.2 if 1e-6 <= t < 2.55e-6 or t >= 3.05e-6 else 0.0)
    return times, outputs, supply, ready, good


def test_dip_start_found():
    times, _, supply, _, _ = dip_run(50e-9, 2.56e-6, 3.9e-6)
    assert startup_post.dip_start(times, supply) == pytest.approx(DIP, abs=2e-9)


def test_dip_margin_from_the_settling_after_the_supply_returns():
    for tau, ready_rise in ((50e-9, 3.9e-6), (100e-9, 3.6e-6)):
        times, outputs, supply, ready, good = dip_run(tau, 2.56e-6, ready_rise)
        margin, invalid, final, fall, good_rise, recovery = startup_post.dip(times, outputs, supply, ready, good)
        settled = 3.1e-6 + expected(tau)
        assert final == pytest.approx(0.05, rel=0.01)
        assert ready_rise - settled - 2 / F <= margin <= ready_rise - settled
        assert invalid == 0
        assert fall == pytest.approx(0.06e-6, abs=2e-9)
        assert good_rise == pytest.approx(0.55e-6, abs=2e-9)
        assert settled - 3.05e-6 <= recovery <= settled - 3.05e-6 + 2 / F


def test_dip_ready_before_settling_is_negative():
    times, outputs, supply, ready, good = dip_run(200e-9, 2.56e-6, 3.3e-6)
    margin, _, _, _, _, _ = startup_post.dip(times, outputs, supply, ready, good)
    assert margin < -200e-9


def test_dip_counts_ready_high_on_a_lost_output():
    # the tone stops at 2.6 us, and ready falls 100 ns or 250 ns later
    for late, expected_ns in ((2.7e-6, 100e-9), (2.85e-6, 250e-9)):
        times, outputs, supply, ready, good = dip_run(50e-9, late, 3.9e-6)
        _, invalid, _, _, _, _ = startup_post.dip(times, outputs, supply, ready, good)
        assert expected_ns - 1 / F <= invalid <= expected_ns + 1 / F


def test_dip_counts_ready_rising_too_early():
    times, outputs, supply, ready, good = dip_run(100e-9, 2.56e-6, 3.15e-6)
    _, invalid, _, _, _, _ = startup_post.dip(times, outputs, supply, ready, good)
    settled = 3.1e-6 + expected(100e-9)
    assert settled - 3.15e-6 - 1 / F <= invalid <= settled - 3.15e-6 + 2 / F


def test_dip_without_a_fall_of_ready_or_supply_good_fails():
    times, outputs, supply, ready, good = dip_run(50e-9, 2.56e-6, 3.9e-6)
    always = [1.2 if t >= 2.2e-6 else 0.0 for t in times]
    with pytest.raises(ValueError):
        startup_post.dip(times, outputs, supply, always, good)
    with pytest.raises(ValueError):
        startup_post.dip(times, outputs, supply, ready, [1.2] * len(times))
    with pytest.raises(ValueError):
        startup_post.dip(times, outputs, supply, [0.0] * len(times), good)


def test_dip_without_a_dip_fails():
    times, outputs, supply = power_on(3.5e-6, 50e-9)
    with pytest.raises(ValueError):
        startup_post.dip_start(times, supply)


def test_dip_main_prints_the_figures_and_fails_without_files(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        startup_post.dip_main()
    times, outputs, supply, ready, good = dip_run(50e-9, 2.56e-6, 3.9e-6)
    write_columns(tmp_path / "startup_dip.txt", times, outputs, supply)
    write_columns(tmp_path / "startup_dip_ready.txt", times, ready, good)
    startup_post.dip_main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    settled = 3.1e-6 + expected(50e-9)
    assert float(lines["ready_margin_dip_ns"]) * 1e-9 == pytest.approx(3.9e-6 - settled, abs=2 / F)
    assert float(lines["ready_invalid_dip_ns"]) == 0
    (tmp_path / "startup_dip_ready.txt").write_text("garbled\n")
    with pytest.raises(ValueError):
        startup_post.dip_main()
