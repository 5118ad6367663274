"""Simulate the macro at the typical corner for 1, 10 and 100 mV and plot it."""

import argparse
import os
import sys
import tempfile

import numpy as np

from atil import measure, spice

LEVELS_MV = [1, 10, 100]
STEP_S = 6e-6
LEAF_CELLS = ("atil_stage", "atil_loss", "atil_rect", "atil_core", "atil_bias", "atil_tia", "atil_rfb")


def typical_header():
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice", "models")
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = [f".lib {os.path.join(models, name)} {section}" for name, section in libs]
    return "\n".join(lines + [".option num_threads=1 method=gear reltol=1e-4", ".temp 27",
                              ".param vdd=1.2"])


def deck():
    points = []
    for k, level in enumerate(LEVELS_MV):
        start = k * STEP_S + (1e-9 if k else 0)
        points += [f"{start:.9g} {level * 1e-3:g}", f"{(k + 1) * STEP_S:.9g} {level * 1e-3:g}"]
    files = [f"cells/{cell}.spice" for cell in LEAF_CELLS] + list(spice.TOP_FILES)
    includes = "\n".join(f".include {os.path.join(spice.ROOT, f)}" for f in files)
    return f"""ATIL demonstration at tt
{typical_header()}
{includes}
.param intcode=32 slpcode=16 phase=0
vamp AMP 0 PWL({' '.join(points)})
ven ENS 0 PWL(0 0 0.5u 0 0.501u {{vdd}})
.control
set wr_singlescale
set wr_vecnames
save outp outn rssi inp inn
tran 2n {len(LEVELS_MV) * STEP_S:.9g} 0 2n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata demo.txt vout v(rssi) vin
.endc
.end
"""


def plot(table, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = table["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t, table["vout"], linewidth=0.6)
    axes[0].set_ylabel("OUTP - OUTN (V)")
    axes[0].set_title("ATIL at tt, 27 C, 1.2 V, mid trim codes (schematic): 1, 10 and 100 mV")
    axes[1].plot(t, table["v(rssi)"], linewidth=0.8)
    axes[1].set_ylabel("RSSI (V)")
    axes[1].set_xlabel("time (us), EN rises at 0.5 us")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path = os.path.join(folder, "demo_tt.png")
    figure.savefig(path, dpi=90)
    print(f"demo: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="atil_demo_") as folder:
        spice.write_spiceinit(folder)
        print("demo: simulating the macro at tt")
        spice.run(deck(), folder, "demo")
        table = measure.load_wrdata(os.path.join(folder, "demo.txt"), ["time", "vout", "v(rssi)"])
    for k, level in enumerate(LEVELS_MV):
        stop = (k + 1) * STEP_S
        amplitude, _ = measure.fundamental(table["time"], table["vout"], stop - 2e-6, stop)
        rssi = measure.window_mean(table["time"], table["v(rssi)"], stop - 1e-6, stop)
        print(f"demo: {level} mV in, output fundamental {amplitude:.3f} V, RSSI {rssi:.3f} V")
    os.makedirs(args.out, exist_ok=True)
    plot(table, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
