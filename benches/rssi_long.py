"""RSSI level lengths against long levels."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from atil import measure, spice  # noqa: E402
import rssi_drift  # noqa: E402
import rssi_trim  # noqa: E402

SLOPE_CODE = 16
INTERCEPT_CODE = 32
LONG_LEVEL_S = 20e-6
# A long level's own settling is its last reading against the reading 5 us earlier.
TAIL_S = 5e-6
WINDOW_S = 1e-6


def long_lengths(lengths_s):
    return tuple(max(LONG_LEVEL_S, length) for length in lengths_s)


def compare(time, rssi, lengths_s, offset=0.0):
    """Short-cut minus long reading of each level, and each long level's tail, in volts."""
    long = long_lengths(lengths_s)
    starts = offset + np.concatenate(([0.0], np.cumsum(long)[:-1]))
    differences = measure.settle_differences(time, rssi, starts, lengths_s, long, WINDOW_S)
    tails = measure.settle_differences(time, rssi, starts, [length - TAIL_S for length in long],
                                       long, WINDOW_S)
    return differences, tails


def trim_sequence(folder, header, netlist):
    print("rssi_long: trim reading at 27 C, 1.2 V", file=sys.stderr)
    table = rssi_trim.simulate(folder, "trim_long", spice.header_at(header, temp=27, vdd=1.2),
                               netlist, rssi_trim.TRIM_MV, long_lengths(rssi_trim.TRIM_LEVEL_S),
                               SLOPE_CODE, INTERCEPT_CODE)
    names = [f"trim_{level:g}mv" for level in rssi_trim.TRIM_MV]
    return names, compare(table["time"], table["v(rssi)"], rssi_trim.TRIM_LEVEL_S)


def sweep_sequence(folder, header, netlist):
    print("rssi_long: sweep at the corner's temperature and supply", file=sys.stderr)
    table = rssi_trim.simulate(folder, "sweep_long", header, netlist, rssi_trim.SWEEP_MV,
                               long_lengths(rssi_trim.SWEEP_LEVEL_S), SLOPE_CODE, INTERCEPT_CODE)
    names = [f"sweep_{round(20 * np.log10(level)):02d}db" for level in rssi_trim.SWEEP_MV]
    return names, compare(table["time"], table["v(rssi)"], rssi_trim.SWEEP_LEVEL_S)


def drift_sequence(folder, header, netlist):
    print("rssi_long: drift levels at the corner's temperature and supply", file=sys.stderr)
    spice.run(rssi_drift.deck(header, netlist, long_lengths(rssi_drift.LEVEL_S)), folder,
              "drift_long")
    path = os.path.join(folder, "drift_long.txt")
    os.replace(os.path.join(folder, "drift.txt"), path)
    table = measure.load_wrdata(path, ["time", "v(rssi)"])
    names = [f"drift_{level:g}mv" for level in rssi_drift.LEVELS_MV]
    return names, compare(table["time"], table["v(rssi)"], rssi_drift.LEVEL_S, rssi_drift.GAIN_S)


def report(names, differences, tails):
    for name, difference in zip(names, differences):
        print(f"{name}_diff_mv = {difference * 1e3:.4g}")
    return measure.largest_magnitude(differences), measure.largest_magnitude(tails)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    spice.write_spiceinit(folder)

    # run rssi_trim's sequences, then the drift bench's
    trim_names, (trim_diff, trim_tail) = trim_sequence(folder, header, netlist)
    sweep_names, (sweep_diff, sweep_tail) = sweep_sequence(folder, header, netlist)
    drift_names, (drift_diff, drift_tail) = drift_sequence(folder, header, netlist)
    settle, tail = report(trim_names + sweep_names, trim_diff + sweep_diff, trim_tail + sweep_tail)
    drift_settle, drift_tail = report(drift_names, drift_diff, drift_tail)
    print(f"long_tail_mv = {max(tail, drift_tail) * 1e3:.4g}")
    print(f"drift_settle_err_mv = {drift_settle * 1e3:.4g}")
    print(f"settle_err_mv = {settle * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"rssi_long: failed: {error}", file=sys.stderr)
        sys.exit(1)
