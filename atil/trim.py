"""Two-point production trim of the ATIL RSSI."""

from dataclasses import dataclass

import numpy as np

SLOPE_V_PER_DB = 0.012
INTERCEPT_V = 0.25
LOW_INPUT = 3e-3
HIGH_INPUT = 100e-3
PIVOT_INPUT = 10e-3


class TrimError(ValueError):
    """A reading that the trim cannot use."""


def input_db(vin):
    vin = np.asarray(vin, dtype=float)
    if np.any(vin <= 0):
        raise TrimError("input amplitude must be positive")
    return 20.0 * np.log10(vin / 1e-3)


def ideal_rssi(vin):
    """The specification's line: 0.25 V at 1 mV, 12 mV/dB."""
    return INTERCEPT_V + SLOPE_V_PER_DB * input_db(vin)


def error_db(vin, rssi):
    """Largest |RSSI - line| over the sweep, in dB of the 12 mV/dB line."""
    vin = np.asarray(vin, dtype=float)
    rssi = np.asarray(rssi, dtype=float)
    if vin.shape != rssi.shape or vin.size == 0:
        raise TrimError("inputs and readings must pair up")
    if not np.all(np.isfinite(rssi)):
        raise TrimError("a reading is not finite")
    return float(np.max(np.abs(rssi - ideal_rssi(vin))) / SLOPE_V_PER_DB)


@dataclass(frozen=True)
class TrimLaw:
    """How the two codes move the RSSI.

    slope_step is the relative change of the transimpedance per slope code.
    intercept_step is the RSSI change per intercept code where the slope reads
    12 mV/dB (negative where a larger code lowers the RSSI). It scales with the
    transimpedance like every current into the summing node, and so with the
    measured slope, because the rectifier and DAC currents share one reference.
    """

    slope_step: float = 0.0135
    slope_mid: int = 16
    slope_max: int = 31
    intercept_step: float = -0.00375
    intercept_mid: int = 32
    intercept_max: int = 63

    def gain(self, slope_code):
        return 1.0 + self.slope_step * (slope_code - self.slope_mid)


@dataclass
class TrimResult:
    slope_code: int
    intercept_code: int
    readings: list
    pivot_error_db: float | None


def _check_pair(pair):
    low, high = pair
    if not (np.isfinite(low) and np.isfinite(high)):
        raise TrimError("a reading is not finite")
    if high <= low:
        raise TrimError(f"RSSI at 100 mV ({high:.4f} V) is not above RSSI at 3 mV ({low:.4f} V)")
    return float(low), float(high)


def _pivot_error(low, high):
    """Line through both readings, judged at 10 mV against the ideal line."""
    span = input_db(HIGH_INPUT) - input_db(LOW_INPUT)
    estimate = low + (high - low) * (input_db(PIVOT_INPUT) - input_db(LOW_INPUT)) / span
    return float(estimate - ideal_rssi(PIVOT_INPUT))


def choose_slope_code(low, high, law):
    span = input_db(HIGH_INPUT) - input_db(LOW_INPUT)
    slope_mid = (high - low) / span
    codes = np.arange(law.slope_max + 1)
    slopes = slope_mid * np.array([law.gain(c) for c in codes]) / law.gain(law.slope_mid)
    return int(codes[np.argmin(np.abs(slopes - SLOPE_V_PER_DB))])


def choose_intercept_code(pivot_error, slope, law):
    """Intercept code for a pivot error read where the slope is slope (V/dB)."""
    if not slope > 0:
        raise TrimError(f"slope {slope} V/dB cannot scale the intercept step")
    step = law.intercept_step * slope / SLOPE_V_PER_DB
    code = law.intercept_mid - int(round(pivot_error / step))
    return int(min(max(code, 0), law.intercept_max))


def _slope(low, high):
    return (high - low) / (input_db(HIGH_INPUT) - input_db(LOW_INPUT))


def refine_slope_code(first, second, law):
    """Secant step from two (code, slope) readings onto 12 mV/dB.

    The slope code scales more than the nominal law says (the summing node
    moves with the code, and the offset source's output resistance moves with
    it), so the second reading corrects the first choice. Across the SLP4 step
    the summing node's impedance changes, and two neighbouring codes can read
    almost the same slope, so the measured slope per code is held within half
    and twice the nominal one before the step is taken.
    """
    (code_a, slope_a), (code_b, slope_b) = first, second
    if code_a == code_b:
        return code_b
    nominal = slope_a * law.slope_step / law.gain(code_a)
    per_code = (slope_b - slope_a) / (code_b - code_a)
    per_code = min(max(per_code, 0.5 * nominal), 2.0 * nominal)
    code = code_b + (SLOPE_V_PER_DB - slope_b) / per_code
    return int(min(max(round(code), 0), law.slope_max))


def run_trim(read, law=TrimLaw(), log=print, check=True):
    """Set both codes from readings at 3 mV and 100 mV.

    read(slope_code, intercept_code) returns the RSSI at 3 mV and at 100 mV.
    The slope code is chosen from a reading at mid codes by the nominal law and
    corrected once from a reading at that code. The intercept code is then set
    from a reading at the final slope code, whose slope scales the intercept
    step, and a last reading checks the result. The check sets no code, so a
    caller that judges the trimmed part with a sweep of its own can leave it
    out (check=False, and pivot_error_db is None).
    """
    readings = []

    def take(slope_code, intercept_code):
        low, high = _check_pair(read(slope_code, intercept_code))
        readings.append((slope_code, intercept_code, low, high))
        return low, high

    low, high = take(law.slope_mid, law.intercept_mid)
    slope_code = choose_slope_code(low, high, law)
    log(f"trim: mid codes read {low:.4f} V and {high:.4f} V, slope code {slope_code}")

    if slope_code != law.slope_mid:
        mid_slope = _slope(low, high)
        low, high = take(slope_code, law.intercept_mid)
        refined = refine_slope_code((law.slope_mid, mid_slope), (slope_code, _slope(low, high)), law)
        log(f"trim: slope {_slope(low, high) * 1e3:.3f} mV/dB at code {slope_code}, refined code {refined}")
        if refined != slope_code:
            slope_code = refined
            low, high = take(slope_code, law.intercept_mid)

    error = _pivot_error(low, high)
    intercept_code = choose_intercept_code(error, _slope(low, high), law)
    log(f"trim: pivot error {error * 1e3:.2f} mV, intercept code {intercept_code}")
    if not check:
        return TrimResult(slope_code, intercept_code, readings, None)

    low, high = take(slope_code, intercept_code)
    pivot_error_db = _pivot_error(low, high) / SLOPE_V_PER_DB
    log(f"trim: check reads {low:.4f} V and {high:.4f} V, pivot error {pivot_error_db:.2f} dB")
    return TrimResult(slope_code, intercept_code, readings, pivot_error_db)
