"""Digrail model and transistor records."""

import argparse
import concurrent.futures
import csv
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.benches import hbm_pad  # noqa: E402
from measure.model import ERROR, OSDI, write_spiceinit  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from png_text import add_text  # noqa: E402
import signoff_runs  # noqa: E402

BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
CONFIG = "signoff/digrail.toml"
RECORDS_CONFIG = BUILD / "digrail_records.toml"

CORNERS = signoff_runs.corners()
LIMIT_UA = 1000.0
CARD_LINE = re.compile(r"^\s*\.model\s+digrail_model\s+digrail\b", re.IGNORECASE | re.MULTILINE)

# Model runs are one ngspice thread each, two at a time
MODEL_JOBS = 2
CORES = 2
MODEL_TIMEOUT_S = 600
SIGNOFF_TIMEOUT_S = 4 * 3600

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RUN_LINE = re.compile(r"^(\w+) (\S+)(?: (\w+)=(\S+))?: (.*)$")
FIGURES = re.compile(r"^\w+=")

# Extra benches, kept out of the sign-off configuration since CI runs every bench there.
# Their stretch rows gate nothing, and give the reason that the decks fix the supply.
RECORDS_BENCHES = """
[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
post = "python3 scripts/records.py figures ramp"
as_printed = ["iclamp_peak_ua", "irail_peak_ua"]

[[bench]]
name = "bounce_step"
deck = "benches/bounce_step.sp"
post = "python3 scripts/records.py figures bounce_step"
as_printed = ["iclamp_peak_ua"]

[[spec]]
name = "ramp_clamp_record"
figure = "ramp.iclamp_peak_ua"
max = 1000
unit = "uA"
stretch = true
about = "Power-up ramp of the swept time from 0 to 3.47 V: peak clamp current at VSSC"
reason = "the ramp is fixed at 0 to 3.47 V, as in the power-up row"

[[spec]]
name = "bounce_step_record"
figure = "bounce_step.iclamp_peak_ua"
max = 1000
unit = "uA"
stretch = true
about = "Supply bounce step of the swept height with 1 ns edges on 3.3 V: peak clamp current at VSSC"
reason = "the rail is fixed at 3.3 V, as in the bounce row"
"""


def progress(message):
    print(f"records: {message}", flush=True)


def spice_number(text):
    """Value of a SPICE number with its scale suffix, such as 500n."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


# Figures of each record


def ramp_figures(folder):
    record = read_table(Path(folder) / "ramp.txt")
    return {
        "iclamp_peak_ua": float(np.abs(record["i(vmeter)"]).max() * 1e6),
        "irail_peak_ua": float(record["i(vrail)"].max() * 1e6),
    }


def step_figures(folder):
    record = read_table(Path(folder) / "bounce_step.txt")
    return {"iclamp_peak_ua": float(np.abs(record["i(vmeter)"]).max() * 1e6)}


def hbm_figures(folder):
    return hbm_pad(read_table(Path(folder) / "hbm.txt"))


# Edges of each sweep


def last_passing(results):
    """Last value, in the order given, before the first run that fails or exceeds 1 mA."""
    best = None
    for value, peak in results:
        if peak is None or not peak <= LIMIT_UA:
            break
        best = value
    return best


def fastest_passing_ramp(results):
    """Shortest ramp such that it and every longer ramp keep the clamp current at 1 mA or less."""
    return last_passing(sorted(results, key=lambda item: -item[0]))


def largest_passing_step(results):
    """Largest step such that it and every smaller step keep the clamp current at 1 mA or less."""
    return last_passing(sorted(results, key=lambda item: item[0]))


@dataclass
class Sweep:
    target: str
    bench: str
    parameter: str
    column: str
    values: list
    scale: float
    table: str
    measure: object
    transistor_corners: list
    figures: list
    title: str = ""
    judged: str = "iclamp_peak_ua"
    limit: float = LIMIT_UA
    rule: str = "Clamp current is the peak of |i(vmeter)| at VSSC. Status pass is 1 mA or less, over is above it."
    summary: str = ""
    edge: object = None
    unit: str = ""


SWEEPS = {
    "ramps": Sweep(
        target="ramps",
        bench="ramp",
        parameter="ramp",
        column="ramp_ns",
        values=["10u", "5u", "2u", "1u", "500n", "200n", "100n", "50n", "20n", "10n"],
        scale=1e9,
        table="ramp.txt",
        measure=ramp_figures,
        transistor_corners=["tt", "sf_hot"],
        figures=["iclamp_peak_ua", "irail_peak_ua"],
        title="Power-up ramps from 0 to 3.47 V through 1 ohm",
        summary="fastest ramp at 1 mA or less",
        edge=fastest_passing_ramp,
        unit="ns",
    ),
    "bounce-sweep": Sweep(
        target="bounce-sweep",
        bench="bounce_step",
        parameter="step",
        column="step_v",
        values=[f"{tenths / 10:.1f}" for tenths in range(4, 16)],
        scale=1.0,
        table="bounce_step.txt",
        measure=step_figures,
        transistor_corners=["tt", "sf_hot"],
        figures=["iclamp_peak_ua"],
        title="Supply bounce steps with 1 ns edges on a 3.3 V rail through 1 ohm",
        summary="largest step at 1 mA or less",
        edge=largest_passing_step,
        unit="V",
    ),
    "hbm": Sweep(
        target="hbm",
        bench="hbm",
        parameter="",
        column="",
        values=[""],
        scale=1.0,
        table="hbm.txt",
        measure=hbm_figures,
        transistor_corners=["tt"],
        figures=["vclamp_max_v", "vpeak_v"],
        title="Unpowered HBM-shaped discharges of 1 A peak, 10 ns rise and 150 ns decay",
        judged="vclamp_max_v",
        limit=4.5,
        rule="vclamp_max_v is the highest pad voltage from 25 ns after the discharge starts, as the function "
        "row takes it. Status pass is 4.5 V or less, over is above it.",
    ),
}

FIGURE_MEASURES = {"ramp": ramp_figures, "bounce_step": step_figures, "hbm": hbm_figures}


@dataclass
class Card:
    text: str
    source: str
    reason: str = ""


@dataclass
class Row:
    view: str
    corner: str
    value: str
    folder: Path
    run: str
    figures: dict = field(default_factory=dict)
    status: str = ""
    reason: str = ""


def measure_row(row, sweep):
    """Read the row's record, or mark the row failed with the reason."""
    if row.status == "failed":
        return row
    try:
        figures = sweep.measure(row.folder)
        for name, number in figures.items():
            if not np.isfinite(number):
                raise MeasureError(f"figure {name} is not a number")
    except MeasureError as error:
        row.status = "failed"
        row.reason = f"cannot measure: {error}"
        return row
    row.figures = figures
    row.status = "pass" if figures[sweep.judged] <= sweep.limit else "over"
    return row


# Model cards


def card_line(text):
    """The .model line of a card, with its continuation lines joined."""
    start = CARD_LINE.search(text).start()
    lines = text[start:].splitlines()
    joined = [lines[0].strip()]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        joined.append(line[1:].strip())
    return " ".join(joined)


def has_model_bench():
    with (ROOT / CONFIG).open("rb") as handle:
        return any(bench.get("name") == "model" for bench in tomllib.load(handle).get("bench", []))


def fit_cards(sweep):
    """Model card of each corner, with the run that made it or the reason that it is missing."""
    if not has_model_bench():
        reason = f"{CONFIG} has no model bench, so no corner has fitted parameters"
        return {corner: Card(None, "", reason) for corner in CORNERS}

    # One run fits every corner, two corners at a time
    out = BUILD / sweep.target / "cards"
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--out", rel(out)]
    command += ["-j", str(CORES)]
    run = " ".join(command)
    progress(f"fitting the model at every corner: {run}")
    code, output = call(command, SIGNOFF_TIMEOUT_S)
    (BUILD / sweep.target).mkdir(parents=True, exist_ok=True)
    log = BUILD / sweep.target / "cards.log"
    log.write_text(output)
    printed = run_lines(output, "model")

    cards = {}
    for corner in CORNERS:
        card = out / "spec" / "model" / corner / "digrail_model.inc"
        text = printed.get((corner, ""), "")
        if code != 0 and not FIGURES.match(text):
            cards[corner] = Card(None, run, f"signoff sim exited {code}: {text or 'no line for this corner'}, see {rel(log)}")
        elif not card.is_file():
            cards[corner] = Card(None, run, f"the model bench left no {rel(card)}")
        elif len(CARD_LINE.findall(card.read_text())) != 1:
            cards[corner] = Card(None, run, f"{rel(card)} does not hold exactly one digrail_model card")
        else:
            cards[corner] = Card(card.read_text(), run)
        progress(f"model card at {corner}: {cards[corner].reason or 'fitted'}")
    return cards


# Simulations


def rel(path):
    return str(Path(path).relative_to(ROOT))


def call(command, timeout, cwd=ROOT):
    """Exit code and output of a command, with a time-out as code -1."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        return -1, output + f"\ntimed out after {timeout} s\n"
    except FileNotFoundError as error:
        return -2, f"cannot start {command[0]}: {error}\n"
    return done.returncode, done.stdout + done.stderr


def set_parameter(text, name, value):
    """Deck text with its one .param line for name set to value."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"deck holds {len(found)} .param lines for {name}, expected one")
    return pattern.sub(f".param {name}={value}", text)


def run_model(sweep, corner, value, card):
    """Run one model deck in its own folder and return its row."""
    name = f"{sweep.parameter}_{value}" if sweep.parameter else sweep.bench
    folder = BUILD / sweep.target / "model" / corner / name
    deck = ROOT / "benches" / "records" / f"{sweep.bench}.sp"
    row = Row("model", corner, value, folder, f"ngspice -b {deck.name} in {rel(folder)}")
    if card.text is None:
        row.status, row.reason = "failed", f"no model card: {card.reason}"
        return row

    # Fresh folder with the deck, the card and the compiled model
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = deck.read_text()
    if sweep.parameter:
        text = set_parameter(text, sweep.parameter, value)
    (folder / deck.name).write_text(text)
    (folder / "digrail_model.inc").write_text(card.text)
    write_spiceinit(folder)

    code, output = call(["ngspice", "-b", deck.name], MODEL_TIMEOUT_S, cwd=folder)
    (folder / "run.log").write_text(output)
    error = ERROR.search(output)
    if code != 0:
        row.status, row.reason = "failed", f"ngspice exited {code}, see {rel(folder)}/run.log"
    elif error:
        row.status, row.reason = "failed", f"ngspice reported {error.group(0).strip()!r}, see {rel(folder)}/run.log"
    return row


def run_models(sweep, cards):
    if not OSDI.is_file():
        reason = f"{rel(OSDI)} is missing, run make model"
        return [Row("model", corner, value, BUILD, "", status="failed", reason=reason)
                for corner in CORNERS for value in sweep.values]

    jobs = [(corner, value) for corner in CORNERS for value in sweep.values]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        futures = [pool.submit(run_model, sweep, corner, value, cards[corner]) for corner, value in jobs]
        for future in futures:
            row = measure_row(future.result(), sweep)
            rows.append(row)
            progress(f"model {row.corner} {label(sweep, row.value)}: {describe(row)}")
    return rows


def run_lines(output, bench):
    """Text that signoff sim printed for each run of a bench, by corner and swept value."""
    printed = {}
    for line in output.splitlines():
        match = RUN_LINE.match(line.strip())
        if match and match.group(1) == bench:
            printed[(match.group(2), match.group(4) or "")] = match.group(5)
    return printed


def write_records_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    RECORDS_CONFIG.write_text(
        f"# Written by scripts/records.py for signoff sim only\ninclude = \"{CONFIG}\"\n" + RECORDS_BENCHES
    )
    return rel(RECORDS_CONFIG)


def run_transistors(sweep):
    """Run the bench on the extracted leaves through signoff sim and return its rows."""
    config = write_records_config()
    corners = sweep.transistor_corners
    out = BUILD / sweep.target / "extracted"
    command = ["signoff", "sim", config, sweep.bench, "--corner", ",".join(corners), "--out", rel(out)]
    command += ["-j", str(CORES)]
    if sweep.parameter:
        command += ["--at", f"{sweep.parameter}={','.join(sweep.values)}"]
    run = " ".join(command)
    progress(f"transistors: {run}")
    code, output = call(command, SIGNOFF_TIMEOUT_S)
    (BUILD / sweep.target).mkdir(parents=True, exist_ok=True)
    log = BUILD / sweep.target / "extracted.log"
    log.write_text(output)

    printed = run_lines(output, sweep.bench)

    # Netlist of each run, as the values file names it
    netlists = {}
    values = out / "spec" / "values.csv"
    if values.is_file():
        with values.open() as handle:
            netlists = {entry["where"]: entry["netlist"] for entry in csv.DictReader(handle)}

    rows = []
    for corner in corners:
        for value in sweep.values:
            name = f"{corner}_{sweep.parameter}_{value}" if sweep.parameter else corner
            where = f"{corner} {label(sweep, value)}" if sweep.parameter else corner
            row = Row("extracted", corner, value, out / "spec" / sweep.bench / name, run)
            text = printed.get((corner, value), "")
            netlist = netlists.get(where)
            if code != 0 and not FIGURES.match(text):
                row.status = "failed"
                row.reason = f"signoff sim exited {code}: {text or 'no line for this run'}, see {rel(log)}"
            elif netlist not in ("configured", "extracted"):
                row.status = "failed"
                row.reason = f"{rel(values)} gives netlist {netlist or 'none'} for {where}, not the extracted leaves"
            rows.append(measure_row(row, sweep))
            progress(f"extracted {corner} {label(sweep, value)}: {describe(rows[-1])}")
    return rows


# Output


def label(sweep, value):
    return f"{sweep.parameter}={value}" if sweep.parameter else sweep.bench


def describe(row):
    if row.status == "failed":
        return f"FAILED, {row.reason}"
    figures = ", ".join(f"{name}={number:.4g}" for name, number in row.figures.items())
    return f"{figures} ({row.status})"


def number(value):
    return f"{value:.4g}"


def summaries(sweep, rows):
    """One summary row for each view and corner of a sweep."""
    out = []
    for view, corners in (("model", CORNERS), ("extracted", sweep.transistor_corners)):
        for corner in corners:
            mine = [row for row in rows if row.view == view and row.corner == corner]
            results = [(spice_number(row.value), row.figures.get("iclamp_peak_ua") if row.status != "failed" else None)
                       for row in mine]
            edge = sweep.edge(results)
            failed = [row.value for row in mine if row.status == "failed"]
            if not mine:
                status, reason = "failed", "no run"
            elif failed:
                status = "failed" if edge is None else "found"
                reason = f"runs at {', '.join(failed)} failed, and the search stops at the first failure"
            elif edge is None:
                status, reason = "none", "the easiest value of the sweep exceeds 1 mA"
            else:
                status, reason = "found", ""
            value = "" if edge is None else f"{edge * sweep.scale:.6g}"
            out.append([sweep.summary, view, corner, value] + [""] * len(sweep.figures) + [status, reason, ""])
            progress(f"{view} {corner}: {sweep.summary}: {value + ' ' + sweep.unit if value else status}")
    return out


def header(sweep, cards, date):
    lines = [
        sweep.title,
        f"Generated by make {sweep.target} (scripts/records.py) on {date}. Do not edit by hand.",
        "Rows of view model come from the Verilog-A model (model/digrail.va) in plain ngspice decks "
        "(benches/records).",
        "Rows of view extracted come from the transistors, the leaves extracted from their layouts, "
        "through signoff sim.",
    ]
    runs = sorted({card.source for card in cards.values() if card.source})
    lines.append(f"Model cards: fitted by the model bench in {'; '.join(runs) or 'no run'}, "
                 f"which leaves each in {rel(BUILD / sweep.target / 'cards')}/spec/model/CORNER/digrail_model.inc.")
    for corner, card in cards.items():
        if card.text is None:
            lines.append(f"Model card at {corner}: none, {card.reason}")
        else:
            lines.append(f"Model card at {corner}: {card_line(card.text)}")
    lines.append(sweep.rule)
    return lines


def write_csv(sweep, rows, lines, path):
    columns = ["row", "view", "corner"] + ([sweep.column] if sweep.column else []) + sweep.figures
    columns += ["status", "reason", "run"]
    table = []
    for row in rows:
        cells = ["run", row.view, row.corner]
        if sweep.column:
            cells.append(f"{spice_number(row.value) * sweep.scale:.6g}")
        cells += [number(row.figures[name]) if name in row.figures else "" for name in sweep.figures]
        table.append(cells + [row.status, row.reason, row.run])
    if sweep.edge is not None:
        table += summaries(sweep, rows)

    with path.open("w", newline="") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(table)
    progress(f"wrote {rel(path)}")


def plot(sweep, rows, lines, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    if sweep.target == "hbm":
        for row in rows:
            if row.corner != "tt" or row.status == "failed":
                continue
            record = read_table(row.folder / sweep.table)
            axes.plot(record.time * 1e9, record["v(pad)"], label=f"{row.view} {row.corner}")
        axes.axhline(4.5, color="grey", linestyle="--", label="4.5 V limit")
        axes.set_xlim(0, 600)
        axes.set_xlabel("Time (ns)")
        axes.set_ylabel("Pad voltage (V)")
    else:
        for view, corners in (("model", CORNERS), ("extracted", sweep.transistor_corners)):
            for corner in corners:
                points = sorted(
                    (spice_number(row.value) * sweep.scale, row.figures["iclamp_peak_ua"] * 1e-6)
                    for row in rows
                    if row.view == view and row.corner == corner and "iclamp_peak_ua" in row.figures
                )
                if points:
                    x, y = zip(*points)
                    style = "-o" if view == "model" else "--s"
                    colour = f"C{CORNERS.index(corner)}"
                    axes.plot(x, y, style, color=colour, markersize=3, label=f"{view} {corner}")
        axes.axhline(LIMIT_UA * 1e-6, color="grey", linestyle=":", label="1 mA")
        axes.set_yscale("log")
        if sweep.target == "ramps":
            axes.set_xscale("log")
            axes.set_xlabel("Ramp time (ns)")
        else:
            axes.set_xlabel("Step height (V)")
        axes.set_ylabel("Peak clamp current (A)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    add_text(path, "Comment", " ".join([lines[0] + "."] + lines[1:]))
    progress(f"wrote {rel(path)}")


def record(sweep):
    date = datetime.date.today().isoformat()
    progress(f"make {sweep.target} on {date}")
    cards = fit_cards(sweep)
    rows = run_models(sweep, cards)
    rows += run_transistors(sweep)

    lines = header(sweep, cards, date)
    RECORDS.mkdir(parents=True, exist_ok=True)
    stem = sweep.target.replace("-", "_")
    write_csv(sweep, rows, lines, RECORDS / f"{stem}.csv")
    plot(sweep, rows, lines, RECORDS / f"{stem}.png")

    failed = [row for row in rows if row.status == "failed"]
    for row in failed:
        progress(f"FAILED {row.view} {row.corner} {label(sweep, row.value)}: {row.reason}")
    progress(f"{len(rows) - len(failed)} of {len(rows)} runs measured, {len(failed)} failed")
    return 1 if failed else 0


def figures(bench):
    """Print a run's figures for signoff sim, as its post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("records: no run folder, SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = FIGURE_MEASURES[bench](folder)
    except MeasureError as error:
        print(f"records: {bench}: cannot measure: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record model and transistor sweeps under doc/records.")
    commands = parser.add_subparsers(dest="command", required=True)
    for target in SWEEPS:
        commands.add_parser(target, help=f"the {target} record")
    sub = commands.add_parser("figures", help="print one run's figures, as a signoff post step")
    sub.add_argument("bench", choices=list(FIGURE_MEASURES))
    args = parser.parse_args(argv)

    if args.command == "figures":
        return figures(args.bench)
    return record(SWEEPS[args.command])


if __name__ == "__main__":
    sys.exit(main())
