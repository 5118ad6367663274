"""Tests of the RSSI drift bench on synthetic waveforms."""

import os
import sys

import numpy as np
import pytest

from atil import spice
from atil.measure import MeasureError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import rssi_drift  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""
F = 2e6


def table(gain_db, rssi, error_v):
    """A run with a known chain gain, RSSI levels and summing-node error."""
    ends = rssi_drift.level_ends()
    t = np.linspace(0, ends[-1], 40001)
    amplitude = rssi_drift.GAIN_MV * 1e-3 * 10 ** (gain_db / 20)
    out = amplitude * np.sin(2 * np.pi * F * t)
    step = np.minimum(np.searchsorted(ends, t), len(rssi) - 1)
    reference = np.full_like(t, 0.63)
    return {
        "time": t,
        "v(rssi)": np.array(rssi)[step],
        "v(outp)": 0.9 + out / 2,
        "v(outn)": 0.9 - out / 2,
        "v(xdut.xrssi.sense)": reference + np.array(error_v)[step],
        "v(xdut.xrssi.vref)": reference,
    }


def test_deck_codes_and_levels():
    deck = rssi_drift.deck(HEADER, "/tmp/cells.spice")
    assert deck.startswith("ATIL RSSI drift run\n")
    assert ".param intcode=32 slpcode=16 phase=0" in deck
    pwl = deck[deck.index("PWL(") + 4:deck.index(")", deck.index("PWL("))].split()
    levels = [float(x) for x in pwl[1::2]]
    assert levels[:2] == [0.0001, 0.0001]
    assert levels[2::2] == pytest.approx([x * 1e-3 for x in rssi_drift.LEVELS_MV])
    assert f"tran 20n {rssi_drift.level_ends()[-1]:.9g} 0 20n" in deck


def test_deck_level_lengths():
    deck = rssi_drift.deck(HEADER, "/tmp/cells.spice", (20e-6,) * len(rssi_drift.LEVELS_MV))
    pwl = [float(x) for x in deck[deck.index("PWL(") + 4:deck.index(")", deck.index("PWL("))].split()]
    assert pwl[0::2][-1] == pytest.approx(rssi_drift.GAIN_S + 100e-6)
    assert pwl[0::2][3] == pytest.approx(rssi_drift.GAIN_S + 20e-6)
    assert "tran 20n 0.000104 0 20n" in deck
    with pytest.raises(ValueError):
        rssi_drift.deck(HEADER, "/tmp/cells.spice", (20e-6,))


def test_readings_known_answer():
    rssi = [0.25, 0.3645, 0.49, 0.6045, 0.73]
    gain, levels, error = rssi_drift.readings(table(50.0, rssi, [0.001, -0.002, 0.0, 0.0, 0.0005]))
    assert gain == pytest.approx(50.0, abs=0.01)
    assert levels == pytest.approx(rssi, abs=1e-4)
    assert error[0] == pytest.approx(0.001, abs=1e-6) and error[1] == pytest.approx(-0.002, abs=1e-6)


def test_drift_in_db_with_sign():
    base = [0.25, 0.49, 0.73]
    assert rssi_drift.drift(base, [0.262, 0.49, 0.706]) == pytest.approx([1.0, 0.0, -2.0])
    assert rssi_drift.drift([0.262, 0.49, 0.706], base) == pytest.approx([-1.0, 0.0, 2.0])


def test_drift_rejects_missing_readings():
    with pytest.raises(MeasureError):
        rssi_drift.drift([0.25, 0.49], [0.25])
    with pytest.raises(MeasureError):
        rssi_drift.drift([0.25, 0.49], [0.25, float("nan")])


def test_readings_reject_short_run():
    short = {k: v[:1000] for k, v in table(50.0, [0.25] * 5, [0.0] * 5).items()}
    with pytest.raises(MeasureError):
        rssi_drift.readings(short)
