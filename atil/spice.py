"""Running ngspice decks for the command benches."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# parents of the listed cells and the bench fixtures, in include order
# atil_core is a listed cell, so its netlist (extracted once drawn) comes in $SIGNOFF_NETLIST.
TOP_FILES = (
    "cells/atil_rssi.spice",
    "cells/atil_top.spice",
    "benches/lib/source.spice",
    "benches/lib/demod_load.spice",
    "benches/lib/fixture.spice",
)


class SpiceError(RuntimeError):
    """ngspice failed or printed an error."""


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_OSDI:
        path = os.path.join(osdi, name)
        if not os.path.exists(path):
            raise SpiceError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def header_at(text, temp=None, vdd=None):
    """The corner's model header with its temperature and supply replaced."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SpiceError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise SpiceError("header has no single .param vdd line")
    return text


def run(deck, folder, name):
    """Write folder/name.sp, run ngspice on it and return its log text."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exit {result.returncode} on {name}")
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise SpiceError(f"{name}: {line.strip()}")
    return log
