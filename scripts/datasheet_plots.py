"""Digrail datasheet plots."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import provenance  # noqa: E402

RECORDS = ROOT / "doc" / "records"
DOC = ROOT / "doc"
SCRIPT = "scripts/datasheet_plots.py"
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


def by_corner(rows):
    """Rows with every figure measured, grouped by corner in the order of the record."""
    groups = {}
    for row in rows:
        if row["status"] != "failed" and all(value is not None for value in row.values()):
            groups.setdefault(row["corner"], []).append(row)
    if not groups:
        raise RecordError("no measured row")
    return groups


# Clamp voltage against temperature
def vclamp_temperature():
    rows = read_record(RECORDS / "vclamp_temperature.csv",
                       {"corner": str, "temp_c": float, "vclamp_max_v": optional, "status": str})
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, mine in by_corner(rows).items():
        points = sorted((row["temp_c"], row["vclamp_max_v"]) for row in mine)
        axes.plot([t for t, _ in points], [v for _, v in points], marker="o", label=corner)
    axes.set_xticks(sorted({row["temp_c"] for row in rows}))
    finish(figure, axes, "Temperature (C)", "Pad voltage from 25 ns at 1 A (V)",
           "Clamp voltage across temperature, extracted macro", title="Corner")
    return figure


# Clamp I-V 25 ns into each pulse
def clamp_iv():
    rows = read_record(RECORDS / "clamp_iv.csv",
                       {"corner": str, "iclamp_25ns_a": optional, "vdd_25ns_v": optional, "status": str})
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, mine in by_corner(rows).items():
        points = sorted((row["iclamp_25ns_a"], row["vdd_25ns_v"]) for row in mine)
        axes.plot([v for _, v in points], [i for i, _ in points], marker="o", markersize=3, label=corner)
    finish(figure, axes, "Rail voltage at the clamp (V)", "Clamp current (A)",
           "Clamp I-V 25 ns into each pulse, extracted macro", title="Corner", fontsize="small")
    return figure


# Peak clamp current of a sweep against its 1 mA limit
def sweep(record, column, xlabel, heading, log_x):
    rows = read_record(record, {"row": str, "corner": str, column: optional, "iclamp_peak_ua": optional,
                                "status": str})
    runs = [row for row in rows if row["row"] == "run"]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, mine in by_corner(runs).items():
        points = sorted((row[column], row["iclamp_peak_ua"]) for row in mine)
        axes.plot([x for x, _ in points], [y * 1e-3 for _, y in points], "-o", markersize=3, label=corner)
    axes.axhline(1.0, color="grey", linestyle=":", label="1 mA")
    if log_x:
        axes.set_xscale("log")
    axes.set_yscale("log")
    finish(figure, axes, xlabel, "Peak clamp current (mA)", heading, fontsize="small")
    return figure


def ramps():
    return sweep(RECORDS / "ramps.csv", "ramp_ns", "Ramp time from 0 to 3.47 V (ns)",
                 "Power-up peak against ramp time, extracted macro", True)


def bounce():
    return sweep(RECORDS / "bounce_sweep.csv", "step_v", "Step on a 3.3 V rail (V)",
                 "Bounce peak against step height, extracted macro", False)


# Release on a powered rail
def release():
    rows = read_record(RECORDS / "release_waveform.csv",
                       {"corner": str, "time_us": optional, "clamp_current_a": optional, "vg1_v": optional,
                        "status": str})
    figure, (current, gates) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner, mine in by_corner(rows).items():
        time = [row["time_us"] for row in mine]
        current.plot(time, [abs(row["clamp_current_a"]) * 1e3 + 1e-6 for row in mine], label=corner)
        gates.plot(time, [row["vg1_v"] for row in mine], label=corner)
    current.set_yscale("log")
    current.set_ylabel("Clamp current (mA)")
    current.set_title("Release after a 1 A pulse on a 3.3 V rail, extracted macro")
    current.grid(True, alpha=0.4)
    gates.set_xlabel("Time (us)")
    gates.set_ylabel("VG1 (V)")
    gates.grid(True, alpha=0.4)
    gates.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    return figure


# Image name, the function that draws it and the records that it reads
PLOTS = {
    "datasheet_vclamp_temperature.png": (vclamp_temperature, ["vclamp_temperature.csv"]),
    "datasheet_clamp_iv.png": (clamp_iv, ["clamp_iv.csv"]),
    "datasheet_ramps.png": (ramps, ["ramps.csv"]),
    "datasheet_bounce.png": (bounce, ["bounce_sweep.csv"]),
    "datasheet_release.png": (release, ["release_waveform.csv"]),
}


def inputs(name):
    """What one plot reads: its records and this script."""
    if name not in PLOTS:
        raise provenance.ProvenanceError(f"no plot is named {name}")
    found = provenance.Inputs(files={f"doc/records/{record}" for record in PLOTS[name][1]})
    found.files |= provenance.python_files(ROOT, SCRIPT)
    return found


def main():
    for name, (plot, records) in PLOTS.items():
        try:
            lines = provenance.header(ROOT, f"plot:{name}", inputs(name))
            figure = plot()
        except (RecordError, provenance.ProvenanceError) as error:
            print(f"datasheet: cannot draw {name}: {error}", file=sys.stderr)
            return 1

        # Save with the records it came from and its provenance in text chunks
        path = DOC / name
        note = f"Generated by make records (scripts/datasheet_plots.py) from doc/records/{', '.join(records)}"
        metadata = {"Comment": note, "Software": None, "Provenance": "\n".join(provenance.marked(lines))}
        figure.savefig(path, dpi=DPI, metadata=metadata)
        plt.close(figure)
        progress(f"wrote {path.relative_to(ROOT)} from {', '.join(records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
