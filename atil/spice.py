"""Running ngspice decks for the command benches."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
CACHE = os.path.join(ROOT, "build", "cache", "ngspice")
# a file that a deck or model file reads; a .lib line of one word opens a section
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc|lib)\s+(\S+)(.*)$")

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


def _file_digest(path, seen):
    """Digest of a file and of every file that it includes, by content."""
    path = os.path.realpath(path)
    if path in seen:
        return seen[path]
    seen[path] = ""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path} for the run's key: {error}") from error
    digest = hashlib.sha256(data)
    if not path.endswith(".osdi"):
        folder = os.path.dirname(path)
        for line in data.decode(errors="replace").splitlines():
            found = INCLUDE.match(line)
            if found and (found.group(1).lower() != "lib" or found.group(3).strip()):
                child = os.path.join(folder, found.group(2).strip("'\""))
                digest.update(_file_digest(child, seen).encode())
    seen[path] = digest.hexdigest()
    return seen[path]


def run_key(deck, folder, outputs=()):
    """A digest of all that a run's result depends on.

    Comment lines are left out, so headers that differ only in their comment
    share a key. Included files count by content, not by path, so the same
    netlist in another run folder gives the same key.
    """
    seen = {}
    digest = hashlib.sha256()
    lines = deck.splitlines()
    digest.update(lines[0].encode() + b"\n")
    for line in lines[1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        found = INCLUDE.match(text)
        if found and (found.group(1).lower() != "lib" or found.group(3).strip()):
            path = os.path.join(folder, found.group(2).strip("'\""))
            text = f".{found.group(1).lower()} {_file_digest(path, seen)}{found.group(3)}"
        digest.update(text.encode() + b"\n")

    # the simulator, its start-up file and the models that it loads
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        raise SpiceError(f"{init} is missing")
    with open(init) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["osdi"]:
                digest.update(_file_digest(words[1], seen).encode())
            digest.update(line.encode())
    simulator = shutil.which("ngspice")
    if not simulator:
        raise SpiceError("ngspice is not on the PATH")
    digest.update(_file_digest(simulator, seen).encode())
    digest.update(" ".join(outputs).encode())
    return digest.hexdigest()


def run_cached(deck, folder, name, outputs, cache=None):
    """run() with the result kept under the deck's key.

    outputs are the files that the deck writes in folder. A run with the same
    key, in this process or another, hands its log and outputs over in place
    of a new simulation. Callers with one key take a lock on it, so the second
    waits for the first run and then copies its result. A failed run leaves
    nothing behind.
    """
    cache = cache or CACHE
    os.makedirs(cache, exist_ok=True)
    key = run_key(deck, folder, outputs)
    entry = os.path.join(cache, key)
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # copy a stored result into this run's folder, beside the deck it stands for
        if os.path.isdir(entry):
            with open(os.path.join(folder, name + ".sp"), "w") as handle:
                handle.write(deck)
            try:
                for output in outputs:
                    shutil.copyfile(os.path.join(entry, output), os.path.join(folder, output))
                with open(os.path.join(entry, "ngspice.log")) as handle:
                    log = handle.read()
            except OSError as error:
                raise SpiceError(f"kept run {entry} is incomplete: {error}") from error
            with open(os.path.join(folder, name + ".log"), "w") as handle:
                handle.write(f"* reused run {key}\n{log}")
            print(f"spice: {name} reuses run {key[:12]}", file=sys.stderr)
            return log

        # simulate, then store the outputs under the key
        log = run(deck, folder, name)
        staging = tempfile.mkdtemp(prefix=key[:16] + ".", dir=cache)
        for output in outputs:
            source = os.path.join(folder, output)
            if not os.path.exists(source):
                shutil.rmtree(staging)
                raise SpiceError(f"{name} wrote no {output}")
            shutil.copyfile(source, os.path.join(staging, output))
        with open(os.path.join(staging, "ngspice.log"), "w") as handle:
            handle.write(log)
        os.rename(staging, entry)
        return log
