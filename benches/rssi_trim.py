"""RSSI trim and trimmed sweep."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from atil import measure, spice, trim  # noqa: E402

TRIM_MV = (trim.LOW_INPUT * 1e3, trim.HIGH_INPUT * 1e3)
SWEEP_MV = tuple(1.0 * 10 ** (db / 20) for db in range(0, 41, 5))

# Each level lasts until the mean over its last 1 us stays within 0.5 mV of
# the same level held 20 us, in the slowest of the rssi_long runs at mid and
# at trimmed codes (doc/design_failures.rst, "Level lengths from long runs").
# The first level of each run starts from the operating point with no signal,
# and the trim's 100 mV level is a 30 dB step.
TRIM_LEVEL_S = (6.0e-6, 6.4e-6)
SWEEP_LEVEL_S = (5.7e-6, 4.9e-6, 5.0e-6, 5.0e-6, 5.1e-6, 5.1e-6, 5.1e-6, 5.0e-6, 5.0e-6)
WINDOW_S = 1e-6
ISUM_PROBES = ("xdut.xrssi.sense", "xdut.xrssi.vref")


def level_ends(lengths_s):
    return list(np.cumsum(lengths_s))


def pwl(levels_mv, lengths_s):
    """PWL time and value words that hold each level for its length."""
    if len(levels_mv) != len(lengths_s) or not levels_mv:
        raise ValueError("every level needs one length")
    words, start = [], 0.0
    for k, (level, stop) in enumerate(zip(levels_mv, level_ends(lengths_s))):
        words += [f"{start + (1e-9 if k else 0):.9g}", f"{level * 1e-3:.6g}",
                  f"{stop:.9g}", f"{level * 1e-3:.6g}"]
        start = stop
    return words


def deck(header, netlist, levels_mv, lengths_s, slope_code, intercept_code, output="rssi.txt",
         probes=()):
    """One continuous run over the levels, saving the RSSI and the probed nodes."""
    includes = "\n".join(f".include {os.path.join(spice.ROOT, f)}" for f in spice.TOP_FILES)
    nodes = " ".join(("rssi",) + tuple(probes))
    vectors = " ".join(f"v({node})" for node in ("rssi",) + tuple(probes))
    return f"""ATIL RSSI sweep
{header}
.include {netlist}
{includes}
.param intcode={intercept_code} slpcode={slope_code} phase=0
vamp AMP 0 PWL({' '.join(pwl(levels_mv, lengths_s))})
ven ENS 0 {{vdd}}
.control
set wr_singlescale
set wr_vecnames
save {nodes}
tran 10n {level_ends(lengths_s)[-1]:.9g} 0 10n
wrdata {output} {vectors}
.endc
.end
"""


def simulate(folder, name, header, netlist, levels_mv, lengths_s, slope_code, intercept_code,
             probes=()):
    """Run one level sequence and return its waveform table."""
    output = name + ".txt"
    text = deck(header, netlist, levels_mv, lengths_s, slope_code, intercept_code, output, probes)
    spice.run(text, folder, name)
    columns = ["time", "v(rssi)"] + [f"v({node})" for node in probes]
    return measure.load_wrdata(os.path.join(folder, output), columns)


def rssi_readings(table, lengths_s):
    return measure.level_means(table["time"], table["v(rssi)"], level_ends(lengths_s), WINDOW_S)


def isum_errors(table, lengths_s):
    """Summing node minus VREF over each reading window, in volts."""
    sense, reference = (table[f"v({node})"] for node in ISUM_PROBES)
    return measure.level_offsets(table["time"], sense, reference, level_ends(lengths_s), WINDOW_S)


def temperature_tag(temp):
    """A figure-name tag for a temperature: m40c for -40 C, 85c for 85 C."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def parse_temperatures(text):
    """The judging temperatures of a --temps argument such as -40,85."""
    try:
        temps = [float(word) for word in text.split(",")]
    except ValueError as error:
        raise ValueError(f"--temps takes numbers separated by commas, not {text!r}") from error
    if not temps:
        raise ValueError("--temps names no temperature")
    return temps


def trim_part(folder, header, netlist):
    """The production trim at 27 C and 1.2 V, each reading its own run."""
    trim_header = spice.header_at(header, temp=27, vdd=1.2)
    count = [0]

    def read(slope_code, intercept_code):
        count[0] += 1
        print(f"rssi_trim: trim reading {count[0]} at slope {slope_code}, intercept {intercept_code}",
              file=sys.stderr)
        table = simulate(folder, f"trim{count[0]}", trim_header, netlist, TRIM_MV, TRIM_LEVEL_S,
                         slope_code, intercept_code)
        return rssi_readings(table, TRIM_LEVEL_S)

    # The judging sweep follows the trim, so the trim's own check reading is left out.
    return trim.run_trim(read, log=lambda text: print(text, file=sys.stderr), check=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temps", type=parse_temperatures,
                        help="judge the trimmed part at these temperatures (default: the row's)")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    spice.write_spiceinit(folder)
    result = trim_part(folder, header, netlist)
    first = result.readings[0]
    raw = trim.error_db(np.array(TRIM_MV) * 1e-3, np.array(first[2:]))
    print(f"slope_code = {result.slope_code}")
    print(f"intercept_code = {result.intercept_code}")
    print(f"untrimmed_err_db = {raw:.4g}")

    # sweep the trimmed part at each judging temperature
    vin = np.array(SWEEP_MV) * 1e-3
    errors, isum = [], []
    for judge_temp in args.temps or [temp]:
        tag = f"_{temperature_tag(judge_temp)}" if args.temps else ""
        print(f"rssi_trim: sweep at {judge_temp:g} C, {vdd:g} V", file=sys.stderr)
        table = simulate(folder, f"sweep{tag}", spice.header_at(header, temp=judge_temp, vdd=vdd),
                         netlist, SWEEP_MV, SWEEP_LEVEL_S, result.slope_code,
                         result.intercept_code, ISUM_PROBES)
        swept = rssi_readings(table, SWEEP_LEVEL_S)
        for level, value in zip(SWEEP_MV, swept):
            print(f"rssi_{round(20 * np.log10(level)):02d}db{tag}_v = {value:.6g}")
        errors.append(trim.error_db(vin, np.array(swept)))
        isum += isum_errors(table, SWEEP_LEVEL_S)
        if args.temps:
            print(f"err{tag}_db = {errors[-1]:.4g}")
    print(f"err_db = {max(errors):.4g}")
    print(f"isum_err_mv = {measure.largest_magnitude(isum) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, trim.TrimError, KeyError, OSError,
            ValueError) as error:
        print(f"rssi_trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
