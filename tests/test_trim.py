"""Tests of the two-point RSSI trim on a synthetic RSSI."""

import numpy as np
import pytest

from atil import trim
from atil.trim import TrimLaw, TrimError

LAW = TrimLaw()


def synthetic(slope_error, intercept_error_v, law=LAW, true_step=None):
    """An RSSI with a known slope error, intercept error and trim law.

    Returns a reader for run_trim and a function of (vin, codes) for sweeps.
    Slope errors and the slope code both pivot about 0.7 V, the summing node,
    because the summed current crosses zero there. The slope error stands for
    the transimpedance's spread, so it scales the DAC's offset as well.
    """
    step = law.slope_step if true_step is None else true_step

    def rssi(vin, slope_code, intercept_code):
        gain = 1.0 + step * (slope_code - law.slope_mid)
        raw = 0.7 + (trim.ideal_rssi(vin) - 0.7) * (1 + slope_error) + intercept_error_v
        offset = law.intercept_step * (intercept_code - law.intercept_mid) * (1 + slope_error)
        return 0.7 + gain * (raw - 0.7 + offset)

    def read(slope_code, intercept_code):
        return (rssi(trim.LOW_INPUT, slope_code, intercept_code),
                rssi(trim.HIGH_INPUT, slope_code, intercept_code))

    return read, rssi


@pytest.mark.parametrize("slope_error", [-0.15, -0.05, 0.0, 0.05, 0.15])
@pytest.mark.parametrize("intercept_error", [-0.04, 0.0, 0.03])
def test_trim_recovers_line(slope_error, intercept_error):
    read, rssi = synthetic(slope_error, intercept_error)
    result = trim.run_trim(read, LAW, log=lambda _: None)
    vin = np.logspace(0, 2, 9) * 1e-3
    swept = rssi(vin, result.slope_code, result.intercept_code)
    # half a slope step over 20 dB and half an intercept step
    half_step_db = abs(LAW.intercept_step) / 2 / trim.SLOPE_V_PER_DB
    assert trim.error_db(vin, swept) < 0.2 + half_step_db
    assert abs(result.pivot_error_db) < half_step_db + 0.01


def test_slope_code_direction():
    read, _ = synthetic(-0.15, 0.0)
    low_slope = trim.run_trim(read, LAW, log=lambda _: None).slope_code
    read, _ = synthetic(0.15, 0.0)
    high_slope = trim.run_trim(read, LAW, log=lambda _: None).slope_code
    # a steep raw slope needs less transimpedance
    assert low_slope > LAW.slope_mid > high_slope
    assert low_slope == pytest.approx(16 + (1 / 0.85 - 1) / 0.0135, abs=1)


def test_intercept_code_direction():
    read, _ = synthetic(0.0, +0.02)
    high = trim.run_trim(read, LAW, log=lambda _: None).intercept_code
    read, _ = synthetic(0.0, -0.02)
    low = trim.run_trim(read, LAW, log=lambda _: None).intercept_code
    # RSSI 20 mV high and a step of -3.75 mV a code: five codes up
    assert high == 37
    assert low == 27


def test_untrimmed_error_is_large():
    read, rssi = synthetic(0.15, 0.02)
    vin = np.logspace(0, 2, 9) * 1e-3
    assert trim.error_db(vin, rssi(vin, LAW.slope_mid, LAW.intercept_mid)) > 2.0


def test_error_db_known():
    vin = np.array([1e-3, 10e-3, 100e-3])
    rssi = trim.ideal_rssi(vin) + np.array([0.0, 0.012, -0.024])
    assert trim.error_db(vin, rssi) == pytest.approx(2.0)
    assert trim.error_db(vin[::-1], rssi[::-1]) == pytest.approx(2.0)


def test_ideal_line():
    assert trim.ideal_rssi(1e-3) == pytest.approx(0.25)
    assert trim.ideal_rssi(100e-3) == pytest.approx(0.73)


def test_bad_readings_fail():
    with pytest.raises(TrimError):
        trim.run_trim(lambda s, i: (0.5, 0.4), LAW, log=lambda _: None)
    with pytest.raises(TrimError):
        trim.run_trim(lambda s, i: (float("nan"), 0.4), LAW, log=lambda _: None)
    with pytest.raises(TrimError):
        trim.error_db([1e-3, 2e-3], [0.25])
    with pytest.raises(TrimError):
        trim.ideal_rssi(0.0)


@pytest.mark.parametrize("true_step", [0.0110, 0.0160])
@pytest.mark.parametrize("slope_error", [-0.13, 0.10])
def test_trim_corrects_law_error(true_step, slope_error):
    read, rssi = synthetic(slope_error, 0.01, true_step=true_step)
    result = trim.run_trim(read, LAW, log=lambda _: None)
    vin = np.logspace(0, 2, 9) * 1e-3
    swept = rssi(vin, result.slope_code, result.intercept_code)
    # the nominal law alone would leave 1 to 2 slope steps of error
    expected = round(16 + (1 / (1 + slope_error) - 1) / true_step)
    assert result.slope_code == expected
    assert trim.error_db(vin, swept) < 0.5


def test_refine_slope_code():
    # 0.010 V/dB at 16 and 0.0115 at 26: 0.00015 a code, 12 mV/dB at code 29.3
    assert trim.refine_slope_code((16, 0.010), (26, 0.0115), LAW) == 29
    assert trim.refine_slope_code((26, 0.0115), (16, 0.010), LAW) == 29
    assert trim.refine_slope_code((16, 0.014), (6, 0.0125), LAW) == 3


def test_refine_slope_code_flat_step():
    # neighbouring codes that read the same slope must not send the code to an end
    assert trim.refine_slope_code((16, 0.012121), (15, 0.012116), LAW) == 14
    assert trim.refine_slope_code((15, 0.012116), (16, 0.012121), LAW) == 15
    # a reading that moves the wrong way is taken at half the nominal step
    assert trim.refine_slope_code((16, 0.0125), (12, 0.0127), LAW) == 4


def test_intercept_step_follows_slope():
    # 37.5 mV high where the slope reads 10% steep: nine codes of 4.125 mV
    assert trim.choose_intercept_code(0.0375, 0.0132, LAW) == 41
    assert trim.choose_intercept_code(-0.0375, 0.0132, LAW) == 23
    assert trim.choose_intercept_code(0.0375, 0.012, LAW) == 42


def test_intercept_code_bad_slope_fails():
    with pytest.raises(TrimError):
        trim.choose_intercept_code(0.01, 0.0, LAW)
    with pytest.raises(TrimError):
        trim.choose_intercept_code(0.01, float("nan"), LAW)


@pytest.mark.parametrize("slope_error", [-0.15, 0.0, 0.15])
def test_trim_without_check_sets_the_same_codes(slope_error):
    read, _ = synthetic(slope_error, 0.03)
    checked = trim.run_trim(read, LAW, log=lambda _: None)
    plain = trim.run_trim(read, LAW, log=lambda _: None, check=False)
    assert (plain.slope_code, plain.intercept_code) == (checked.slope_code, checked.intercept_code)
    assert len(plain.readings) == len(checked.readings) - 1
    assert plain.pivot_error_db is None
