"""Tests of the extracted netlist reduction."""

import os
import subprocess
import sys

import pytest

from atil import reduce as reduction
from atil import spice

CASES = os.path.join(os.path.dirname(__file__), "cases", "reduce")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run(case, tmp_path):
    target = tmp_path / "reduced.spice"
    reduction.reduce(os.path.join(CASES, case), str(target), PDK_ROOT)
    lines = [line.split() for line in target.read_text().splitlines()]
    devices = {w[0]: w for w in lines if w and w[0].startswith("X")}
    capacitors = {tuple(sorted(w[1:3])): float(w[3]) for w in lines if w and w[0].startswith("Cr")}
    print(case, devices, capacitors)
    return devices, capacitors


def params(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def test_floating_node_series_values(tmp_path):
    devices, capacitors = run("floating.spice", tmp_path)
    assert devices == {}
    assert capacitors[("A", "B")] == pytest.approx(1e-15 * 3e-15 / 6e-15, rel=1e-9)
    assert capacitors[("A", "VSS")] == pytest.approx(1e-15 + 1e-15 * 2e-15 / 6e-15, rel=1e-9)
    assert capacitors[("B", "VSS")] == pytest.approx(3e-15 * 2e-15 / 6e-15, rel=1e-9)
    assert not any("F" in pair for pair in capacitors)


def test_fingers_merge_and_dummies_go(tmp_path):
    devices, _ = run("fingers.spice", tmp_path)
    assert sorted(devices) == ["X0", "X2"]
    merged = params(devices["X0"])
    assert devices["X0"][1:5] == ["D", "G", "S", "VSS"]
    assert merged["m"] == "2"
    assert reduction.number(merged["ad"]) == pytest.approx(2.5e-12)
    assert reduction.number(merged["as"]) == pytest.approx(1e-12)
    assert reduction.number(merged["pd"]) == pytest.approx(11e-6)
    assert reduction.number(merged["ps"]) == pytest.approx(5e-6)
    assert "m" not in params(devices["X2"])


def test_sections_join_inside_and_keep_ports(tmp_path):
    devices, capacitors = run("sections.spice", tmp_path)
    assert sorted(devices) == ["X0", "X2", "X3", "X4", "X5"]
    assert devices["X0"][1:4] == ["A", "B", "VSS"]
    heads = 2 * 80e-6 / 0.5e-6 * 0.46e-6 / 1360
    assert reduction.number(params(devices["X0"])["l"]) == pytest.approx(160e-6 + heads, rel=1e-5)
    assert capacitors[("A", "VSS")] == pytest.approx(3e-15)
    assert capacitors[("B", "VSS")] == pytest.approx(1e-15)


def test_kit_head_matches_model():
    assert reduction.kit_head(PDK_ROOT, "rhigh") == (80e-6, 1360, -0.04e-6)
    assert reduction.kit_head(PDK_ROOT, "rppd") == (35e-6, 260, 0.006e-6)
    with pytest.raises(reduction.NetlistError):
        reduction.kit_head(PDK_ROOT, "nokit")


def test_joined_section_keeps_resistance(tmp_path):
    target = tmp_path / "reduced.spice"
    reduction.reduce(os.path.join(CASES, "sections.spice"), str(target), PDK_ROOT)
    joined = [line for line in target.read_text().splitlines() if line.startswith("X0 ")][0].split()
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* joined rhigh against its segments
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
va a 0 1
x0 a m 0 rhigh l=40u w=0.5u
x1 m b 0 rhigh l=120u w=0.5u
vb b 0 0
xj a c 0 rhigh {joined[5]} {joined[6]}
vc c 0 0
.control
op
print i(vb) i(vc)
.endc
.end
""")
    spice.write_spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout[-800:])
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith("i(v")}
    # a joint's two heads are 6e-4 of this resistance
    assert values["i(vb)"] == pytest.approx(values["i(vc)"], rel=1e-4)
    assert values["i(vb)"] > 1e-6


@pytest.mark.parametrize("case", ["island.spice", "garbled.spice", "unended.spice", "missing.spice"])
def test_bad_input_fails(case, tmp_path):
    result = subprocess.run([sys.executable, "-m", "atil.reduce", os.path.join(CASES, case),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("reduce: ")
    assert not (tmp_path / "out.spice").exists()


def test_bad_number_fails():
    with pytest.raises(reduction.NetlistError):
        reduction.number("1x")
