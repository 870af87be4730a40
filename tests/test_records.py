"""Arithmetic of the record script."""

import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

import records  # noqa: E402

HEADER = " time              v(pad)            i(vrail)          i(vmeter)"
RAMP_ROWS = [
    "0.0  0.0   0.0     0.0",
    "1e-7 1.0   5.0e-5  2.0e-4",
    "2e-7 2.0   3.0e-5 -3.0e-4",
    "3e-7 3.47 -1.0e-5  1.0e-6",
]


def write_ramp(folder, rows=RAMP_ROWS, header=HEADER):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ramp.txt").write_text("\n".join([header, *rows]) + "\n")
    return folder


def ramp_row(folder):
    return records.Row("model", "tt", "1u", folder, "test")


def test_spice_numbers():
    assert records.spice_number("10u") == pytest.approx(10e-6)
    assert records.spice_number("500n") == pytest.approx(500e-9)
    assert records.spice_number("1.5") == pytest.approx(1.5)
    assert records.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        records.spice_number("fast")


def test_fastest_passing_ramp_in_both_orders():
    results = [(10e-6, 5.0), (1e-6, 50.0), (100e-9, 900.0), (50e-9, 1500.0), (10e-9, 800.0)]
    assert records.fastest_passing_ramp(results) == pytest.approx(100e-9)
    assert records.fastest_passing_ramp(list(reversed(results))) == pytest.approx(100e-9)


def test_fastest_passing_ramp_edges():
    assert records.fastest_passing_ramp([(1e-6, 10.0), (10e-9, 999.0)]) == pytest.approx(10e-9)
    assert records.fastest_passing_ramp([(1e-6, 1000.0), (10e-9, 1000.001)]) == pytest.approx(1e-6)
    assert records.fastest_passing_ramp([(10e-6, 1200.0), (10e-9, 10.0)]) is None


def test_failed_ramp_stops_the_search():
    results = [(10e-6, 5.0), (1e-6, None), (100e-9, 10.0)]
    assert records.fastest_passing_ramp(results) == pytest.approx(10e-6)
    assert records.fastest_passing_ramp([(10e-6, None), (1e-6, 5.0)]) is None


def test_largest_passing_step_in_both_orders():
    results = [(0.4, 200.0), (0.5, 400.0), (0.6, 1200.0), (0.7, 900.0)]
    assert records.largest_passing_step(results) == pytest.approx(0.5)
    assert records.largest_passing_step(list(reversed(results))) == pytest.approx(0.5)
    assert records.largest_passing_step([(0.5, 10.0), (0.4, None)]) is None
    assert records.largest_passing_step([(0.4, 1500.0)]) is None


def test_ramp_figures_take_clamp_magnitude_and_rail_maximum(tmp_path):
    figures = records.ramp_figures(write_ramp(tmp_path))
    assert figures["iclamp_peak_ua"] == pytest.approx(300.0)
    assert figures["irail_peak_ua"] == pytest.approx(50.0)


def test_measured_rows_are_judged_against_1_ma(tmp_path):
    row = records.measure_row(ramp_row(write_ramp(tmp_path / "low")), records.SWEEPS["ramps"])
    assert row.status == "pass"
    high = [line.replace("-3.0e-4", "-1.2e-3") for line in RAMP_ROWS]
    row = records.measure_row(ramp_row(write_ramp(tmp_path / "high", high)), records.SWEEPS["ramps"])
    assert row.status == "over"
    assert row.figures["iclamp_peak_ua"] == pytest.approx(1200.0)


def test_missing_record_fails_the_row(tmp_path):
    row = records.measure_row(ramp_row(tmp_path), records.SWEEPS["ramps"])
    assert row.status == "failed"
    assert "missing file" in row.reason


def test_garbled_record_fails_the_row(tmp_path):
    garbled = RAMP_ROWS[:2] + ["2e-7 2.0 3.0e-5 oops"] + RAMP_ROWS[3:]
    row = records.measure_row(ramp_row(write_ramp(tmp_path, garbled)), records.SWEEPS["ramps"])
    assert row.status == "failed"
    assert "not a number" in row.reason


def test_short_row_and_missing_column_fail(tmp_path):
    short = RAMP_ROWS[:2] + ["2e-7 2.0 3.0e-5"]
    row = records.measure_row(ramp_row(write_ramp(tmp_path / "short", short)), records.SWEEPS["ramps"])
    assert row.status == "failed"
    header = HEADER.replace("i(vmeter)", "i(vother)")
    row = records.measure_row(ramp_row(write_ramp(tmp_path / "column", header=header)), records.SWEEPS["ramps"])
    assert row.status == "failed"
    assert "i(vmeter)" in row.reason


def test_summary_marks_failed_runs():
    sweep = records.SWEEPS["bounce-sweep"]
    rows = [
        records.Row("model", corner, value, Path("."), "test", figures, status)
        for corner in records.CORNERS
        for value, figures, status in (
            ("0.4", {"iclamp_peak_ua": 100.0}, "pass"),
            ("0.5", {}, "failed"),
            ("0.6", {"iclamp_peak_ua": 200.0}, "pass"),
        )
    ]
    summary = records.summaries(sweep, rows)
    tt = next(line for line in summary if line[1] == "model" and line[2] == "tt")
    assert tt[3] == "0.4"
    assert "0.5" in tt[-2]
    extracted = next(line for line in summary if line[1] == "extracted")
    assert extracted[3] == "" and extracted[-3] == "failed"


def test_parameter_set_once():
    deck = "title\n.param ramp=1u\n.param vrail=3.47\n"
    assert ".param ramp=10n\n" in records.set_parameter(deck, "ramp", "10n")
    with pytest.raises(ValueError):
        records.set_parameter(deck, "step", "0.4")


def test_hbm_figures_of_a_known_case(cases):
    figures = records.hbm_figures(cases / "hbm_first")
    assert figures["vclamp_max_v"] == pytest.approx(3.5)
    assert figures["vpeak_v"] == pytest.approx(6.0)


def test_card_line_joins_continuations():
    card = "* fitted at tt\n.model digrail_model digrail (v_on=1.6\n+ r_on=0.8)\n.end\n"
    assert records.card_line(card) == ".model digrail_model digrail (v_on=1.6 r_on=0.8)"
