"""Digrail crossing runs."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import provenance

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.rst"
CONFIG = "build/crossings/digrail_crossings.toml"
SCRIPT = "scripts/crossings.py"
CORES = 8

# Shortest bench that exercises each block
BLOCK_BENCHES = {
    "digrail_clamp": "esd",
    "digrail_detector": "bounce",
    "digrail_predriver": "powerup",
    "digrail_feedback": "release",
    "digrail_bias": "oxide",
}

# Corners that the locked list lacks, with passives against transistors
EXTRA_CORNERS = """
[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 3.47
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 3.13
temp = 125
res = "low"
cap = "low"
"""

# Rows with mismatch samples on the trip point and the release timer
SAMPLED_ROWS = """
[[spec]]
name = "bounce_mismatch"
figure = "bounce.iclamp_peak_ua"
max = 1000
unit = "uA"
samples = 20
corners = ["tt"]
about = "Supply bounce with mismatch, 20 fixed seeds: peak clamp current at VSSC"
reason = "the specification fixes the rail at 3.3 V"

[[spec]]
name = "release_settle_mismatch"
figure = "release.settle_us"
max = 5.0
unit = "us"
samples = 20
corners = ["tt"]
about = "Release with mismatch, 20 fixed seeds: settling time after a pulse on a powered 3.3 V rail"
reason = "the specification fixes the rail at 3.3 V"
"""

# Crossing name, corner, --at settings, benches, what it stresses
BLOCKS = sorted(set(BLOCK_BENCHES.values()))
CROSSINGS = [
    ("ss_cold", "ss_hot", "temp=-40", BLOCKS, "ss at 3.13 V and -40 C, R and C high"),
    ("ff_low_supply", "ff_hot", "vdd=3.13", ["standby"], "ff at 125 C and 3.13 V, R and C low"),
    ("fs_hot", "fs_cold", "temp=125", BLOCKS, "fs at 3.13 V and 125 C, R and C low"),
    ("sf_cold", "sf_hot", "temp=-40", BLOCKS, "sf at 3.47 V and -40 C, R and C high"),
    ("ff_rc_high", "ff_rc_high", None, BLOCKS, "ff at 3.47 V and 125 C, R and C high"),
    ("ss_rc_low", "ss_rc_low", None, BLOCKS, "ss at 3.13 V and 125 C, R and C low"),
]

FIGURE_LINE = re.compile(r"^(\w+) ([^:]+): (\w+=.*)$")


def progress(message):
    print(f"crossings: {message}", flush=True)


CONFIG_TEXT = (
    "# Written by scripts/crossings.py for signoff sim only\n"
    'include = "signoff/digrail.toml"\n' + EXTRA_CORNERS + SAMPLED_ROWS
)


def write_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(CONFIG_TEXT)
    return CONFIG


def inputs():
    """What the crossing record reads: its benches on the extracted leaves, the corners and this script."""
    benches = sorted(set(BLOCKS) | {bench for *_, names, _ in CROSSINGS for bench in names})
    found = provenance.bench_inputs(ROOT, CONFIG, benches, text=CONFIG_TEXT)
    found.files |= provenance.python_files(ROOT, SCRIPT)
    return found


def restricted_rows():
    """About texts of the rows that the specification holds at named corners only."""
    about = set()
    for path in ("signoff/digrail.limits.toml", "signoff/digrail.toml"):
        with (ROOT / path).open("rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "corners" in row:
                    about.add(row["about"])
    return about


def simulate(config, name, benches, corner, at=None, samples=None, cores=CORES):
    """Run signoff sim once and return its exit code, printed figures and judged rows."""
    out = BUILD / name
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    command += ["-j", str(cores)]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(done.stdout + done.stderr)

    figures = []
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in benches:
            figures.append((match.group(1), match.group(2), match.group(3)))

    rows = []
    values = out / "spec" / "table.md"
    if values.exists():
        for line in values.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append(cells)
    if done.returncode != 0:
        progress(f"{name}: signoff sim exited {done.returncode}, see build/crossings/{name}.log")
    return done.returncode, figures, rows, " ".join(command)


# Views as the values file names them
VIEWS = {
    "configured": "the leaves as the configuration gives them, each extracted from its layout",
    "extracted": "the leaves extracted from their layouts",
    "schematic": "the schematics",
}


def netlists(name):
    """Which views a run simulated, from its values file."""
    values = BUILD / name / "spec" / "values.csv"
    if not values.exists():
        return "unknown"
    with values.open() as handle:
        kinds = sorted({row["netlist"] for row in csv.DictReader(handle)})
    return ", ".join(VIEWS.get(kind, kind) for kind in kinds) or "unknown"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header, *rows]):
        for column, cell in enumerate(row):
            prefix = "   * - " if column == 0 else "     - "
            lines.append(prefix + (cell or " "))
    return lines + [""]


def section(title, command, code, figures, rows, views):
    lines = [title, "-" * len(title), "", f"Command: ``{command}``", ""]
    if code == 1 and rows:
        lines += ["``signoff sim`` exited 1, since a row below is missed or a bench failed.", ""]
    elif code != 0:
        lines += [f"The run failed with exit code {code}. Its figures below are all that it printed.", ""]
    else:
        lines += ["``signoff sim`` exited 0.", ""]
    lines.append(f"Netlists: {views}.")
    lines.append("")
    if rows:
        lines += table(["Row", "Limit", "Worst", "Unit", "Where", "Status"],
                       [[row[0], row[1], row[2], row[3], row[4], row[7]] for row in rows])
    if figures:
        lines += table(["Bench", "Corner", "Printed figures"],
                       [[bench, where, text.replace(", ", " ")] for bench, where, text in figures])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--cores", type=int, default=CORES, help="cores for each signoff sim")
    args = parser.parse_args(argv)

    config = write_config()
    lines = provenance.header(ROOT, "crossings", inputs())
    restricted = restricted_rows()
    body = []
    exits = []
    missed = []

    # Crossings
    for name, corner, at, benches, about in CROSSINGS:
        progress(f"crossing {name}: {about}")
        code, figures, rows, command = simulate(config, name, benches, corner, at=at, samples=0, cores=args.cores)
        body += section(f"{name}: {about}", command, code, figures, rows, netlists(name))
        held = [row[0] for row in rows if row[0] in restricted and not row[7].startswith("met")]
        if code != 0:
            why = f", on rows held at named corners only: {'; '.join(held)}" if held else ""
            exits.append(f"{name} (exit {code}{why})")
        missed += [f"{name}: {row[0]}" for row in rows if row[0] not in restricted and not row[7].startswith("met")]

    # Mismatch on the trip point and the release timer
    progress("mismatch: bounce and release, 20 samples at tt")
    code, figures, rows, command = simulate(config, "mismatch", ["bounce", "release"], "tt", samples=20, cores=args.cores)
    rows = [row for row in rows if "mismatch" in row[0] or "seeds" in row[0]]
    body += section("mismatch: bounce and release, 20 samples at tt", command, code, figures, rows, netlists("mismatch"))
    if code != 0:
        exits.append(f"mismatch (exit {code})")
    missed += [f"mismatch: {row[0]}" for row in rows if not row[7].startswith("met")]

    # Record
    block_rows = [[block, bench] for block, bench in BLOCK_BENCHES.items()]
    head = [
        "Corner crossings",
        "================",
        "",
        ".. Generated by ``make records`` (scripts/crossings.py). Do not edit by hand.",
        *provenance.marked(lines, ".."),
        "",
        "Each block's shortest bench was run once at the crossings of process, supply,",
        "temperature and passives that the specification's ranges allow, outside CI.",
        "Rows are judged by ``signoff sim`` against the specification's limits. The",
        "benches whose supply the specification fixes (esd, bounce, powerup, release,",
        "oxide) keep it at a crossing, so the low-supply crossing runs the standby",
        "bench alone, which follows the corner supply. A row that the specification",
        "holds at named corners only (standby at tt, for example) is printed at a",
        "crossing but not counted as missed there.",
        "",
    ]
    head += table(["Block", "Bench"], block_rows)
    commit = lines[1].removeprefix("Commit: ")
    summary = [f"These runs were made on commit {commit}."]
    summary.append("Every ``signoff sim`` exited 0." if not exits else
                   "These runs of ``signoff sim`` exited non-zero: " + ", ".join(exits) + ".")
    summary.append("Every row that counts at a crossing was met." if not missed else
                   "These rows were missed: " + "; ".join(missed) + ".")
    head += [" ".join(summary), ""]
    RECORD.write_text("\n".join(head + body).rstrip() + "\n")
    progress(f"wrote {RECORD.relative_to(ROOT)}")
    for line in summary:
        progress(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
