"""Tests of the loop gain and phase margin extraction."""

import os
import sys

import numpy as np
import pytest

from atil import measure, spice
from atil.measure import MeasureError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import bias_loops  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def two_pole(gain, pole1_hz, pole2_hz, freq):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def two_pole_answer(gain, pole1_hz, pole2_hz):
    """Unity-gain frequency and phase margin of a two-pole loop, solved exactly."""
    a, b = 1 / pole1_hz ** 2, 1 / pole2_hz ** 2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossing = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(crossing / pole1_hz) + np.arctan(crossing / pole2_hz))
    return crossing, margin


def sweep(points_per_decade=100):
    return np.logspace(0, 10, 10 * points_per_decade + 1)


@pytest.mark.parametrize("pole2_hz", [1e6, 3e6, 10e6])
def test_two_pole_margin(pole2_hz):
    print(f"two-pole loop, second pole at {pole2_hz:g} Hz")
    freq = sweep()
    margin, crossing = measure.phase_margin(freq, two_pole(1000, 1e3, pole2_hz, freq))
    want_crossing, want_margin = two_pole_answer(1000, 1e3, pole2_hz)
    assert margin == pytest.approx(want_margin, abs=0.2)
    assert crossing == pytest.approx(want_crossing, rel=5e-3)


def test_second_pole_at_gain_bandwidth():
    # crossing at 0.786 of the second pole with 51.8 degrees left
    freq = sweep()
    margin, crossing = measure.phase_margin(freq, two_pole(1e4, 1e2, 1e6, freq))
    assert margin == pytest.approx(51.8, abs=0.2)
    assert crossing == pytest.approx(786e3, rel=5e-3)


def test_third_pole_lowers_margin():
    freq = sweep()
    loop = two_pole(1000, 1e3, 1e6, freq) / (1 + 1j * freq / 5e6)
    _, want_margin = two_pole_answer(1000, 1e3, 1e6)
    margin, _ = measure.phase_margin(freq, loop)
    assert margin < want_margin - 5


def test_positive_feedback_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, -two_pole(1000, 1e3, 1e6, freq))


def test_no_crossing_fails():
    freq = np.logspace(0, 5, 501)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.phase_margin(freq, two_pole(1000, 1e3, 1e6, freq))


def test_gain_below_unity_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="below unity"):
        measure.phase_margin(freq, two_pole(0.5, 1e3, 1e6, freq))


def test_nan_fails():
    freq = sweep()
    loop = two_pole(1000, 1e3, 1e6, freq)
    loop[300] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop)


def test_injections_give_loop_gain_through_any_impedance():
    # amplifier of gain A and output impedance Zout driving Zin at the break
    freq = sweep(20)
    s = 2j * np.pi * freq
    amplifier = 300 / (1 + s / (2 * np.pi * 1e4))
    z_in = 1 / (1e-5 + s * 1e-12)
    z_out = 2e4 / (1 + s * 2e4 * 1e-13)
    want = amplifier * z_in / (z_in + z_out)

    # voltage run: 1 V across the source, then current run: 1 A into the driving side
    current = 1 / (z_in * (1 + amplifier) + z_out)
    v_inject = z_in * current
    v_return = v_inject - 1
    i_load = z_out * current
    i_driver = 1 - i_load
    loop = measure.loop_gain(v_return, v_inject, i_driver, i_load)
    assert np.allclose(loop, want, rtol=1e-9)
    assert not np.allclose(-v_return / v_inject, want, rtol=1e-2)


def test_ac_table_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a)\n 1 0.5 -0.25\n 10 0.25 -0.5\n")
    freq, values = measure.load_ac_wrdata(str(path), ["v(a)"])
    assert list(freq) == [1, 10]
    assert values["v(a)"][0] == 0.5 - 0.25j


def test_ac_table_without_imaginary_part_fails():
    with pytest.raises(MeasureError, match="frequency and complex pairs|no imaginary"):
        measure.load_ac_wrdata(os.path.join(CASES, "ac_no_imaginary.txt"), ["v(xdut.loop_load)"])


def test_garbled_ac_table_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        measure.load_ac_wrdata(os.path.join(CASES, "ac_garbled.txt"), ["v(a)"])


def test_missing_ac_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_ac_wrdata(str(tmp_path / "none.txt"), ["v(a)"])


CELL = """* bias
.subckt atil_bias EN NB VCM VDD VSS
xnbr nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xinb mir VCM tail VSS sg13_lv_nmos w=4u l=1u
xinb2 mir VCM tail VSS sg13_lv_nmos w=4u l=1u
.ends atil_bias
"""


def test_break_moves_one_gate():
    lines = bias_loops.break_gate(bias_loops.subcircuit(CELL), "xnbr", "NB")
    assert "xnbr nx loop_load VSS VSS sg13_lv_nmos w=4u l=2u" in lines
    assert "vloop loop_load loop_drive dc 0 ac {vac}" in lines
    assert "vsense loop_drive NB dc 0" in lines
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_break_moves_every_matching_unit():
    cell = CELL.replace("xnbr nx NB", "xnbr1 nx NB") + CELL.split("\n")[2].replace("xnbr", "xnbr2") + "\n"
    cell = cell.replace(".ends atil_bias\n", "") + ".ends atil_bias\n"
    lines = bias_loops.break_gate(bias_loops.subcircuit(cell), r"xnbr\d+", "NB")
    print("broken cell", lines)
    assert "xnbr1 nx loop_load VSS VSS sg13_lv_nmos w=4u l=2u" in lines
    assert "xnbr2 nx loop_load VSS VSS sg13_lv_nmos w=4u l=2u" in lines
    assert sum(line.startswith("vloop") for line in lines) == 1
    assert not any(" NB " in line for line in lines if line.startswith("xnbr"))


def test_break_of_missing_device_fails():
    with pytest.raises(bias_loops.BenchError, match="0 times"):
        bias_loops.break_gate(bias_loops.subcircuit(CELL), "xnbf", "NB")


def test_break_on_wrong_node_fails():
    with pytest.raises(bias_loops.BenchError, match="not on"):
        bias_loops.break_gate(bias_loops.subcircuit(CELL), "xinb", "NB")


def test_break_of_repeated_device_fails():
    cell = CELL.replace("xinb2", "xinb")
    with pytest.raises(bias_loops.BenchError, match="2 times"):
        bias_loops.break_gate(bias_loops.subcircuit(cell), "xinb", "VCM")


def test_netlist_without_cell_fails():
    with pytest.raises(bias_loops.BenchError, match="0 definitions"):
        bias_loops.subcircuit(CELL.replace("atil_bias", "other"))


def test_cell_without_ends_fails():
    with pytest.raises(bias_loops.BenchError, match="no .ends"):
        bias_loops.subcircuit(CELL.replace(".ends atil_bias", ""))
