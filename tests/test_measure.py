"""Tests of the waveform measurements."""

import numpy as np
import pytest

from atil import measure
from atil.measure import MeasureError

F = 2e6


def sine(amplitude, phase_deg, periods=4, offset=0.0, points=400):
    t = np.linspace(0, periods / F, periods * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * F * t + np.radians(phase_deg))


def test_fundamental_amplitude_and_phase():
    t, y = sine(0.2, 30.0, offset=0.5)
    amplitude, phase = measure.fundamental(t, y, 0, 4 / F)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert phase == pytest.approx(30.0, abs=0.1)


def test_fundamental_sign_of_phase():
    t, y = sine(1.0, -45.0)
    _, phase = measure.fundamental(t, y, 0, 4 / F)
    assert phase == pytest.approx(-45.0, abs=0.1)


def test_fundamental_of_square_wave():
    t = np.linspace(0, 4 / F, 40001)
    y = 0.3 * np.sign(np.sin(2 * np.pi * F * t))
    amplitude, _ = measure.fundamental(t, y, 0, 4 / F)
    assert amplitude == pytest.approx(4 / np.pi * 0.3, rel=2e-3)


def test_fundamental_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0, 4 / F], rng.uniform(0, 4 / F, 3000))))
    y = 0.05 * np.sin(2 * np.pi * F * t)
    amplitude, _ = measure.fundamental(t, y, 0, 4 / F)
    assert amplitude == pytest.approx(0.05, rel=1e-2)


def test_fundamental_rejects_part_period():
    t, y = sine(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.fundamental(t, y, 0, 3.5 / F)


def test_fundamental_rejects_window_outside_trace():
    t, y = sine(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.fundamental(t, y, 1 / F, 5 / F)


def test_fundamental_rejects_nan():
    t, y = sine(1.0, 0.0)
    y[10] = np.nan
    with pytest.raises(MeasureError):
        measure.fundamental(t, y, 0, 4 / F)


def test_duty_cycle_known():
    t = np.linspace(0, 6 / F, 60001)
    y = np.sin(2 * np.pi * F * t) + np.sin(np.radians(18))
    # above zero for 180 + 2*18 degrees of every 360
    duties = measure.duty_cycle(t, y, 0.5 / F, 4)
    assert duties == pytest.approx([60.0] * 4, abs=0.05)


def test_duty_cycle_sign():
    t = np.linspace(0, 6 / F, 60001)
    y = np.sin(2 * np.pi * F * t) - np.sin(np.radians(18))
    duties = measure.duty_cycle(t, y, 0.5 / F, 4)
    assert duties == pytest.approx([40.0] * 4, abs=0.05)


def test_duty_cycle_too_few_periods():
    t, y = sine(1.0, 0.0, periods=3)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, y, 0, 4)


def test_settle_time_exponential():
    t = np.linspace(0, 10e-6, 10001)
    y = 1 - np.exp(-t / 1e-6)
    settle = measure.settle_time(t, y, 1.0, 0.02, 0.0)
    assert settle == pytest.approx(1e-6 * np.log(50), rel=1e-3)


def test_settle_time_counts_from_start():
    t = np.linspace(0, 10e-6, 10001)
    y = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / 1e-6))
    settle = measure.settle_time(t, y, 1.0, 0.02, 2e-6)
    assert settle == pytest.approx(1e-6 * np.log(50), rel=1e-3)


def test_settle_time_from_above():
    t = np.linspace(0, 10e-6, 10001)
    y = 1 + np.exp(-t / 1e-6)
    assert measure.settle_time(t, y, 1.0, 0.02, 0.0) == pytest.approx(1e-6 * np.log(50), rel=1e-3)


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t * 1e6, 5.0, 0.1, 0.0)


def test_window_mean():
    t = np.linspace(0, 4e-6, 4001)
    y = 1e-3 + 2e-4 * np.sin(2 * np.pi * F * t)
    assert measure.window_mean(t, y, 1e-6, 3e-6) == pytest.approx(1e-3, rel=1e-4)


def test_worst_either_order():
    assert measure.worst([52.0, 47.0], 50.0) == (47.0, 1)
    assert measure.worst([47.0, 52.0], 50.0) == (47.0, 0)
    assert measure.worst([56.0, 47.0], 50.0) == (56.0, 0)


def test_worst_missing_value_fails():
    with pytest.raises(MeasureError):
        measure.worst([50.0, None], 50.0)
    with pytest.raises(MeasureError):
        measure.worst([], 50.0)


def test_phase_spread_wraps():
    assert measure.phase_spread([179.0, -179.0]) == pytest.approx(2.0)
    assert measure.phase_spread([-179.0, 179.0]) == pytest.approx(2.0)
    assert measure.phase_spread([10.0, 16.0, 12.0]) == pytest.approx(6.0)


def test_load_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = measure.load_wrdata(path, ["v(a)"])
    assert list(table["v(b)"]) == [2, 4, 6]


def test_load_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, ["v(c)"])
