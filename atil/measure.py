"""Waveform measurements for the ATIL benches."""

import numpy as np

F_IF = 2e6


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def load_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. A missing file, an empty table or a
    line that does not parse raises MeasureError.
    """
    header, rows = load_wrdata_columns(path)
    table = {name: rows[:, i] for i, name in enumerate(header)}
    for name in names or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def _check_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, y


def _window(t, t_start, t_stop):
    if t_stop <= t_start:
        raise MeasureError("empty window")
    if t_start < t[0] - 1e-15 or t_stop > t[-1] + 1e-15:
        raise MeasureError(
            f"window {t_start:g}..{t_stop:g} s outside trace {t[0]:g}..{t[-1]:g} s")


def fundamental(t, y, t_start, t_stop, freq=F_IF, points=256):
    """Amplitude and phase (degrees, sine reference) of the component at freq.

    The window must hold a whole number of periods. The trace is resampled on a
    uniform grid of `points` per period, so ngspice's variable time step does not
    bias the sum.
    """
    t, y = _check_trace(t, y)
    _window(t, t_start, t_stop)
    periods = (t_stop - t_start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    count = whole * points
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    samples = np.interp(grid, t, y)
    angle = 2 * np.pi * freq * grid
    in_phase = 2.0 / count * np.sum(samples * np.sin(angle))
    quadrature = 2.0 / count * np.sum(samples * np.cos(angle))
    amplitude = float(np.hypot(in_phase, quadrature))
    phase = float(np.degrees(np.arctan2(quadrature, in_phase)))
    return amplitude, phase


def window_mean(t, y, t_start, t_stop):
    """Time average of y over t_start..t_stop, by the trapezoid rule."""
    t, y = _check_trace(t, y)
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t_stop - t_start))


def level_means(t, y, ends, width=1e-6):
    """Mean of y over the last `width` seconds before each level end."""
    ends = list(ends)
    if not ends:
        raise MeasureError("no levels to read")
    return [window_mean(t, y, end - width, end) for end in ends]


def level_offsets(t, y, reference, ends, width=1e-6):
    """Mean of y - reference over the last `width` seconds before each level end."""
    t, y = _check_trace(t, y)
    _, reference = _check_trace(t, reference)
    return level_means(t, y - reference, ends, width)


def settle_differences(t, y, starts, short, long, width=1e-6):
    """Reading of each level cut at its short length minus its reading at its long length.

    Level k starts at starts[k]. Each reading is the mean over the last `width`
    seconds, so a negative difference is a short reading below the settled one.
    """
    if not len(starts) == len(short) == len(long):
        raise MeasureError("starts and lengths of the levels do not pair up")
    for cut, full in zip(short, long):
        if not width <= cut <= full:
            raise MeasureError(f"level cut at {cut:g} s, not within {width:g} s and its {full:g} s")
    cut = level_means(t, y, [start + length for start, length in zip(starts, short)], width)
    settled = level_means(t, y, [start + length for start, length in zip(starts, long)], width)
    return [a - b for a, b in zip(cut, settled)]


def _integral_at(t, y, area, times):
    """Integral of the piecewise-linear trace from t[0] to each of times."""
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    value = np.interp(times, t, y)
    return area[index] + (times - t[index]) * 0.5 * (y[index] + value)


def window_settle_time(t, y, start, stop, tolerance, width=1e-6, step=10e-9):
    """Time after start from which the mean over the last `width` seconds stays
    within tolerance of that mean at stop.

    The window mean is taken every `step` from start + width to stop, and the
    last exit from the band is interpolated. A level never outside the band
    returns width, the shortest level that can be read.
    """
    t, y = _check_trace(t, y)
    _window(t, start, stop)
    if tolerance <= 0 or width <= 0 or step <= 0:
        raise MeasureError("tolerance, width and step must be positive")
    if stop - start < width:
        raise MeasureError(f"level of {stop - start:g} s is shorter than the {width:g} s window")

    # trailing window means up to the level's end
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    count = int(np.floor((stop - start - width) / step + 1e-9))
    ends = np.append(start + width + step * np.arange(count + 1), stop)
    ends = np.unique(np.minimum(ends, stop))
    means = (_integral_at(t, y, area, ends) - _integral_at(t, y, area, ends - width)) / width
    final = means[-1]

    # last exit from the band
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if outside.size == 0:
        return float(width)
    last = outside[-1]
    target = final + np.sign(means[last] - final) * tolerance
    fraction = (target - means[last]) / (means[last + 1] - means[last])
    return float(ends[last] + fraction * (ends[last + 1] - ends[last]) - start)


def level_settle_times(t, y, starts, stops, tolerance, width=1e-6):
    """window_settle_time of each level, from starts[k] to stops[k]."""
    starts, stops = list(starts), list(stops)
    if not starts or len(starts) != len(stops):
        raise MeasureError("starts and stops of the levels do not pair up")
    return [window_settle_time(t, y, start, stop, tolerance, width)
            for start, stop in zip(starts, stops)]


def largest_magnitude(values):
    """The largest |value|, which fails on a missing or non-finite value."""
    value, _ = worst(values, 0.0)
    return abs(value)


def crossings(t, y, level=0.0):
    """Interpolated times where y crosses level, with the sign of each edge."""
    t, y = _check_trace(t, y)
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    y0, y1 = y[index] - level, y[index + 1] - level
    times = t[index] + (t[index + 1] - t[index]) * (-y0) / (y1 - y0)
    return times, np.where(above[index + 1], 1, -1)


def duty_cycle(t, y, t_start, periods, freq=F_IF):
    """Share in percent of each whole period after t_start with y above zero.

    Periods run from rising crossing to rising crossing, so the input's phase
    does not matter. Returns the list of per-period duties; fewer than
    `periods` whole periods in the trace raises MeasureError.
    """
    t, y = _check_trace(t, y)
    times, signs = crossings(t, y)
    keep = times >= t_start
    times, signs = times[keep], signs[keep]
    rising = times[signs > 0]
    if len(rising) < periods + 1:
        raise MeasureError(f"only {max(len(rising) - 1, 0)} whole periods after {t_start:g} s")
    duties = []
    for k in range(periods):
        start, stop = rising[k], rising[k + 1]
        span = stop - start
        if abs(span * freq - 1) > 0.2:
            raise MeasureError(f"period {k} lasts {span:g} s, not one cycle of {freq:g} Hz")
        falls = times[(signs < 0) & (times > start) & (times < stop)]
        if len(falls) != 1:
            raise MeasureError(f"period {k} has {len(falls)} falling crossings")
        duties.append(100.0 * (falls[0] - start) / span)
    return duties


def settle_time(t, y, final, tolerance, t_from):
    """Time after t_from until y enters final +/- tolerance and stays there.

    A trace still outside the band at its end has not settled and raises
    MeasureError.
    """
    t, y = _check_trace(t, y)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.abs(y - final) > tolerance
    after = t >= t_from
    if not np.any(after):
        raise MeasureError(f"trace ends before {t_from:g} s")
    if outside[-1]:
        raise MeasureError("trace is outside the band at its end")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the entry into the band
    target = final + np.sign(y[last] - final) * tolerance
    y0, y1 = y[last], y[last + 1]
    fraction = 0.0 if y1 == y0 else (target - y0) / (y1 - y0)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_from)


def envelope(t, y, t_start, t_stop, freq=F_IF):
    """Fundamental amplitude over each whole period from t_start to t_stop.

    Returns (period centre times, amplitudes).
    """
    count = int(np.floor((t_stop - t_start) * freq + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than one period")
    centres, amplitudes = [], []
    for k in range(count):
        start = t_start + k / freq
        amplitude, _ = fundamental(t, y, start, start + 1 / freq, freq)
        centres.append(start + 0.5 / freq)
        amplitudes.append(amplitude)
    return np.array(centres), np.array(amplitudes)


def worst(values, target):
    """The value farthest from target (either side), with its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if any(v is None or not np.isfinite(v) for v in values):
        raise MeasureError("a value is missing or not finite")
    index = max(range(len(values)), key=lambda i: abs(values[i] - target))
    return values[index], index


def db20(ratio):
    if ratio <= 0:
        raise MeasureError("ratio must be positive for dB")
    return 20.0 * np.log10(ratio)


def phase_spread(phases):
    """Max minus min of phases in degrees, after unwrapping about the first."""
    if len(phases) < 2:
        raise MeasureError("need at least two phases")
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        delta = (phase - unwrapped[0] + 180.0) % 360.0 - 180.0
        unwrapped.append(unwrapped[0] + delta)
    return float(max(unwrapped) - min(unwrapped))


def load_ac_wrdata(path, names):
    """Read an ngspice wrdata file of complex vectors over frequency.

    wrdata writes each complex vector as a real and an imaginary column under
    one name. Returns the frequency and a dict of name to complex array.
    """
    header, rows = load_wrdata_columns(path)
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise MeasureError(f"{path}: header {header} is not frequency and complex pairs")
    values = {}
    for k in range(1, len(header), 2):
        if header[k] != header[k + 1]:
            raise MeasureError(f"{path}: column {header[k]} has no imaginary part")
        values[header[k]] = rows[:, k] + 1j * rows[:, k + 1]
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no column {name}")
    return rows[:, 0], values


def load_wrdata_columns(path):
    """Header words and the rows of a wrdata file, as read."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(lines[0]):
        raise MeasureError(f"{path}: rows do not match the header {lines[0]}")
    return lines[0], rows


def loop_gain(v_return, v_inject, i_driver, i_load):
    """Loop gain at a break from a voltage and a current injection run.

    The voltage run gives v_inject on the driven side of the series source and
    v_return on the driving side. The current run gives the injected current's
    parts into the driving side (i_driver) and into the driven side (i_load).
    Middlebrook's combination holds for a break of any impedance and for a
    bilateral path. A negative feedback loop has a positive real gain at low
    frequency.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_return, v_inject, i_driver, i_load)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1:
        raise MeasureError("injection runs differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("injection run holds a value that is not finite")
    v_return, v_inject, i_driver, i_load = arrays
    if np.any(v_inject == 0) or np.any(i_load == 0):
        raise MeasureError("injection run divides by zero")
    voltage_gain = -v_return / v_inject
    current_gain = i_driver / i_load
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(freq, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The phase is unwrapped from the lowest frequency, where the loop must have
    more than unity gain and a phase within 90 degrees of zero. Where the gain
    crosses 0 dB more than once, the smallest margin and the highest crossing
    are returned. A loop that never crosses 0 dB raises MeasureError.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 2:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and rising")
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")

    # magnitude and unwrapped phase
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain is {gain_db[0]:.3g} dB at {freq[0]:g} Hz, below unity")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase is {phase[0]:.4g} deg at {freq[0]:g} Hz, not negative feedback")

    # interpolate each 0 dB crossing on a log frequency axis
    above = gain_db > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise MeasureError(f"loop gain does not cross 0 dB up to {freq[-1]:g} Hz")
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_freq = np.log10(freq)
    crossings = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    margins = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(np.min(margins)), float(crossings[-1])
