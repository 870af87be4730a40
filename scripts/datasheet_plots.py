"""Digrail datasheet plots."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
DOC = ROOT / "doc"
SIZE = (6, 4)
DPI = 100


class RecordError(Exception):
    """A record that is missing or cannot be read."""


def progress(message):
    print(f"datasheet: {message}", flush=True)


def optional(text):
    """A number, or None for an empty field."""
    return float(text) if text else None


def read_record(path, columns):
    """Rows of a CSV record as dicts, each column converted by its type in columns.

    Lines starting with # are comments. Every named column must be present, every
    row must have a value in each, and numbers must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise RecordError(f"{path}: record is empty")

    header = next(csv.reader([lines[0][1]]))
    absent = [name for name in columns if name not in header]
    if absent:
        raise RecordError(f"{path}: no column {', '.join(absent)} in the header")

    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        row = {}
        for name, kind in columns.items():
            text = fields[header.index(name)].strip()
            try:
                value = kind(text)
            except ValueError:
                raise RecordError(f"{path}: line {number}: {name} {text!r} is not a {kind.__name__}") from None
            if kind in (float, optional) and value is not None and not math.isfinite(value):
                raise RecordError(f"{path}: line {number}: {name} is {text}")
            if kind is str and not value:
                raise RecordError(f"{path}: line {number}: {name} is empty")
            row[name] = value
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: record has a header and no rows")
    return rows


def finish(figure, axes, xlabel, ylabel, heading, **legend):
    """Axis labels, title, grid and legend of a plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(heading)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(**legend)
    figure.tight_layout()


# Clamp voltage against temperature
def vclamp_temperature():
    record = RECORDS / "vclamp_temperature.csv"
    rows = read_record(record, {"corner": str, "temp_c": float, "vclamp_max_v": float})

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = sorted((row["temp_c"], row["vclamp_max_v"]) for row in rows if row["corner"] == corner)
        axes.plot([t for t, _ in points], [v for _, v in points], marker="o", label=corner)
    axes.set_xticks(sorted({row["temp_c"] for row in rows}))
    finish(figure, axes, "Temperature (C)", "Clamp voltage at 1 A (V)",
           "Clamp voltage from 25 ns, unpowered rail, extracted", title="Corner")
    return figure, record


# Clamp I-V with the model's fitted line
def clamp_iv():
    record = RECORDS / "clamp_iv.csv"
    rows = read_record(record, {"corner": str, "current_a": float, "vdd_v": float})
    fits = {row["corner"]: row for row in read_record(RECORDS / "model.csv",
                                                      {"corner": str, "v_on_v": float, "r_on_ohm": float})}

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        if corner not in fits:
            raise RecordError(f"{RECORDS / 'model.csv'}: no fit for corner {corner}")
        points = sorted((row["current_a"], row["vdd_v"]) for row in rows if row["corner"] == corner)
        line, = axes.plot([v for _, v in points], [i for i, _ in points], marker="o", linestyle="none",
                          label=f"{corner} extracted")
        volts = [fits[corner]["v_on_v"] + fits[corner]["r_on_ohm"] * current for current in (0.25, 2.0)]
        axes.plot(volts, [0.25, 2.0], color=line.get_color(), linewidth=1)
    finish(figure, axes, "Rail voltage at the clamp (V)", "Clamp current (A)",
           "Clamp I-V 25 ns into each pulse, points extracted, lines fitted", fontsize="small")
    return figure, record


# Release on a powered rail
def release():
    record = RECORDS / "release.csv"
    rows = read_record(record, {"time_us": float, "clamp_current_ma": float, "vg1_v": float, "rel_v": float})
    time = [row["time_us"] for row in rows]

    figure, (current, gates) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    current.plot(time, [abs(row["clamp_current_ma"]) + 1e-6 for row in rows])
    current.set_yscale("log")
    current.set_ylabel("Clamp current (mA)")
    current.set_title("Release after a 1 A pulse on a 3.3 V rail, tt, extracted")
    current.grid(True, alpha=0.4)
    gates.plot(time, [row["vg1_v"] for row in rows], label="VG1")
    gates.plot(time, [row["rel_v"] for row in rows], label="REL")
    gates.set_xlabel("Time (us)")
    gates.set_ylabel("Voltage (V)")
    gates.grid(True, alpha=0.4)
    gates.legend(fontsize="small")
    figure.tight_layout()
    return figure, record


# Power-up peak clamp current against ramp time
def ramps():
    record = RECORDS / "ramps.csv"
    rows = read_record(record, {"row": str, "view": str, "corner": str, "ramp_ns": float,
                                "iclamp_peak_ua": optional, "status": str})
    runs = [row for row in rows if row["row"] == "run" and row["status"] != "failed"]
    if not runs:
        raise RecordError(f"{record}: no measured run")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for view, style in (("model", "-o"), ("extracted", "--s")):
        for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
            points = sorted((row["ramp_ns"], row["iclamp_peak_ua"]) for row in runs
                            if row["view"] == view and row["corner"] == corner)
            if points:
                axes.plot([x for x, _ in points], [y * 1e-3 for _, y in points], style, color=f"C{index}",
                          markersize=3, label=f"{view} {corner}")
    axes.axhline(1.0, color="grey", linestyle=":", label="1 mA")
    axes.set_xscale("log")
    axes.set_yscale("log")
    finish(figure, axes, "Ramp time from 0 to 3.47 V (ns)", "Peak clamp current (mA)",
           "Power-up peak against ramp time", fontsize=7)
    return figure, record


# Image name and the function that draws it
PLOTS = [
    ("datasheet_vclamp_temperature.png", vclamp_temperature),
    ("datasheet_clamp_iv.png", clamp_iv),
    ("datasheet_ramps.png", ramps),
    ("datasheet_release.png", release),
]


def main():
    for name, plot in PLOTS:
        try:
            figure, record = plot()
        except RecordError as error:
            print(f"datasheet: cannot draw {name}: {error}", file=sys.stderr)
            return 1

        # Save with the record it came from in a tEXt chunk
        path = DOC / name
        note = f"Generated by make datasheet (scripts/datasheet_plots.py) from {record.relative_to(ROOT)}"
        figure.savefig(path, dpi=DPI, metadata={"Comment": note, "Software": None})
        plt.close(figure)
        progress(f"wrote {path.relative_to(ROOT)} from {record.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
