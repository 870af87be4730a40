"""Digrail record index."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "scripts") not in sys.path:
    sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import datasheet_plots  # noqa: E402
import layout_plot  # noqa: E402
import provenance  # noqa: E402
import records  # noqa: E402


def names():
    """Every record that make records writes."""
    return {*records.PARTS, "crossings", "layout_picture", *(f"plot:{name}" for name in datasheet_plots.PLOTS)}


def record_inputs(name):
    """What the record of the given name reads, as its provenance lines name it."""
    if name in records.PARTS:
        return records.PARTS[name][0].inputs()
    if name == "crossings":
        return crossings.inputs()
    if name.startswith("plot:"):
        return datasheet_plots.inputs(name.removeprefix("plot:"))
    if name == "layout_picture":
        return layout_plot.inputs()
    raise provenance.ProvenanceError(f"no record is named {name}")


def record_files():
    """Every committed file that carries a record's provenance."""
    doc = ROOT / "doc"
    return sorted([*(doc / "records").glob("*.csv"), doc / "crossings.rst", *doc.glob("*.png")])
