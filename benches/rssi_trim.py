"""RSSI trim at 27 C and 1.2 V, then the trimmed sweep at the row's conditions or at --temps."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from atil import measure, spice, trim  # noqa: E402

STEP_S = 4e-6
SWEEP_MV = [1.0 * 10 ** (db / 20) for db in range(0, 41, 5)]


def deck(header, netlist, levels_mv, slope_code, intercept_code):
    """A continuous run over input levels of 4 us each, saving the RSSI."""
    points = []
    for k, level in enumerate(levels_mv):
        start, stop = k * STEP_S, (k + 1) * STEP_S
        points += [f"{start + (1e-9 if k else 0):.9g}", f"{level * 1e-3:.6g}",
                   f"{stop:.9g}", f"{level * 1e-3:.6g}"]
    includes = "\n".join(f".include {os.path.join(spice.ROOT, f)}" for f in spice.TOP_FILES)
    return f"""ATIL RSSI sweep
{header}
.include {netlist}
{includes}
.param intcode={intercept_code} slpcode={slope_code} phase=0
vamp AMP 0 PWL({' '.join(points)})
ven ENS 0 {{vdd}}
.control
set wr_singlescale
set wr_vecnames
save rssi
tran 10n {len(levels_mv) * STEP_S:.9g} 0 10n
wrdata rssi.txt v(rssi)
.endc
.end
"""


def readings(folder, name, header, netlist, levels_mv, slope_code, intercept_code):
    # Every judging condition of a corner repeats the same trim readings at 27 C and 1.2 V,
    # and a corner's own condition repeats one of its sweeps, so the runs are kept by content.
    text = deck(header, netlist, levels_mv, slope_code, intercept_code)
    spice.run_cached(text, folder, name, ["rssi.txt"])
    table = measure.load_wrdata(os.path.join(folder, "rssi.txt"), ["time", "v(rssi)"])
    os.replace(os.path.join(folder, "rssi.txt"), os.path.join(folder, name + ".txt"))
    return [measure.window_mean(table["time"], table["v(rssi)"], (k + 1) * STEP_S - 1e-6,
                                (k + 1) * STEP_S) for k in range(len(levels_mv))]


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
    trim_header = spice.header_at(header, temp=27, vdd=1.2)
    levels = [trim.LOW_INPUT * 1e3, trim.HIGH_INPUT * 1e3]
    count = [0]

    def read(slope_code, intercept_code):
        count[0] += 1
        print(f"rssi_trim: trim reading {count[0]} at slope {slope_code}, intercept {intercept_code}",
              file=sys.stderr)
        return readings(folder, f"trim{count[0]}", trim_header, netlist, levels,
                        slope_code, intercept_code)

    # The sweep below judges the trimmed part, so the trim's own check reading is left out.
    result = trim.run_trim(read, log=lambda text: print(text, file=sys.stderr), check=False)
    first = result.readings[0]
    raw = trim.error_db(np.array(levels) * 1e-3, np.array(first[2:]))
    print(f"slope_code = {result.slope_code}")
    print(f"intercept_code = {result.intercept_code}")
    print(f"untrimmed_err_db = {raw:.4g}")

    # sweep the trimmed part at each judging temperature
    vin = np.array(SWEEP_MV) * 1e-3
    errors = []
    for judge_temp in args.temps or [temp]:
        tag = f"_{temperature_tag(judge_temp)}" if args.temps else ""
        print(f"rssi_trim: sweep at {judge_temp:g} C, {vdd:g} V", file=sys.stderr)
        swept = readings(folder, f"sweep{tag}", spice.header_at(header, temp=judge_temp, vdd=vdd),
                         netlist, SWEEP_MV, result.slope_code, result.intercept_code)
        for level, value in zip(SWEEP_MV, swept):
            print(f"rssi_{round(20 * np.log10(level)):02d}db{tag}_v = {value:.6g}")
        errors.append(trim.error_db(vin, np.array(swept)))
        if args.temps:
            print(f"err{tag}_db = {errors[-1]:.4g}")
    print(f"err_db = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, trim.TrimError, KeyError, OSError) as error:
        print(f"rssi_trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
