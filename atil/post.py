"""Figures from the waveforms that the ATIL benches write.

Run from the project root after a bench deck: python3 -m atil.post BENCH.
The deck's data files are read from $SIGNOFF_DIR (or the folder given with
--dir), and every figure is printed as 'name = value'.
"""

import argparse
import glob
import os
import sys

import numpy as np

from atil import measure
from atil.measure import F_IF, MeasureError

PERIOD = 1.0 / F_IF
LIMITER_STEPS_MV = [2, 5, 10, 30, 100, 300]
LIMITER_STEP_S = 3e-6
WAKE_AMPLITUDES_MV = [2, 100]
WAKE_ENABLE_S = [1e-6, 1.125e-6, 1.25e-6, 1.375e-6]


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def gain(folder):
    table = measure.load_wrdata(os.path.join(folder, "gain.txt"), ["time", "vout"])
    amplitude, phase = measure.fundamental(table["time"], table["vout"], 2e-6, 4e-6)
    emit("out_uv", amplitude * 1e6)
    emit("phase_deg", phase)
    emit("gain_db", measure.db20(amplitude / 100e-6))


def limiter(folder):
    table = measure.load_wrdata(os.path.join(folder, "limiter.txt"), ["time", "vout"])
    amplitudes, phases = [], []
    for k, level in enumerate(LIMITER_STEPS_MV):
        start = k * LIMITER_STEP_S + 1e-6
        amplitude, phase = measure.fundamental(table["time"], table["vout"], start, start + 4 * PERIOD)
        amplitudes.append(amplitude)
        phases.append(phase)
        emit(f"out_{level}mv_v", amplitude)
        emit(f"phase_{level}mv_deg", phase)
    emit("flat_db", measure.db20(max(amplitudes) / min(amplitudes)))
    emit("phase_var_deg", measure.phase_spread(phases))


def duty(folder):
    table = measure.load_wrdata(os.path.join(folder, "duty.txt"), ["time", "vout"])
    duties = measure.duty_cycle(table["time"], table["vout"], table["time"][0], 4)
    for k, value in enumerate(duties):
        emit(f"period{k}_pct", value)
    value, _ = measure.worst(duties, 50.0)
    emit("duty_pct", value)


def supply(folder):
    table = measure.load_wrdata(os.path.join(folder, "supply.txt"), ["time", "idd"])
    quiet = measure.window_mean(table["time"], table["idd"], 1e-6, 2e-6)
    loud = measure.window_mean(table["time"], table["idd"], 4e-6, 5e-6)
    down = measure.window_mean(table["time"], table["idd"], 25e-6, 30e-6)
    emit("active_quiet_ma", quiet * 1e3)
    emit("active_300mv_ma", loud * 1e3)
    emit("active_ma", max(quiet, loud) * 1e3)
    emit("pd_ua", down * 1e6)


def wake_run(path, enable):
    """Settling of one wake-up run: output within 1 dB, RSSI within 12 mV."""
    table = measure.load_wrdata(path, ["time", "vout", "v(rssi)"])
    t, vout, rssi = table["time"], table["vout"], table["v(rssi)"]
    stop = t[-1]
    centres, envelope = measure.envelope(t, vout, enable, stop)
    final_out = float(np.mean(envelope[-2:]))
    envelope_db = 20 * np.log10(np.maximum(envelope, 1e-9) / final_out)
    # the envelope is one value a period, so the band entry is rounded up to a period end
    out_settle = measure.settle_time(centres + 0.5 * PERIOD, envelope_db, 0.0, 1.0, enable)
    final_rssi = measure.window_mean(t, rssi, stop - 1e-6, stop)
    rssi_settle = measure.settle_time(t, rssi, final_rssi, 0.012, enable)
    return out_settle, rssi_settle, final_out, final_rssi


def wake(folder):
    paths = sorted(glob.glob(os.path.join(folder, "wake_[0-9]*")),
                   key=lambda p: int(os.path.basename(p)[5:]))
    expected = len(WAKE_AMPLITUDES_MV) * len(WAKE_ENABLE_S)
    if len(paths) != expected:
        raise MeasureError(f"found {len(paths)} wake runs, expected {expected}")
    slowest = []
    for index, path in enumerate(paths):
        level = WAKE_AMPLITUDES_MV[index // len(WAKE_ENABLE_S)]
        enable = WAKE_ENABLE_S[index % len(WAKE_ENABLE_S)]
        out_settle, rssi_settle, final_out, final_rssi = wake_run(path, enable)
        tag = f"{level}mv_{index % len(WAKE_ENABLE_S)}"
        emit(f"out_{tag}_us", out_settle * 1e6)
        emit(f"rssi_{tag}_us", rssi_settle * 1e6)
        emit(f"final_rssi_{tag}_v", final_rssi)
        slowest.append(max(out_settle, rssi_settle))
    emit("settle_us", max(slowest) * 1e6)


BENCHES = {"gain": gain, "limiter": limiter, "duty": duty, "supply": supply, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    print(f"post: {args.bench} in {args.dir}", file=sys.stderr)
    try:
        BENCHES[args.bench](args.dir)
    except MeasureError as error:
        print(f"post: {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
