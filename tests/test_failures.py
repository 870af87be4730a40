"""Runs that cannot be measured and runs that fail."""

import pytest

UNMEASURABLE = [
    ("static", "static_missing", "ipeak_ua", "missing file"),
    ("static", "static_empty", "ipeak_ua", "empty record"),
    ("static", "static_garbled", "ipeak_ua", "line 20: not a number"),
    ("static", "static_short_row", "ipeak_ua", "line 20 has 5 fields"),
    ("static", "static_missing_column", "ipeak_ua", "no column i(vrail)"),
    ("static", "static_nan", "ipeak_ua", "NaN"),
    ("static", "static_bad_header", "ipeak_ua", "header does not start with time"),
    ("oxide", "oxide_garbled", "vmax_v", "not a number"),
    ("oxide", "oxide_truncated", "vmax_v", "value fields"),
    ("oxide", "oxide_missing_node", "vmax_v", "no voltage v(xdut.xcore.src)"),
    ("oxide", "oxide_transient_op", "vmax_v", "transient"),
    ("standby", "standby_transient_op", "idd_ua", "transient"),
    ("powerup", "powerup_transient_op", "istandby_ua", "transient"),
    ("powerup", "powerup_short", "isettle_dev_ua", "before the ramp end plus 2 us"),
    ("esd", "esd_no_settle", "t45_ns", "still above 4.5 V"),
    ("hbm", "hbm_missing_column", "vds_upper_max_v", "no column v(xdut.x)"),
    ("release", "release_never_settles", "settle_us", "never stays within 10 uA"),
    ("release", "release_held", "hold_us", "still above 10 mA"),
    ("release_repeat", "release_repeat_one_pulse", "second_us", "fewer than two pulses on v(source), found 1"),
    ("pulse", "pulse_missing_column", "vssc_25ns_v", "no column v(vssc)"),
    ("ramp", "ramp_missing_column", "vg1_peak_v", "no column v(xdut.vg1)"),
    ("capacitance", "capacitance_no_1mhz", "c_vdd_pf_1mhz", "0 rows at 1e+06 Hz"),
    ("capacitance", "capacitance_transient_op", "c_vdd_pf", "transient"),
]


@pytest.mark.parametrize("bench, case, figure, reason", UNMEASURABLE, ids=[row[1] for row in UNMEASURABLE])
def test_cannot_measure(measure, cases, bench, case, figure, reason):
    run = measure(bench, cases / case)
    assert run.returncode != 0
    assert "cannot measure" in run.stderr
    assert reason in run.stderr
    assert figure not in run.figures
    assert not run.figures, "no figure is printed when the run cannot be measured"


FAILING = [
    ("release", "release_low_clamp", {"iclamp_peak_a": 0.72}, "first pulse peaks below 0.9 A"),
    ("release", "release_no_latch", {"latched_vg1_v": 0.9}, "latch is not set"),
    ("release", "release_no_second", {"iclamp2_peak_a": 0.33}, "second pulse peaks below 0.9 A"),
    ("standby", "standby_not_idle", {"a_v": 2.0}, "a 2 V is below 90% of vdd"),
    ("standby", "standby_meters_apart", {"bias_ua": 1.9}, "the leaf meters add up to 2 uA, not the 2.5 uA"),
    ("oxide", "oxide_not_idle", {"vmax_v": 1.95}, "vg1 1 V is above 10% of vdd"),
    ("powerup", "powerup_not_idle", {"istandby_ua": 1.2}, "rel 0.5 V is above 10% of vdd"),
    ("capacitance", "capacitance_not_idle", {"c_vdd_pf": 9.0}, "vg1 1 V is above 10% of vdd"),
]


@pytest.mark.parametrize("bench, case, figures, reason", FAILING, ids=[row[1] for row in FAILING])
def test_bench_fails_after_printing(measure, cases, bench, case, figures, reason):
    run = measure(bench, cases / case)
    assert run.returncode == 1
    assert reason in run.stderr
    for name, value in figures.items():
        assert run.figures[name] == pytest.approx(value, rel=1e-4)


def test_passing_release_reports_no_failure(measure, cases):
    run = measure("release", cases / "release")
    assert run.returncode == 0
    assert "fails" not in run.stderr


def test_no_run_folder(measure):
    run = measure("esd")
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert not run.figures


def test_unknown_bench(measure, cases):
    run = measure("esd2", cases / "esd_first")
    assert run.returncode != 0
    assert not run.figures
