"""Tests of the crossings table."""

import pytest

from atil import crossings
from atil.crossings import CrossingError

CORNERS = [
    {"name": "ss_wcs_hot_low", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"},
    {"name": "ff_bcs_cold_high", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
]
BENCHES = ["gain", "startup"]
ROWS = {
    "gain.gain_db": [{"name": "gain", "figure": "gain.gain_db", "min": 48, "max": 52}],
    "startup.settle_us": [{"name": "bias_startup_time", "figure": "startup.settle_us", "max": 2}],
}
OUTPUT = """gain ss_wcs_hot_low: out_uv=24000, phase_deg=-5.1, gain_db=47.6
gain ff_bcs_cold_high: out_uv=36000, phase_deg=-3.3, gain_db=51.1
startup ss_wcs_hot_low: final=0.03..0.035, settle_us=0.5, ibias_ua=6.1
startup ff_bcs_cold_high: settle_us=2.5, ibias_ua=11
Not a sign-off. Schematic of atil_bias, atil_stage and 3 more; runs in build/crossings/spec
"""


def test_parse_known_output():
    results, view, unparsed = crossings.parse_sim(OUTPUT, BENCHES, CORNERS)
    print("parsed", results)
    assert view == "schematic" and unparsed == []
    assert results[("gain", "ss_wcs_hot_low")]["gain_db"] == (47.6, 47.6)
    assert results[("startup", "ss_wcs_hot_low")]["final"] == (0.03, 0.035)


def test_judge_both_ends_and_orders():
    row = {"min": 48, "max": 52}
    assert crossings.judge((47.6, 47.6), row)[0] is False
    assert crossings.judge((52.4, 52.4), row)[0] is False
    assert crossings.judge((49.0, 51.0), row)[0] is True
    assert crossings.judge((47.0, 51.0), row)[0] is False
    assert crossings.judge((49.0, 53.0), row)[0] is False
    assert crossings.judge((float("nan"), float("nan")), row)[0] is False


def test_failures_name_figure_and_corner():
    results, _, _ = crossings.parse_sim(OUTPUT, BENCHES, CORNERS)
    _, failures = crossings.evaluate(results, BENCHES, CORNERS, ROWS)
    print("failures", failures)
    assert len(failures) == 2
    assert any("gain.gain_db = 47.6 at ss_wcs_hot_low" in f for f in failures)
    assert any("startup.settle_us = 2.5 at ff_bcs_cold_high" in f for f in failures)


def test_failed_and_missing_runs_fail():
    text = OUTPUT.replace("gain ff_bcs_cold_high: out_uv=36000, phase_deg=-3.3, gain_db=51.1",
                          "gain ff_bcs_cold_high: ngspice: Error: timestep too small")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("startup ss_"))
    results, _, _ = crossings.parse_sim(text, BENCHES, CORNERS)
    _, failures = crossings.evaluate(results, BENCHES, CORNERS, ROWS)
    assert any("run failed" in f and "timestep" in f for f in failures)
    assert any("startup at ss_wcs_hot_low: the run printed nothing" in f for f in failures)


def test_garbled_line_is_kept_as_unparsed():
    results, _, unparsed = crossings.parse_sim(OUTPUT + "gain_db 47.6 somewhere\n", BENCHES, CORNERS)
    assert unparsed == ["gain_db 47.6 somewhere"]


def test_missing_judged_figure_fails():
    text = OUTPUT.replace(", gain_db=51.1", "")
    results, _, _ = crossings.parse_sim(text, BENCHES, CORNERS)
    _, failures = crossings.evaluate(results, BENCHES, CORNERS, ROWS)
    assert any("gain.gain_db at ff_bcs_cold_high: figure missing" in f for f in failures)


def test_render_names_generator_corner_and_view():
    results, view, unparsed = crossings.parse_sim(OUTPUT, BENCHES, CORNERS)
    tables, failures = crossings.evaluate(results, BENCHES, CORNERS, ROWS)
    text = crossings.render(CORNERS, BENCHES, tables, failures, view, unparsed, "signoff sim x")
    first = text.splitlines()[0]
    assert "Generated" in first and "atil/crossings.py" in first
    assert "schematic view" in text
    assert "| ss_wcs_hot_low   | ss      | wcs     | 85 C        | 1.08 V |" in text
    assert "47.6 (missed, at least 48 and at most 52)" in text


def test_config_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n[[bench]]\nname = "gain"\ndeck = "benches/gain.sp"\n')
    with pytest.raises(CrossingError):
        crossings.load_config(str(path))


def test_missing_config_fails(tmp_path):
    with pytest.raises(CrossingError):
        crossings.load_config(str(tmp_path / "none.toml"))


def test_rows_of_one_corner_are_left_out(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "gain.gain_db"\nmin = 48\n'
                    '[[spec]]\nname = "b"\nfigure = "gain.gain_db"\nmin = 49\ncorners = ["tt"]\n')
    rows = crossings.load_rows([str(path)])
    assert [spec["name"] for spec in rows["gain.gain_db"]] == ["a"]


def test_real_configuration_reads():
    corners, benches = crossings.load_config(crossings.CONFIG)
    assert len(corners) >= 7 and "gain" in benches and "limiter" in benches


def test_limiter_flatness_is_judged_at_each_crossing():
    rows = {"limiter.flat_db": [{"name": "limited_flatness", "figure": "limiter.flat_db", "max": 1.5}]}
    output = ("limiter ss_wcs_hot_low: flat_db=1.2, phase_var_deg=2.5\n"
              "limiter ff_bcs_cold_high: flat_db=1.8, phase_var_deg=1.1\n")
    results, _, unparsed = crossings.parse_sim(output, ["limiter"], CORNERS)
    tables, failures = crossings.evaluate(results, ["limiter"], CORNERS, rows)
    print("failures", failures)
    assert unparsed == []
    assert failures == ["limiter.flat_db = 1.8 at ff_bcs_cold_high: row limited_flatness needs at most 1.5"]
    columns, body = tables["limiter"]
    assert columns == ["flat_db", "phase_var_deg"]
    assert body[0][1] == ["1.2", "2.5"] and body[1][1][0].startswith("1.8 (missed")
