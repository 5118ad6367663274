"""RSSI level lengths against long levels."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from atil import measure, spice, trim  # noqa: E402
import rssi_drift  # noqa: E402
import rssi_trim  # noqa: E402

MID_CODES = (16, 32)
LONG_LEVEL_S = 20e-6
# A long level's own settling is its last reading against the reading 5 us earlier.
TAIL_S = 5e-6
WINDOW_S = 1e-6
SETTLED_V = 0.5e-3
SEQUENCES = ("trim_mid", "trim_trimmed", "sweep_mid", "sweep_trimmed", "drift")


def long_lengths(lengths_s):
    return tuple(max(LONG_LEVEL_S, length) for length in lengths_s)


def level_starts(lengths_s, offset=0.0):
    return offset + np.concatenate(([0.0], np.cumsum(long_lengths(lengths_s))[:-1]))


def compare(time, rssi, lengths_s, offset=0.0):
    """Short-cut minus long reading of each level, and each long level's tail, in volts."""
    long = long_lengths(lengths_s)
    starts = level_starts(lengths_s, offset)
    differences = measure.settle_differences(time, rssi, starts, lengths_s, long, WINDOW_S)
    tails = measure.settle_differences(time, rssi, starts, [length - TAIL_S for length in long],
                                       long, WINDOW_S)
    return differences, tails


def settle_times(time, rssi, lengths_s, offset=0.0):
    """Shortest length of each long level whose reading stays within SETTLED_V of settled."""
    starts = level_starts(lengths_s, offset)
    stops = starts + np.array(long_lengths(lengths_s))
    return measure.level_settle_times(time, rssi, starts, stops, SETTLED_V, WINDOW_S)


def measured(names, time, rssi, lengths_s, offset=0.0):
    differences, tails = compare(time, rssi, lengths_s, offset)
    return names, differences, tails, settle_times(time, rssi, lengths_s, offset)


def parse_sequences(text):
    """The sequences of a --sequences argument such as trim_mid,sweep_trimmed."""
    names = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [name for name in names if name not in SEQUENCES]
    if unknown or not names:
        raise ValueError(f"--sequences takes some of {', '.join(SEQUENCES)}, not {text!r}")
    return names


def trim_sequence(folder, header, netlist, codes, tag):
    slope_code, intercept_code = codes
    print(f"rssi_long: trim levels at 27 C, 1.2 V, codes {slope_code} and {intercept_code}",
          file=sys.stderr)
    table = rssi_trim.simulate(folder, f"trim_long_{tag}", spice.header_at(header, temp=27, vdd=1.2),
                               netlist, rssi_trim.TRIM_MV, long_lengths(rssi_trim.TRIM_LEVEL_S),
                               slope_code, intercept_code)
    names = [f"trim_{tag}_{level:g}mv" for level in rssi_trim.TRIM_MV]
    return measured(names, table["time"], table["v(rssi)"], rssi_trim.TRIM_LEVEL_S)


def sweep_sequence(folder, header, netlist, codes, tag):
    slope_code, intercept_code = codes
    print(f"rssi_long: sweep at the corner's temperature and supply, codes {slope_code} and "
          f"{intercept_code}", file=sys.stderr)
    table = rssi_trim.simulate(folder, f"sweep_long_{tag}", header, netlist, rssi_trim.SWEEP_MV,
                               long_lengths(rssi_trim.SWEEP_LEVEL_S), slope_code, intercept_code)
    names = [f"sweep_{tag}_{round(20 * np.log10(level)):02d}db" for level in rssi_trim.SWEEP_MV]
    return measured(names, table["time"], table["v(rssi)"], rssi_trim.SWEEP_LEVEL_S)


def drift_sequence(folder, header, netlist):
    print("rssi_long: drift levels at the corner's temperature and supply", file=sys.stderr)
    spice.run(rssi_drift.deck(header, netlist, long_lengths(rssi_drift.LEVEL_S)), folder,
              "drift_long")
    path = os.path.join(folder, "drift_long.txt")
    os.replace(os.path.join(folder, "drift.txt"), path)
    table = measure.load_wrdata(path, ["time", "v(rssi)"])
    names = [f"drift_{level:g}mv" for level in rssi_drift.LEVELS_MV]
    return measured(names, table["time"], table["v(rssi)"], rssi_drift.LEVEL_S,
                    rssi_drift.GAIN_S)


def report(results):
    """Print every level's figures; return the largest difference and tail, in volts."""
    differences, tails = [], []
    for names, level_differences, level_tails, times in results:
        for name, difference, time in zip(names, level_differences, times):
            print(f"{name}_diff_mv = {difference * 1e3:.4g}")
            print(f"{name}_settle_us = {time * 1e6:.4g}")
        differences += level_differences
        tails += level_tails
    return measure.largest_magnitude(differences), measure.largest_magnitude(tails)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequences", type=parse_sequences, default=list(SEQUENCES),
                        help=f"run only these of {', '.join(SEQUENCES)} (default: all)")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    spice.write_spiceinit(folder)

    # trim the part as a judging run of rssi_trim does
    trimmed = None
    if any(name.endswith("_trimmed") for name in args.sequences):
        result = rssi_trim.trim_part(folder, header, netlist)
        trimmed = (result.slope_code, result.intercept_code)
        print(f"slope_code = {result.slope_code}")
        print(f"intercept_code = {result.intercept_code}")

    # The trim reads every level at intercept code 32, so its long levels at the
    # trimmed slope code keep that intercept code.
    results = []
    if "trim_mid" in args.sequences:
        results.append(trim_sequence(folder, header, netlist, MID_CODES, "mid"))
    if "trim_trimmed" in args.sequences and trimmed[0] != MID_CODES[0]:
        results.append(trim_sequence(folder, header, netlist, (trimmed[0], MID_CODES[1]), "trimmed"))
    if "sweep_mid" in args.sequences:
        results.append(sweep_sequence(folder, header, netlist, MID_CODES, "mid"))
    if "sweep_trimmed" in args.sequences:
        results.append(sweep_sequence(folder, header, netlist, trimmed, "trimmed"))
    if results:
        settle, tail = report(results)
        print(f"settle_err_mv = {settle * 1e3:.4g}")

    # the drift bench's levels
    if "drift" in args.sequences:
        drift_settle, drift_tail = report([drift_sequence(folder, header, netlist)])
        print(f"drift_settle_err_mv = {drift_settle * 1e3:.4g}")
        tail = max(tail, drift_tail) if results else drift_tail
    print(f"long_tail_mv = {tail * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, trim.TrimError, KeyError, OSError,
            ValueError) as error:
        print(f"rssi_long: failed: {error}", file=sys.stderr)
        sys.exit(1)
