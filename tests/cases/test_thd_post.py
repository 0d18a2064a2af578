import math

import pytest

from benches import thd_post


def tone(amplitudes, f=30e6, periods=14, step=0.05e-9, offset=0.0):
    count = int(periods / f / step)
    times = [n * step for n in range(count + 1)]
    values = [offset + sum(a * math.sin(2 * math.pi * f * (k + 1) * t + 0.3 * k)
                           for k, a in enumerate(amplitudes)) for t in times]
    return times, values


def test_pure_tone_has_no_distortion():
    times, values = tone([0.1])
    thd, swing = thd_post.thd(times, values)
    assert thd < 0.01
    assert swing == pytest.approx(0.2, rel=1e-3)


def test_known_third_harmonic():
    times, values = tone([0.1, 0.0, 0.002])
    thd, _ = thd_post.thd(times, values)
    assert thd == pytest.approx(2.0, rel=0.01)


def test_second_and_third_add_in_power():
    times, values = tone([0.1, 0.003, 0.004], offset=0.05)
    thd, _ = thd_post.thd(times, values)
    assert thd == pytest.approx(5.0, rel=0.01)


def test_waveform_file_round_trip(tmp_path):
    times, values = tone([0.1, 0.001])
    path = tmp_path / "thd_out.txt"
    path.write_text("".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(times, values)))
    got_times, got_values = thd_post.read_waveform(path)
    thd, _ = thd_post.thd(got_times, got_values)
    assert thd == pytest.approx(1.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        thd_post.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "thd_out.txt"
    path.write_text("1.0e-9 0.1\nnot a number here\n")
    with pytest.raises(ValueError):
        thd_post.read_waveform(path)


def test_short_record_fails():
    times, values = tone([0.1], periods=5)
    with pytest.raises(ValueError):
        thd_post.thd(times, values)
