"""Tests of the level readings and the settling comparison."""

import os
import sys

import numpy as np
import pytest

from atil import measure, spice, trim
from atil.measure import MeasureError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import rssi_long  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SENSE, VREF = "v(xdut.xrssi.sense)", "v(xdut.xrssi.vref)"


def case(name, columns=("time", "v(rssi)")):
    return measure.load_wrdata(os.path.join(CASES, name), list(columns))


def settling(levels, tau, length, points=200001):
    """Exponential settling onto each level, from the level before it."""
    t = np.linspace(0, len(levels) * length, points)
    step = np.minimum((t // length).astype(int), len(levels) - 1)
    previous = np.where(step > 0, np.array(levels)[np.maximum(step - 1, 0)], 0.1)
    target = np.array(levels)[step]
    return t, target + (previous - target) * np.exp(-(t - step * length) / tau)


def tail(step, cut, tau):
    """Mean of step exp(-t/tau) over the 1 us before cut."""
    return step * tau / 1e-6 * (np.exp(-(cut - 1e-6) / tau) - np.exp(-cut / tau))


def test_level_means_known_answer():
    table = case("rssi_levels.txt")
    print("settle: level means of a written two-level run")
    means = measure.level_means(table["time"], table["v(rssi)"], [2e-6, 5e-6], 1e-6)
    assert means == pytest.approx([0.40, 0.65], abs=1e-9)


def test_level_means_other_width():
    table = case("rssi_levels.txt")
    means = measure.level_means(table["time"], table["v(rssi)"], [5e-6], 0.5e-6)
    assert means == pytest.approx([0.675], abs=1e-9)


def test_level_offsets_sign():
    table = case("rssi_levels.txt", ("time", SENSE, VREF))
    offsets = measure.level_offsets(table["time"], table[SENSE], table[VREF], [2e-6, 5e-6], 1e-6)
    assert offsets == pytest.approx([0.002, -0.003], abs=1e-9)
    swapped = measure.level_offsets(table["time"], table[VREF], table[SENSE], [2e-6, 5e-6], 1e-6)
    assert swapped == pytest.approx([-0.002, 0.003], abs=1e-9)


def test_level_means_need_a_level():
    table = case("rssi_levels.txt")
    with pytest.raises(MeasureError):
        measure.level_means(table["time"], table["v(rssi)"], [], 1e-6)


def test_level_past_the_run_fails():
    table = case("rssi_levels.txt")
    with pytest.raises(MeasureError):
        measure.level_means(table["time"], table["v(rssi)"], [2e-6, 6e-6], 1e-6)


def test_offsets_need_equal_traces():
    table = case("rssi_levels.txt", ("time", SENSE, VREF))
    with pytest.raises(MeasureError):
        measure.level_offsets(table["time"], table[SENSE], table[VREF][:-1], [2e-6], 1e-6)


def test_garbled_and_missing_columns_fail():
    with pytest.raises(MeasureError):
        case("rssi_levels_garbled.txt")
    with pytest.raises(MeasureError):
        case("rssi_levels_no_sense.txt", ("time", SENSE, VREF))
    with pytest.raises(MeasureError):
        case("no_such_run.txt")


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([0.002, -0.003]) == pytest.approx(0.003)
    assert measure.largest_magnitude([-0.003, 0.002]) == pytest.approx(0.003)
    assert measure.largest_magnitude([0.004, -0.001]) == pytest.approx(0.004)
    assert measure.largest_magnitude([-0.001, 0.004]) == pytest.approx(0.004)


def test_largest_magnitude_rejects_missing_values():
    with pytest.raises(MeasureError):
        measure.largest_magnitude([])
    with pytest.raises(MeasureError):
        measure.largest_magnitude([0.001, float("nan")])
    with pytest.raises(MeasureError):
        measure.largest_magnitude([None, 0.001])


def test_settle_differences_known_answer():
    table = case("rssi_long_levels.txt")
    print("settle: short against long readings of a written run")
    differences = measure.settle_differences(table["time"], table["v(rssi)"], [0.0, 6e-6],
                                             [3e-6, 3e-6], [6e-6, 6e-6], 1e-6)
    assert differences == pytest.approx([-0.010, 0.005], abs=1e-9)


def test_settle_differences_of_exponentials():
    tau, length = 1e-6, 20e-6
    t, y = settling([0.35, 0.65], tau, length)
    differences = measure.settle_differences(t, y, [0.0, length], [4e-6, 5e-6], [length, length])
    assert differences[0] == pytest.approx(tail(0.1 - 0.35, 4e-6, tau), rel=1e-3)
    assert differences[1] == pytest.approx(tail(0.35 - 0.65, 5e-6, tau), rel=1e-3)
    assert differences[0] < 0 and differences[1] < 0


def test_settle_differences_reject_bad_lengths():
    table = case("rssi_long_levels.txt")
    time, rssi = table["time"], table["v(rssi)"]
    with pytest.raises(MeasureError):
        measure.settle_differences(time, rssi, [0.0, 6e-6], [3e-6], [6e-6, 6e-6])
    with pytest.raises(MeasureError):
        measure.settle_differences(time, rssi, [0.0], [7e-6], [6e-6])
    with pytest.raises(MeasureError):
        measure.settle_differences(time, rssi, [0.0], [0.5e-6], [6e-6])


def test_long_bench_compare(monkeypatch):
    monkeypatch.setattr(rssi_long, "LONG_LEVEL_S", 6e-6)
    monkeypatch.setattr(rssi_long, "TAIL_S", 2e-6)
    table = case("rssi_long_levels.txt")
    print("settle: the long bench's comparison on a written run")
    differences, tails = rssi_long.compare(table["time"], table["v(rssi)"], (3e-6, 3e-6))
    assert differences == pytest.approx([-0.010, 0.005], abs=1e-9)

    # readings 2 us before each long level's end: 0.52 and 0.43
    assert tails == pytest.approx([0.0, -0.005], abs=1e-9)


def test_long_bench_compare_with_offset(monkeypatch):
    monkeypatch.setattr(rssi_long, "LONG_LEVEL_S", 20e-6)
    tau = 0.8e-6
    t, y = settling([0.5, 0.3], tau, 20e-6)
    time, rssi = np.concatenate(([0.0], t + 4e-6)), np.concatenate(([0.1], y))
    differences, tails = rssi_long.compare(time, rssi, (5e-6, 6e-6), 4e-6)
    assert differences[0] == pytest.approx(tail(0.1 - 0.5, 5e-6, tau), rel=1e-3)
    assert differences[1] == pytest.approx(tail(0.5 - 0.3, 6e-6, tau), rel=1e-3)
    assert differences[0] < 0 < differences[1]
    assert max(abs(x) for x in tails) < 1e-6


def test_long_levels_cover_the_bench_lengths(monkeypatch):
    monkeypatch.setattr(rssi_long, "LONG_LEVEL_S", 20e-6)
    assert rssi_long.long_lengths((6e-6, 25e-6)) == (20e-6, 25e-6)


def entry(step, tau, width=1e-6, tolerance=0.5e-3):
    """Level length at which the 1 us mean of step exp(-t/tau) comes within tolerance."""
    return tau * np.log(abs(step) * tau * (np.exp(width / tau) - 1) / (width * tolerance))


def bumps(first, second, level=0.5, length=20e-6):
    """A settled level with a 0.5 us bump of first volts at 3 us and of second at 6 us."""
    t = np.linspace(0, length, 20001)
    y = np.full_like(t, level)
    y[(t > 3e-6) & (t < 3.5e-6)] += first
    y[(t > 6e-6) & (t < 6.5e-6)] += second
    return t, y


def test_window_settle_time_of_exponential():
    tau = 0.8e-6
    t = np.linspace(0, 20e-6, 200001)
    print("settle: entry of a 60 mV exponential into 0.5 mV")
    rising = measure.window_settle_time(t, 0.6 - 0.06 * np.exp(-t / tau), 0, 20e-6, 0.5e-3)
    falling = measure.window_settle_time(t, 0.6 + 0.06 * np.exp(-t / tau), 0, 20e-6, 0.5e-3)
    assert rising == pytest.approx(entry(0.06, tau), rel=1e-4)
    assert falling == pytest.approx(entry(0.06, tau), rel=1e-4)
    assert rising == pytest.approx(4.3814e-6, rel=1e-4)
    slower = measure.window_settle_time(t, 0.6 - 0.06 * np.exp(-t / (2 * tau)), 0, 20e-6, 0.5e-3)
    assert slower == pytest.approx(entry(0.06, 2 * tau), rel=1e-3)


def test_window_settle_time_follows_tolerance_and_width():
    tau = 0.8e-6
    t = np.linspace(0, 20e-6, 200001)
    y = 0.4 + 0.03 * np.exp(-t / tau)
    loose = measure.window_settle_time(t, y, 0, 20e-6, 1e-3)
    narrow = measure.window_settle_time(t, y, 0, 20e-6, 0.5e-3, width=0.5e-6)
    assert loose == pytest.approx(entry(0.03, tau, tolerance=1e-3), rel=1e-4)
    assert narrow == pytest.approx(entry(0.03, tau, width=0.5e-6), rel=1e-4)


def test_window_settle_time_last_excursion_decides_in_both_orders():
    # A 0.5 us bump of h leaves the band until the window holds 0.5 mV x 1 us / |h| of it.
    t, y = bumps(2e-3, -3e-3)
    assert measure.window_settle_time(t, y, 0, 20e-6, 0.5e-3) == pytest.approx(
        (6.5 + 1 - 0.5 / 3) * 1e-6, abs=5e-9)
    t, y = bumps(-3e-3, 2e-3)
    assert measure.window_settle_time(t, y, 0, 20e-6, 0.5e-3) == pytest.approx(
        (6.5 + 1 - 0.5 / 2) * 1e-6, abs=5e-9)


def test_window_settle_time_of_a_settled_level():
    t = np.linspace(0, 5e-6, 501)
    assert measure.window_settle_time(t, np.full_like(t, 0.3), 0, 5e-6, 0.5e-3) == pytest.approx(1e-6)


def test_window_settle_time_rejects_bad_input():
    t = np.linspace(0, 20e-6, 2001)
    y = 0.5 + 0.01 * np.exp(-t / 1e-6)
    with pytest.raises(MeasureError):
        measure.window_settle_time(t, y, 0, 21e-6, 0.5e-3)
    with pytest.raises(MeasureError):
        measure.window_settle_time(t, y, 5e-6, 5.5e-6, 0.5e-3)
    with pytest.raises(MeasureError):
        measure.window_settle_time(t, y, 0, 20e-6, 0.0)
    y[100] = np.nan
    with pytest.raises(MeasureError):
        measure.window_settle_time(t, y, 0, 20e-6, 0.5e-3)


def test_level_settle_times_of_two_levels():
    tau, length = 0.8e-6, 20e-6
    t, y = settling([0.35, 0.65], tau, length)
    print("settle: settling times of two written levels")
    times = measure.level_settle_times(t, y, [0.0, length], [length, 2 * length], 0.5e-3)
    assert times[0] == pytest.approx(entry(0.35 - 0.1, tau), rel=1e-3)
    assert times[1] == pytest.approx(entry(0.65 - 0.35, tau), rel=1e-3)
    assert times[1] > times[0]


def test_level_settle_times_need_paired_levels():
    t, y = settling([0.35, 0.65], 0.8e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.level_settle_times(t, y, [0.0, 20e-6], [20e-6], 0.5e-3)
    with pytest.raises(MeasureError):
        measure.level_settle_times(t, y, [], [], 0.5e-3)


def test_long_bench_settle_times_with_offset(monkeypatch):
    monkeypatch.setattr(rssi_long, "LONG_LEVEL_S", 20e-6)
    tau = 0.8e-6
    t, y = settling([0.5, 0.3], tau, 20e-6)
    time, rssi = np.concatenate(([0.0], t + 4e-6)), np.concatenate(([0.1], y))
    print("settle: the long bench's settling times after a 4 us lead-in")
    times = rssi_long.settle_times(time, rssi, (5e-6, 6e-6), 4e-6)
    assert times == pytest.approx([entry(0.4, tau), entry(0.2, tau)], rel=1e-3)


def test_long_bench_sequences():
    assert rssi_long.parse_sequences("sweep_trimmed,trim_mid") == ["sweep_trimmed", "trim_mid"]
    for text in ("", "sweep", "trim_mid,sweeps_mid", ","):
        with pytest.raises(ValueError):
            rssi_long.parse_sequences(text)


def test_long_bench_on_a_synthetic_part(tmp_path, monkeypatch, capsys):
    from test_trim_readings import environment, figures, part

    run, read = part(0.10, 0.02, lambda temp, level: 0.0)
    monkeypatch.setattr(spice, "run", run)
    environment(monkeypatch, str(tmp_path))
    print("settle: the long bench on a part that settles with 0.2 us")
    assert rssi_long.main(["--sequences", "trim_mid,trim_trimmed,sweep_trimmed"]) == 0
    printed = figures(capsys.readouterr().out)

    # the sweep runs at the codes of the bench's own trim
    expected = trim.run_trim(read, log=lambda _: None, check=False)
    assert printed["slope_code"] == expected.slope_code != 16
    assert printed["intercept_code"] == expected.intercept_code
    law = trim.TrimLaw()
    gain = law.gain(expected.slope_code) * 1.10
    step = 12e-3 * 5 * gain
    assert printed["sweep_trimmed_20db_settle_us"] == pytest.approx(entry(step, 0.2e-6) * 1e6, rel=2e-3)
    assert printed["sweep_trimmed_05db_settle_us"] < printed["trim_trimmed_100mv_settle_us"]
    assert printed["settle_err_mv"] < 0.01
    assert "drift_settle_err_mv" not in printed and "sweep_mid_00db_diff_mv" not in printed
    runs = sorted(name for name in os.listdir(tmp_path) if "_long_" in name)
    assert runs == ["sweep_long_trimmed.txt", "trim_long_mid.txt", "trim_long_trimmed.txt"]


def test_long_bench_refuses_unknown_sequences(tmp_path, monkeypatch):
    from test_trim_readings import environment

    environment(monkeypatch, str(tmp_path))
    with pytest.raises(SystemExit):
        rssi_long.main(["--sequences", "sweep_trimed"])
