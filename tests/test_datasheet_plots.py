"""Record reader of the datasheet plots."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
datasheet_plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_plots)

COLUMNS = {"corner": str, "temp_c": float, "vclamp_max_v": float}
HEADER = "# a comment\ncorner,temp_c,vclamp_max_v\n"


def write(folder, text):
    path = folder / "vclamp_temperature.csv"
    path.write_text(text)
    return path


def test_reads_rows(tmp_path):
    path = write(tmp_path, HEADER + "tt,-40,2.61\nss_hot,125,2.85\n")
    rows = datasheet_plots.read_record(path, COLUMNS)
    assert rows == [
        {"corner": "tt", "temp_c": -40.0, "vclamp_max_v": 2.61},
        {"corner": "ss_hot", "temp_c": 125.0, "vclamp_max_v": 2.85},
    ]


def test_missing_record(tmp_path):
    with pytest.raises(datasheet_plots.RecordError, match="record is missing"):
        datasheet_plots.read_record(tmp_path / "vclamp_temperature.csv", COLUMNS)


GARBLED = [
    ("not_a_number", HEADER + "tt,27,2.6x\n", "line 3: vclamp_max_v '2.6x' is not a float"),
    ("short_row", HEADER + "tt,27\n", "line 3 has 2 fields"),
    ("no_column", "corner,temp_c,vclamp_v\ntt,27,2.6\n", "no column vclamp_max_v"),
    ("nan", HEADER + "tt,27,nan\n", "vclamp_max_v is nan"),
    ("empty_corner", HEADER + ",27,2.6\n", "corner is empty"),
    ("header_only", HEADER, "no rows"),
    ("empty", "# only a comment\n", "record is empty"),
]


@pytest.mark.parametrize("text, reason", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_record(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(datasheet_plots.RecordError, match=reason):
        datasheet_plots.read_record(path, COLUMNS)


def test_main_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet_plots, "RECORDS", tmp_path)
    monkeypatch.setattr(datasheet_plots, "DOC", tmp_path)
    assert datasheet_plots.main() == 1
    assert "record is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_failed_rows_are_left_out(tmp_path):
    path = tmp_path / "clamp_iv.csv"
    path.write_text("# a record\ncorner,iclamp_25ns_a,vdd_25ns_v,status\ntt,1.0,2.1,measured\ntt,,,failed\n"
                    "ss_hot,,,failed\n")
    rows = datasheet_plots.read_record(path, {"corner": str, "iclamp_25ns_a": datasheet_plots.optional,
                                              "vdd_25ns_v": datasheet_plots.optional, "status": str})
    assert datasheet_plots.by_corner(rows) == {"tt": [rows[0]]}
    with pytest.raises(datasheet_plots.RecordError, match="no measured row"):
        datasheet_plots.by_corner(rows[1:])


@pytest.mark.parametrize("name", list(datasheet_plots.PLOTS))
def test_draws_each_plot_from_the_committed_records(name):
    plot, records = datasheet_plots.PLOTS[name]
    for record in records:
        assert (datasheet_plots.RECORDS / record).is_file(), record
    figure = plot()
    datasheet_plots.plt.close(figure)
