"""Tests of the bench figures on synthetic waveforms."""

import numpy as np
import pytest

from atil import post
from atil.measure import MeasureError

F = 2e6


def write(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_gain_known(tmp_path, capsys):
    t = np.linspace(0, 4e-6, 8001)
    write(tmp_path / "gain.txt", [t, 0.0316 * np.sin(2 * np.pi * F * t)], ["time", "vout"])
    post.gain(str(tmp_path))
    assert figures(capsys)["gain_db"] == pytest.approx(50.0, abs=0.01)


def test_gain_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        post.gain(str(tmp_path))


def test_limiter_flatness_and_phase(tmp_path, capsys):
    t = np.linspace(0, 18e-6, 72001)
    step = np.minimum((t // 3e-6).astype(int), 5)
    level = np.array([0.20, 0.21, 0.22, 0.23, 0.24, 0.25])[step]
    shift = np.radians(np.array([0, 1, 2, 3, 4, -3.0])[step])
    write(tmp_path / "limiter.txt", [t, level * np.sin(2 * np.pi * F * t + shift)], ["time", "vout"])
    post.limiter(str(tmp_path))
    values = figures(capsys)
    assert values["flat_db"] == pytest.approx(20 * np.log10(0.25 / 0.20), abs=0.01)
    assert values["phase_var_deg"] == pytest.approx(7.0, abs=0.05)


def test_duty_worst_either_side(tmp_path, capsys):
    t = np.linspace(0, 2.5e-6, 50001)
    write(tmp_path / "duty.txt", [t, np.sin(2 * np.pi * F * t) + np.sin(np.radians(9))],
          ["time", "vout"])
    post.duty(str(tmp_path))
    assert figures(capsys)["duty_pct"] == pytest.approx(55.0, abs=0.05)
    write(tmp_path / "duty.txt", [t, np.sin(2 * np.pi * F * t) - np.sin(np.radians(9))],
          ["time", "vout"])
    post.duty(str(tmp_path))
    assert figures(capsys)["duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_supply_windows(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 30001)
    idd = np.where(t < 2e-6, 0.5e-3, np.where(t < 5e-6, 0.6e-3, 1e-6))
    write(tmp_path / "supply.txt", [t, idd], ["time", "idd"])
    post.supply(str(tmp_path))
    values = figures(capsys)
    assert values["active_ma"] == pytest.approx(0.6, rel=1e-3)
    assert values["pd_ua"] == pytest.approx(1.0, rel=1e-3)


def test_supply_quiet_larger(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 30001)
    idd = np.where(t < 2e-6, 0.7e-3, np.where(t < 5e-6, 0.6e-3, 1e-6))
    write(tmp_path / "supply.txt", [t, idd], ["time", "idd"])
    post.supply(str(tmp_path))
    assert figures(capsys)["active_ma"] == pytest.approx(0.7, rel=1e-3)


def wake_files(folder, delays):
    t = np.linspace(0, 16e-6, 64001)
    for index, delay in enumerate(delays):
        enable = post.WAKE_ENABLE_S[index % 4]
        grow = np.clip((t - enable) / delay, 0, 1)
        vout = 0.2 * grow * np.sin(2 * np.pi * F * t)
        rssi = 0.5 * grow
        write(folder / f"wake_{index + 1}", [t, vout, rssi], ["time", "vout", "v(rssi)"])


def test_wake_slowest(tmp_path, capsys):
    delays = [3e-6] * 8
    delays[5] = 6e-6
    wake_files(tmp_path, delays)
    post.wake(str(tmp_path))
    values = figures(capsys)
    # RSSI ramps 0.5 V in 6 us, so it is within 12 mV of final 0.144 us early
    assert values["settle_us"] == pytest.approx(6.0 * (1 - 0.012 / 0.5), abs=0.01)


def test_wake_missing_run(tmp_path):
    wake_files(tmp_path, [3e-6] * 7)
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path))


def test_main_fails_without_data(tmp_path):
    assert post.main(["gain", "--dir", str(tmp_path)]) == 1
