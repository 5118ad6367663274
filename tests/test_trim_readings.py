"""Tests of the trim bench's readings on written waveforms."""

import os
import sys

import numpy as np
import pytest

from atil import spice
from atil.measure import MeasureError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import rssi_trim  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""


def fake_run(levels_v, text=None):
    """A stand-in for ngspice that writes an RSSI settling onto each level."""

    def run(deck, folder, name, outputs):
        assert outputs == ["rssi.txt"]
        path = os.path.join(folder, "rssi.txt")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
            return ""
        t = np.linspace(0, len(levels_v) * rssi_trim.STEP_S, 4001)
        step = np.minimum((t // rssi_trim.STEP_S).astype(int), len(levels_v) - 1)
        start = step * rssi_trim.STEP_S
        previous = np.where(step > 0, np.array(levels_v)[np.maximum(step - 1, 0)], 0.1)
        target = np.array(levels_v)[step]
        rssi = target + (previous - target) * np.exp(-(t - start) / 0.2e-6)
        with open(path, "w") as handle:
            handle.write("time v(rssi)\n")
            handle.writelines(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, rssi))
        return ""

    return run


def test_readings_are_the_settled_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_cached", fake_run([0.43, 0.73]))
    print("trim readings: two levels from a written waveform")
    low, high = rssi_trim.readings(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice",
                                   [3.0, 100.0], 16, 32)
    assert low == pytest.approx(0.43, abs=1e-4)
    assert high == pytest.approx(0.73, abs=1e-4)
    assert os.path.exists(tmp_path / "trim1.txt")


def test_readings_keep_the_order_of_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_cached", fake_run([0.73, 0.43]))
    first, second = rssi_trim.readings(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice",
                                       [100.0, 3.0], 16, 32)
    assert first > second


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_cached", fake_run([], text="time v(rssi)\n0 0.4\nnan? 0.5\n1e-6 0.6\n"))
    with pytest.raises(MeasureError):
        rssi_trim.readings(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice", [3.0, 100.0], 16, 32)


def test_short_waveform_fails(tmp_path, monkeypatch):
    text = "time v(rssi)\n" + "".join(f"{k * 1e-7:.9e} 0.4\n" for k in range(50))
    monkeypatch.setattr(spice, "run_cached", fake_run([], text=text))
    with pytest.raises(MeasureError):
        rssi_trim.readings(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice", [3.0, 100.0], 16, 32)
