"""Tests of the trim bench's readings on written waveforms."""

import os
import re
import shutil
import sys

import numpy as np
import pytest

from atil import spice, trim
from atil.measure import MeasureError

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
import rssi_trim  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""
VREF = 0.63


def copy_case(case):
    """A stand-in for ngspice that hands over a written run."""

    def run(deck, folder, name):
        shutil.copyfile(os.path.join(CASES, case), os.path.join(folder, name + ".txt"))
        return ""

    return run


def part(slope_error, intercept_error_v, isum_v):
    """A stand-in for ngspice that answers each deck with a synthetic part.

    The RSSI follows the trim law with the given slope and intercept errors,
    steps onto each PWL level and settles within 0.2 us. The summing node sits
    isum_v(temp, level_mv) away from VREF.
    """
    law = trim.TrimLaw()

    def rssi(vin, slope_code, intercept_code):
        gain = law.gain(slope_code)
        raw = 0.7 + (trim.ideal_rssi(vin) - 0.7) * (1 + slope_error) + intercept_error_v
        offset = law.intercept_step * (intercept_code - law.intercept_mid) * (1 + slope_error)
        return 0.7 + gain * (raw - 0.7 + offset)

    def run(deck, folder, name):
        codes = re.search(r"\.param intcode=(\d+) slpcode=(\d+)", deck)
        intercept_code, slope_code = int(codes.group(1)), int(codes.group(2))
        temp = float(re.search(r"(?m)^\.temp (\S+)", deck).group(1))
        words = [float(x) for x in re.search(r"PWL\(([^)]*)\)", deck).group(1).split()]
        starts, levels = words[0::4], words[1::4]
        output, *vectors = re.search(r"(?m)^wrdata (.*)$", deck).group(1).split()

        # settle onto each level from the one before
        t = np.linspace(0, words[-2], 20001)
        step = np.searchsorted(starts, t, side="right") - 1
        target = np.array([rssi(level, slope_code, intercept_code) for level in levels])
        previous = np.concatenate(([0.2], target[:-1]))
        y = target[step] + (previous[step] - target[step]) * np.exp(
            -(t - np.array(starts)[step]) / 0.2e-6)
        columns = {"v(rssi)": y, "v(xdut.xrssi.vref)": np.full_like(t, VREF),
                   "v(xdut.xrssi.sense)": VREF + np.array(
                       [isum_v(temp, level * 1e3) for level in levels])[step]}
        with open(os.path.join(folder, output), "w") as handle:
            handle.write(" ".join(["time"] + vectors) + "\n")
            for k in range(t.size):
                handle.write(" ".join(f"{x:.9e}" for x in [t[k]] + [columns[v][k] for v in vectors]))
                handle.write("\n")
        return ""

    def read(slope_code, intercept_code):
        return tuple(rssi(level, slope_code, intercept_code) for level in (trim.LOW_INPUT, trim.HIGH_INPUT))

    return run, read


def environment(monkeypatch, folder, temp=27, vdd=1.2):
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(HEADER.replace(".temp 27", f".temp {temp:g}").replace("vdd=1.2", f"vdd={vdd:g}"))
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    monkeypatch.setenv("SIGNOFF_TEMP", f"{temp:g}")
    monkeypatch.setenv("SIGNOFF_VDD", f"{vdd:g}")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", header)
    monkeypatch.setattr(spice, "write_spiceinit", lambda path: None)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_readings_of_a_written_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", copy_case("rssi_levels.txt"))
    print("trim readings: two levels and the summing node from a written run")
    table = rssi_trim.simulate(str(tmp_path), "sweep", HEADER, "/tmp/cells.spice", [3.0, 100.0],
                               (2e-6, 3e-6), 16, 32, rssi_trim.ISUM_PROBES)
    assert rssi_trim.rssi_readings(table, (2e-6, 3e-6)) == pytest.approx([0.40, 0.65], abs=1e-9)
    assert rssi_trim.isum_errors(table, (2e-6, 3e-6)) == pytest.approx([0.002, -0.003], abs=1e-9)


def test_readings_follow_the_level_lengths(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", copy_case("rssi_levels.txt"))
    table = rssi_trim.simulate(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice", [3.0, 100.0],
                               (2e-6, 2.5e-6), 16, 32)
    assert rssi_trim.rssi_readings(table, (2e-6, 2.5e-6)) == pytest.approx([0.40, 0.600], abs=1e-4)


def test_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", copy_case("rssi_levels_garbled.txt"))
    with pytest.raises(MeasureError):
        rssi_trim.simulate(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice", [3.0, 100.0],
                           (2e-6, 3e-6), 16, 32)


def test_run_without_the_summing_node_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", copy_case("rssi_levels_no_sense.txt"))
    with pytest.raises(MeasureError):
        rssi_trim.simulate(str(tmp_path), "sweep", HEADER, "/tmp/cells.spice", [3.0, 100.0],
                           (2e-6, 3e-6), 16, 32, rssi_trim.ISUM_PROBES)


def test_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", copy_case("rssi_levels.txt"))
    table = rssi_trim.simulate(str(tmp_path), "trim1", HEADER, "/tmp/cells.spice", [3.0, 100.0],
                               (3e-6, 3e-6), 16, 32)
    with pytest.raises(MeasureError):
        rssi_trim.rssi_readings(table, (3e-6, 3e-6))


def test_bench_codes_error_and_summing_node(tmp_path, monkeypatch, capsys):
    run, read = part(0.10, 0.02, lambda temp, level: -0.0015 if level > 50 else 0.0005)
    monkeypatch.setattr(spice, "run", run)
    environment(monkeypatch, str(tmp_path))
    print("trim bench: a whole run on a synthetic part")
    assert rssi_trim.main([]) == 0
    printed = figures(capsys.readouterr().out)
    expected = trim.run_trim(read, log=lambda _: None, check=False)
    assert printed["slope_code"] == expected.slope_code != 16
    assert printed["intercept_code"] == expected.intercept_code
    assert printed["untrimmed_err_db"] > 1.0
    assert printed["err_db"] < 0.5
    assert printed["isum_err_mv"] == pytest.approx(1.5, abs=0.01)
    assert printed["rssi_40db_v"] == pytest.approx(0.73, abs=0.01)
    runs = sorted(name for name in os.listdir(tmp_path) if name.endswith(".txt"))
    assert runs == ["sweep.txt"] + [f"trim{k + 1}.txt" for k in range(len(expected.readings))]


def test_bench_worst_summing_node_over_temperatures(tmp_path, monkeypatch, capsys):
    for worst_temp in (-40, 85):
        folder = tmp_path / f"at{worst_temp}"
        folder.mkdir()
        run, _ = part(-0.05, 0.0, lambda temp, level: 0.0025 if temp == worst_temp and level < 2
                      else -0.001)
        monkeypatch.setattr(spice, "run", run)
        environment(monkeypatch, str(folder))
        assert rssi_trim.main(["--temps=-40,85"]) == 0
        printed = figures(capsys.readouterr().out)
        assert printed["isum_err_mv"] == pytest.approx(2.5, abs=0.01)
        assert "err_m40c_db" in printed and "err_85c_db" in printed and "rssi_00db_85c_v" in printed
        assert printed["err_db"] == max(printed["err_m40c_db"], printed["err_85c_db"])


def test_bench_fails_on_a_failed_simulation(tmp_path, monkeypatch):
    def failed(deck, folder, name):
        raise spice.SpiceError(f"ngspice exit 1 on {name}")

    monkeypatch.setattr(spice, "run", failed)
    environment(monkeypatch, str(tmp_path))
    with pytest.raises(spice.SpiceError):
        rssi_trim.main([])


def test_level_lengths_pair_with_levels():
    assert len(rssi_trim.TRIM_LEVEL_S) == len(rssi_trim.TRIM_MV) == 2
    assert len(rssi_trim.SWEEP_LEVEL_S) == len(rssi_trim.SWEEP_MV) == 9
    assert min(rssi_trim.TRIM_LEVEL_S + rssi_trim.SWEEP_LEVEL_S) > rssi_trim.WINDOW_S
