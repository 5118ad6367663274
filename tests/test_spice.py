"""Tests of the deck helpers of the command benches."""

import os
import sys

import pytest

from atil import spice
from atil.spice import SpiceError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import rssi_trim  # noqa: E402

HEADER = """* tt temp=85 vdd=1.32
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 num_threads=1
.temp 85
.param vdd=1.32
"""


def test_header_at_replaces_temperature_and_supply():
    text = spice.header_at(HEADER, temp=27, vdd=1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.32\n" not in text.split("\n", 1)[1]


def test_header_at_needs_both_lines():
    with pytest.raises(SpiceError):
        spice.header_at(HEADER.replace(".temp 85\n", ""), temp=27)
    with pytest.raises(SpiceError):
        spice.header_at(HEADER.replace(".param vdd=1.32\n", ""), vdd=1.2)


def test_trim_deck_levels_and_codes():
    deck = rssi_trim.deck(HEADER, "/tmp/cells.spice", [3.0, 100.0], (7e-6, 5e-6), 24, 25)
    assert deck.startswith("ATIL RSSI sweep\n")
    assert ".param intcode=25 slpcode=24 phase=0" in deck
    pwl = deck[deck.index("PWL(") + 4:deck.index(")", deck.index("PWL("))].split()
    # time and level pairs: 3 mV for the first 7 us, then 100 mV for 5 us
    assert pwl[:4] == ["0", "0.003", "7e-06", "0.003"]
    assert float(pwl[4]) == pytest.approx(7.001e-6) and pwl[5] == "0.1"
    assert float(pwl[6]) == pytest.approx(12e-6) and pwl[7] == "0.1"
    assert "tran 10n 1.2e-05 0 10n" in deck
    assert "save rssi\n" in deck and "wrdata rssi.txt v(rssi)\n" in deck


def test_sweep_deck_saves_the_summing_node():
    deck = rssi_trim.deck(HEADER, "/tmp/cells.spice", [1.0], (6e-6,), 16, 32, "sweep.txt",
                          rssi_trim.ISUM_PROBES)
    assert "save rssi xdut.xrssi.sense xdut.xrssi.vref\n" in deck
    assert "wrdata sweep.txt v(rssi) v(xdut.xrssi.sense) v(xdut.xrssi.vref)\n" in deck


def test_deck_needs_a_length_for_every_level():
    with pytest.raises(ValueError):
        rssi_trim.deck(HEADER, "/tmp/cells.spice", [3.0, 100.0], (6e-6,), 16, 32)


def test_sweep_levels():
    assert rssi_trim.SWEEP_MV[0] == pytest.approx(1.0)
    assert rssi_trim.SWEEP_MV[-1] == pytest.approx(100.0)
    assert len(rssi_trim.SWEEP_MV) == 9


def test_run_reports_ngspice_failure(tmp_path):
    with pytest.raises(SpiceError):
        spice.run("broken deck\nx1 a b nosuchcell\n.end\n", str(tmp_path), "broken")


def test_temperature_tags_keep_the_sign():
    assert rssi_trim.temperature_tag(-40) == "m40c"
    assert rssi_trim.temperature_tag(85) == "85c"
    assert rssi_trim.temperature_tag(-40) != rssi_trim.temperature_tag(40)


def test_judging_temperatures_parse_in_order():
    assert rssi_trim.parse_temperatures("-40,85") == [-40.0, 85.0]
    assert rssi_trim.parse_temperatures("85,-40") == [85.0, -40.0]


@pytest.mark.parametrize("text", ["", "cold,85", "-40;85", "-40,"])
def test_garbled_temperatures_fail(text):
    with pytest.raises(ValueError):
        rssi_trim.parse_temperatures(text)
