import math

import numpy as np
import pytest

from vigilladder import waveform

LSB = 9.375e-3


def step(tau, start=1e-6, hold=31e-6, points=20001, rising=True):
    time = np.linspace(0, start + hold, points)
    low, high = -127.5 * LSB, 127.5 * LSB
    begin, final = (low, high) if rising else (high, low)
    value = np.where(time < start, begin, final + (begin - final) * np.exp(-(time - start) / tau))
    return time, value


def test_slow_exponential_reports_its_true_settling():
    # single pole of 0.85 us, full-scale step, 0.5 LSB band: 0.85 us * ln(510) = 5.299 us
    time, value = step(0.85e-6)
    settled = waveform.settling_time(time, value, 1e-6, 31e-6, 0.5 * LSB)
    assert settled == pytest.approx(0.85e-6 * math.log(510), abs=5e-9)
    assert round(settled * 1e6, 1) >= 5.3


def test_settling_scales_with_tau_and_counts_from_the_edge():
    time, value = step(0.425e-6, start=3e-6)
    assert waveform.settling_time(time, value, 3e-6, 33e-6, 0.5 * LSB) == pytest.approx(0.425e-6 * math.log(510), abs=5e-9)


def test_falling_step_settles_like_the_rising_one():
    time, value = step(0.5e-6, rising=False)
    assert waveform.settling_time(time, value, 1e-6, 31e-6, 0.5 * LSB) == pytest.approx(0.5e-6 * math.log(510), abs=5e-9)


def test_short_hold_is_refused():
    time, value = step(0.85e-6)
    with pytest.raises(ValueError):
        waveform.settling_time(time, value, 1e-6, 7e-6, 0.5 * LSB)


def test_output_still_moving_reports_nearly_the_whole_hold():
    time, value = step(10e-6)
    assert waveform.settling_time(time, value, 1e-6, 31e-6, 0.5 * LSB) > 25e-6


def test_rising_edges_skip_falling_ones():
    time = np.linspace(0, 9, 901)
    signal = np.where((time % 4) < 2, 0.0, 1.8)
    edges = waveform.rising_edges(time, signal, 0.9)
    assert edges == pytest.approx([2.0, 6.0], abs=0.011)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert waveform.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        waveform.window_mean(time, time, 0.5, 1.5)


def test_sinking_source_counts_zero_in_either_order():
    time = np.linspace(0, 2, 201)
    delivering = np.where(time < 1, 3e-6, 1e-6)
    sinking = np.full_like(time, -2e-6)
    windows = [(0.1, 0.9), (1.1, 1.9)]
    for currents in ([delivering, sinking], [sinking, delivering]):
        mean, per_window = waveform.delivered_current(time, currents, windows)
        assert per_window == pytest.approx([3e-6, 1e-6])
        assert mean == pytest.approx(2e-6)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) i(vdd)\n0 1 -1e-6\n1e-6 2 -2e-6\n")
    record = waveform.read_wrdata(good)
    assert record["v(a)"] == pytest.approx([1, 2]) and record["i(vdd)"] == pytest.approx([-1e-6, -2e-6])


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1\n1\n", "time v(a)\n1 1\n0 2\n", "time v(a)\n0 nan\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waveform.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        waveform.read_wrdata(tmp_path / "absent.txt")
