"""Tests of the kept ngspice runs."""

import os
import threading
import time

import pytest

from atil import measure, spice
from atil.spice import SpiceError


def divider(bottom_ohm, include=None, comment="* divider"):
    """A 1 V divider over 1 kOhm and bottom_ohm; the output is bottom / (1k + bottom)."""
    extra = f".include {include}\n" if include else ""
    return f"""divider
{comment}
{extra}v1 top 0 1
r1 top mid 1k
r2 mid 0 {bottom_ohm}
.control
set wr_singlescale
set wr_vecnames
tran 1n 10n
wrdata out.txt v(mid)
.endc
.end
"""


def folder(tmp_path, name):
    path = tmp_path / name
    path.mkdir()
    (path / ".spiceinit").write_text("set ngbehavior=ps\n")
    return str(path)


def output(path):
    table = measure.load_wrdata(os.path.join(path, "out.txt"), ["time", "v(mid)"])
    return float(table["v(mid)"][-1])


def test_second_run_reuses_the_first(tmp_path):
    cache = str(tmp_path / "cache")
    first, second = folder(tmp_path, "a"), folder(tmp_path, "b")
    print("cache: first run simulates")
    spice.run_cached(divider("1k"), first, "run", ["out.txt"], cache)
    assert output(first) == pytest.approx(0.5, abs=1e-6)
    print("cache: second run, other comment, reuses")
    spice.run_cached(divider("1k", comment="* at 85 C"), second, "run", ["out.txt"], cache)
    assert output(second) == pytest.approx(0.5, abs=1e-6)
    assert open(os.path.join(second, "run.log")).read().startswith("* reused run ")
    assert not open(os.path.join(first, "run.log")).read().startswith("* reused run ")


def test_other_circuit_is_simulated(tmp_path):
    cache = str(tmp_path / "cache")
    first, second = folder(tmp_path, "a"), folder(tmp_path, "b")
    spice.run_cached(divider("1k"), first, "run", ["out.txt"], cache)
    spice.run_cached(divider("3k"), second, "run", ["out.txt"], cache)
    assert output(second) == pytest.approx(0.75, abs=1e-6)
    assert not open(os.path.join(second, "run.log")).read().startswith("* reused run ")


def test_included_file_counts_by_content(tmp_path):
    cache = str(tmp_path / "cache")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r3 mid 0 1meg\n")
    first, second = folder(tmp_path, "a"), folder(tmp_path, "b")
    key = spice.run_key(divider("1k", str(netlist)), first)
    spice.run_cached(divider("1k", str(netlist)), first, "run", ["out.txt"], cache)

    # the same path with another netlist in it
    netlist.write_text("r3 mid 0 1k\n")
    assert spice.run_key(divider("1k", str(netlist)), second) != key
    spice.run_cached(divider("1k", str(netlist)), second, "run", ["out.txt"], cache)
    assert output(second) == pytest.approx(1 / 3, abs=1e-6)


def test_model_section_and_temperature_count(tmp_path):
    path = folder(tmp_path, "a")
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param k=1\n.endl\n.lib ss\n.param k=2\n.endl\n")
    typical = divider("1k").replace("v1 top", f".lib {library} tt\n.temp 27\nv1 top")
    keys = {spice.run_key(typical, path),
            spice.run_key(typical.replace(" tt\n", " ss\n"), path),
            spice.run_key(typical.replace(".temp 27", ".temp -40"), path)}
    assert len(keys) == 3


def test_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run_cached(divider("1k", str(tmp_path / "none.spice")), folder(tmp_path, "a"),
                         "run", ["out.txt"], str(tmp_path / "cache"))


def test_missing_start_up_file_fails(tmp_path):
    path = tmp_path / "bare"
    path.mkdir()
    with pytest.raises(SpiceError):
        spice.run_cached(divider("1k"), str(path), "run", ["out.txt"], str(tmp_path / "cache"))


def test_failed_run_leaves_nothing(tmp_path):
    cache = str(tmp_path / "cache")
    broken = divider("1k").replace("r2 mid 0 1k", "x2 mid 0 nosuchcell")
    for name in ("a", "b"):
        with pytest.raises(SpiceError):
            spice.run_cached(broken, folder(tmp_path, name), "run", ["out.txt"], cache)
    assert not [entry for entry in os.listdir(cache) if not entry.endswith(".lock")]


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run_cached(divider("1k"), folder(tmp_path, "a"), "run", ["other.txt"],
                         str(tmp_path / "cache"))


def test_parallel_callers_wait_for_one_run(tmp_path, monkeypatch):
    cache = str(tmp_path / "cache")
    simulated = []
    plain = spice.run

    def slow(deck, path, name):
        simulated.append(path)
        time.sleep(0.5)
        return plain(deck, path, name)

    monkeypatch.setattr(spice, "run", slow)
    paths = [folder(tmp_path, name) for name in "abc"]
    threads = [threading.Thread(target=spice.run_cached, args=(divider("1k"), path, "run", ["out.txt"], cache))
               for path in paths]
    print("cache: three callers at once")
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(simulated) == 1
    assert [output(path) for path in paths] == pytest.approx([0.5] * 3, abs=1e-6)


def test_damaged_entry_fails(tmp_path):
    cache = str(tmp_path / "cache")
    first = folder(tmp_path, "a")
    spice.run_cached(divider("1k"), first, "run", ["out.txt"], cache)
    os.remove(os.path.join(cache, spice.run_key(divider("1k"), first, ["out.txt"]), "out.txt"))
    with pytest.raises(SpiceError):
        spice.run_cached(divider("1k"), folder(tmp_path, "b"), "run", ["out.txt"], cache)
