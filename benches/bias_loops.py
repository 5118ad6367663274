"""Loop gain of the bias cell's feedback loops."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from atil import measure, spice  # noqa: E402

# loop name: device whose gate is moved to the break, and the node on that gate
# The booster loop is broken at the cascode's gate. With the booster's own gate
# held instead, cgb sits between two current sources and the core's loop
# through pg turns into a latch, so the opened circuit is no longer stable and
# the loop gain reads 180 degrees out at low frequency (slow and fast).
# A device is named by a pattern, so that every unit of the NB reference moves.
LOOPS = {
    "nb": (r"xnbr\d+", "NB"),
    "boost": ("xcorecas2", "cgb"),
    "vcm": ("xinb", "VCM"),
}
GATE = 2
START_HZ = 1.0
STOP_HZ = 10e9
POINTS_PER_DECADE = 100

# The enabled cell with the loads of benches/bias.sp. The coupling bias square
# stands at its mean, and the fast-settle switch is open once FS has fallen.
FIXTURE = """
* supplies
vdd vddcell 0 {vdd}
vload vddload 0 {vdd}
vrefsup irefsup 0 {vdd}

* enable through 1 kOhm
ven ensrc 0 {vdd}
ren ensrc en 1k

* reference current on its own supply
iref irefsup iref dc 10u

xdut en iref nb nr nc vcm vcp fs fsb vddcell 0 atil_bias

* VCP users: the ten stage cascode gates
cvcpload vcp 0 1p

* NB users
rnbload vddload nbdrain 1k
xnbload nbdrain nb 0 0 sg13_lv_nmos w=4u l=2u m=24

* NR and NC users
rnrload vddload nrdrain 5k
xcasload nrdrain nc nrmid 0 sg13_lv_nmos w=2u l=0.5u m=24
xunitload nrmid nr 0 0 sg13_lv_nmos w=1u l=2u m=24

* coupling bias resistors at the square's mean
vsquare square 0 0.65
rbias vcm square 187.5k
cvcm vcm 0 2p

* fast-settle resistors charging the coupling nodes
sfast vcm fastnode fs 0 fastswitch
.model fastswitch sw vt=0.5 vh=0.05 ron=6.25k roff=1e12
rslow vcm gatenode 187.5k
rfast fastnode gatenode 1
cgate gatenode 0 48p

* switch gate loads
cfs fs 0 0.3p
cfsb fsb 0 0.3p
"""


class BenchError(RuntimeError):
    """The netlist cannot be broken as asked."""


def subcircuit(text, name="atil_bias"):
    """The lines of one .subckt block of a netlist, from .subckt to .ends."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"(?i)^\s*\.subckt\s+{name}(\s|$)", line)]
    if len(starts) != 1:
        raise BenchError(f"netlist holds {len(starts)} definitions of {name}, not one")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)^\s*\.ends\b", lines[k]):
            return lines[starts[0]:k + 1]
        if re.match(r"(?i)^\s*\.subckt\b", lines[k]):
            break
    raise BenchError(f"{name} has no .ends")


def break_gate(lines, device, node):
    """The subcircuit with the gates of the devices that device names moved off node.

    device is a pattern that a whole instance name must match. The probe is a 0 V
    source with an ac value {vac} from the driving side (loop_drive, held to node
    by the 0 V source vsense) to the moved gates (loop_load), and an ac current
    {iac} into the driving side.
    """
    names = [line.split()[0].lower() for line in lines if line.split()]
    found = [k for k, line in enumerate(lines)
             if line.split() and re.fullmatch(device, line.split()[0], re.IGNORECASE)]
    if not found:
        raise BenchError(f"{device} appears 0 times in the cell, not once")
    lines = list(lines)
    for k in found:
        name = lines[k].split()[0]
        count = names.count(name.lower())
        if count != 1:
            raise BenchError(f"{name} appears {count} times in the cell, not once")
        if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
            raise BenchError(f"{name} continues on a second line")
        words = lines[k].split()
        if len(words) <= GATE or words[GATE].lower() != node.lower():
            raise BenchError(f"{name} gate is not on {node}: {lines[k].strip()}")
        words[GATE] = "loop_load"
        lines[k] = " ".join(words)
    probe = [
        f"vloop loop_load loop_drive dc 0 ac {{vac}}",
        f"vsense loop_drive {node} dc 0",
        "iloop 0 loop_drive dc 0 ac {iac}",
    ]
    return lines[:found[-1] + 1] + probe + lines[found[-1] + 1:]


def deck(header, cell_lines, name):
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    cell = "\n".join(cell_lines)
    return f"""ATIL bias loop gain, {name} loop
{header}
.param vac=1 iac=0
{cell}
{FIXTURE}
.control
set wr_singlescale
set wr_vecnames
{sweep}
wrdata {name}_voltage.txt v(xdut.loop_drive) v(xdut.loop_load)
alterparam vac=0
alterparam iac=1
reset
{sweep}
wrdata {name}_current.txt i(v.xdut.vsense) i(v.xdut.vloop)
.endc
.end
"""


def loop_at(folder, header, cell, name):
    """Loop gain of one loop over frequency, from two injection runs."""
    device, node = LOOPS[name]
    print(f"bias_loops: {name} loop, break at the gate of {device}", file=sys.stderr)
    spice.run(deck(header, break_gate(cell, device, node), name), folder, f"loop_{name}")
    freq, voltage = measure.load_ac_wrdata(
        os.path.join(folder, f"{name}_voltage.txt"), ["v(xdut.loop_drive)", "v(xdut.loop_load)"])
    freq_current, current = measure.load_ac_wrdata(
        os.path.join(folder, f"{name}_current.txt"), ["i(v.xdut.vsense)", "i(v.xdut.vloop)"])
    if freq.shape != freq_current.shape or not (freq == freq_current).all():
        raise measure.MeasureError(f"{name}: the two injection runs differ in frequency")

    # vloop's current enters its positive side, so the driven side gets its negative
    loop = measure.loop_gain(voltage["v(xdut.loop_drive)"], voltage["v(xdut.loop_load)"],
                             current["i(v.xdut.vsense)"], -current["i(v.xdut.vloop)"])
    return freq, loop


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cell = subcircuit(handle.read())
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    spice.write_spiceinit(folder)

    for name in LOOPS:
        freq, loop = loop_at(folder, header, cell, name)
        try:
            margin, crossing = measure.phase_margin(freq, loop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name} loop: {error}") from error
        print(f"{name}_dc_db = {measure.db20(abs(loop[0])):.4g}")
        print(f"{name}_pm_deg = {margin:.4g}")
        print(f"{name}_ugf_mhz = {crossing * 1e-6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, measure.MeasureError, KeyError, OSError) as error:
        print(f"bias_loops: failed: {error}", file=sys.stderr)
        sys.exit(1)
