"""Readers and waveform helpers."""

import numpy as np
import pytest

from measure.waveform import (
    MeasureError,
    falling_edges,
    first_above,
    last_above,
    mean_over,
    read_raw,
    read_table,
    rising_edges,
    time_above,
    value_at,
    window,
)

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
WAVE = np.array([0.0, 2.0, 0.0, 4.0, 4.0, 0.0])


def test_edges_interpolated():
    assert rising_edges(TIME, WAVE, 1.0) == pytest.approx([0.5, 2.25])
    assert falling_edges(TIME, WAVE, 1.0) == pytest.approx([1.5, 4.75])
    assert first_above(TIME, WAVE, 1.0) == pytest.approx(0.5)
    assert last_above(TIME, WAVE, 1.0) == pytest.approx(4.75)
    assert first_above(TIME, WAVE, 5.0) is None


def test_time_above():
    assert time_above(TIME, WAVE, 1.0) == pytest.approx((1.5 - 0.5) + (4.75 - 2.25))
    assert time_above(TIME, WAVE, 5.0) == 0.0


def test_window_keeps_edge_values():
    window_time, window_values = window(TIME, WAVE, 0.5, 2.5)
    assert window_time == pytest.approx([0.5, 1.0, 2.0, 2.5])
    assert window_values == pytest.approx([1.0, 2.0, 0.0, 2.0])
    assert mean_over(TIME, WAVE, 3.0, 4.0) == pytest.approx(4.0)


def test_outside_record_raises():
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(TIME, WAVE, 6.0)
    with pytest.raises(MeasureError, match="outside the record"):
        window(TIME, WAVE, -1.0, 2.0)


def test_table_skips_leading_comments(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("# generated\n# second note\n time v(a) I(B)\n 0 1 2\n 1 3 4\n\n")
    record = read_table(path)
    assert record["v(a)"] == pytest.approx([1, 3])
    assert record["i(b)"] == pytest.approx([2, 4])


def test_table_comment_after_header_is_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n# note\n 1 3\n")
    with pytest.raises(MeasureError, match="line 3"):
        read_table(path)


def test_table_time_backwards(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 1 1\n 0 3\n")
    with pytest.raises(MeasureError, match="backwards"):
        read_table(path)


def test_raw_reads_operating_point(cases):
    record = read_raw(cases / "standby" / "standby.raw")
    assert record.point("i(vrail)") == pytest.approx(2.5e-6)
    assert record.point("v(vdd)") == pytest.approx(3.3)


def test_raw_point_index_checked(cases, tmp_path):
    text = (cases / "standby" / "standby.raw").read_text().replace("\n 0\t", "\n 1\t")
    (tmp_path / "standby.raw").write_text(text)
    with pytest.raises(MeasureError, match="point 0 has index"):
        read_raw(tmp_path / "standby.raw")


def test_raw_transient_columns(cases):
    record = read_raw(cases / "powerup" / "powerup.raw")
    assert record.time[0] == 0.0
    assert record["v(supply)"][-1] == pytest.approx(3.0)
