"""RSSI and chain gain drift over temperature at fixed mid codes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from atil import measure, spice, trim  # noqa: E402

SLOPE_CODE = 16
INTERCEPT_CODE = 32
GAIN_MV = 0.1
GAIN_S = 4e-6
LEVELS_MV = [1.0, 3.0, 10.0, 30.0, 100.0]
# Each RSSI level is held until its last 1 us reads within 0.5 mV of the
# settled RSSI at slow (rssi_long at slow, doc/design_failures.rst, "Level
# lengths from long runs"). The steps are 10 dB, and the first follows 4 us of
# the gain level.
LEVEL_S = (6e-6,) * 5
WINDOW_S = 1e-6
TEMPERATURES = [-40, 85]


def level_ends(lengths_s=LEVEL_S):
    """End of each RSSI level, after the gain level."""
    if len(lengths_s) != len(LEVELS_MV):
        raise ValueError("every RSSI level needs one length")
    return list(GAIN_S + np.cumsum(lengths_s))


def pwl(lengths_s=LEVEL_S):
    """Time and level pairs: the gain level first, then each RSSI level."""
    points = [(0.0, GAIN_MV), (GAIN_S, GAIN_MV)]
    start = GAIN_S
    for level, stop in zip(LEVELS_MV, level_ends(lengths_s)):
        points += [(start + 1e-9, level), (stop, level)]
        start = stop
    return points


def deck(header, netlist, lengths_s=LEVEL_S):
    """One continuous run of the gain level and the RSSI levels."""
    points = " ".join(f"{t:.9g} {level * 1e-3:.6g}" for t, level in pwl(lengths_s))
    stop = level_ends(lengths_s)[-1]
    includes = "\n".join(f".include {os.path.join(spice.ROOT, f)}" for f in spice.TOP_FILES)
    return f"""ATIL RSSI drift run
{header}
.include {netlist}
{includes}
.param intcode={INTERCEPT_CODE} slpcode={SLOPE_CODE} phase=0
vamp AMP 0 PWL({points})
ven ENS 0 {{vdd}}
.control
set wr_singlescale
set wr_vecnames
save rssi outp outn xdut.isum xdut.xrssi.sense xdut.xrssi.vref
tran 20n {stop:.9g} 0 20n
wrdata drift.txt v(rssi) v(outp) v(outn) v(xdut.xrssi.sense) v(xdut.xrssi.vref)
.endc
.end
"""


def readings(table):
    """Chain gain in dB, the RSSI at each level and the worst summing-node error."""
    time = table["time"]
    out = table["v(outp)"] - table["v(outn)"]
    amplitude, _ = measure.fundamental(time, out, GAIN_S - 2e-6, GAIN_S)
    gain_db = measure.db20(amplitude / (GAIN_MV * 1e-3))
    ends = level_ends()
    rssi = measure.level_means(time, table["v(rssi)"], ends, WINDOW_S)
    error = measure.level_offsets(time, table["v(xdut.xrssi.sense)"], table["v(xdut.xrssi.vref)"],
                                  ends, WINDOW_S)
    return gain_db, np.array(rssi), np.array(error)


def drift(base, other):
    """RSSI change in dB of the 12 mV/dB line, level by level."""
    base, other = np.asarray(base, dtype=float), np.asarray(other, dtype=float)
    if base.shape != other.shape or not np.all(np.isfinite(base)) or not np.all(np.isfinite(other)):
        raise measure.MeasureError("RSSI readings missing or not finite")
    return (other - base) / trim.SLOPE_V_PER_DB


def run_at(folder, header, netlist, temp):
    name = f"drift_{temp:g}".replace("-", "m")
    print(f"rssi_drift: run at {temp:g} C", file=sys.stderr)
    spice.run(deck(spice.header_at(header, temp=temp), netlist), folder, name)
    path = os.path.join(folder, name + ".txt")
    os.replace(os.path.join(folder, "drift.txt"), path)
    names = ["time", "v(rssi)", "v(outp)", "v(outn)", "v(xdut.xrssi.sense)", "v(xdut.xrssi.vref)"]
    return readings(measure.load_wrdata(path, names))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    spice.write_spiceinit(folder)

    # read the trim temperature first, then each end
    gain27, rssi27, error27 = run_at(folder, header, netlist, 27)
    worst_rssi, worst_gain, worst_error = 0.0, 0.0, float(np.max(np.abs(error27)))
    print(f"isum_err_27c_mv = {np.max(np.abs(error27)) * 1e3:.4g}")
    for temp in TEMPERATURES:
        gain, rssi, error = run_at(folder, header, netlist, temp)
        change = drift(rssi27, rssi)
        tag = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        for level, value in zip(LEVELS_MV, change):
            print(f"drift_{tag}c_{level:g}mv_db = {value:.4g}")
        print(f"gain_drift_{tag}c_db = {gain - gain27:.4g}")
        print(f"isum_err_{tag}c_mv = {np.max(np.abs(error)) * 1e3:.4g}")
        worst_rssi = max(worst_rssi, float(np.max(np.abs(change))))
        worst_gain = max(worst_gain, abs(gain - gain27))
        worst_error = max(worst_error, float(np.max(np.abs(error))))
    print(f"gain_27c_db = {gain27:.5g}")
    print(f"rssi_drift_db = {worst_rssi:.4g}")
    print(f"gain_drift_db = {worst_gain:.4g}")
    print(f"isum_err_mv = {worst_error * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, KeyError, OSError) as error:
        print(f"rssi_drift: failed: {error}", file=sys.stderr)
        sys.exit(1)
