"""Digrail records."""

import argparse
import concurrent.futures
import csv
import itertools
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for place in (ROOT, ROOT / "scripts"):
    if str(place) not in sys.path:
        sys.path.insert(0, str(place))

import provenance  # noqa: E402
from measure.netlist import mos_devices, read_netlist  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
SCRIPT = "scripts/records.py"
MACRO_CONFIG = "signoff/digrail_macro.toml"
MODELS_CONFIG = "signoff/digrail.toml"
RECORDS_CONFIG = "build/records/digrail_records.toml"
JOBS = 8
TIMEOUT_S = 3600
LIMIT_UA = 1000.0
LIMIT_V = 4.5

RUN_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
WORST = re.compile(r"worst device(?: over the pulse)?: (.*)$")
DEVICE_LINE = re.compile(r"^(\S+) \((\w+)\) at (.*?), drain (\S+), gate (\S+), source (\S+), body (\S+)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Record benches on the extracted macro, which the sign-off configurations do not run.
# Each row is a stretch row, so that signoff sim takes the bench, and gates nothing. A run
# above 2 A or on a stiff supply can stall ngspice, so the long benches end at 10 minutes.
RECORDS_TEXT = f"""# Written by scripts/records.py for signoff sim only
include = "{MACRO_CONFIG}"

[[bench]]
name = "ramp"
deck = "benches/records/ramp.sp"
post = "python3 -m measure ramp"
as_printed = ["iclamp_peak_ua", "irail_peak_ua"]

[[bench]]
name = "hbm"
deck = "benches/hbm.sp"
post = "python3 -m measure hbm"

[[bench]]
name = "release"
deck = "benches/release.sp"
post = "python3 -m measure release"
minutes = 10

[[bench]]
name = "release_repeat"
deck = "benches/records/release_repeat.sp"
post = "python3 -m measure release_repeat"
minutes = 10

[[bench]]
name = "pulse"
deck = "benches/records/pulse.sp"
post = "python3 -m measure pulse"
minutes = 10

[[bench]]
name = "capacitance"
deck = "benches/records/capacitance.sp"
post = "python3 -m measure capacitance"

[[spec]]
name = "ramp_record"
figure = "ramp.iclamp_peak_ua"
max = 1000
unit = "uA"
stretch = true
about = "Record: power-up ramp of the swept time from 0 to 3.47 V, peak clamp current at VSSC"
reason = "the ramp is fixed at 0 to 3.47 V, as in the power-up row"

[[spec]]
name = "hbm_record"
figure = "hbm.vclamp_max_v"
max = 4.5
unit = "V"
stretch = true
about = "Record: HBM-shaped discharge, pad voltage from 25 ns"
reason = "the rail is unpowered, so the corner supply does not apply"

[[spec]]
name = "release_record"
figure = "release.settle_us"
max = 5
unit = "us"
stretch = true
about = "Record: release on a powered rail through the swept supply resistance"
reason = "the release bench fixes the rail at 3.3 V"

[[spec]]
name = "release_repeat_record"
figure = "release_repeat.vclamp2_v"
max = 4.5
unit = "V"
stretch = true
about = "Record: second pulse after a release on a powered rail, pad voltage from 25 ns"
reason = "the release bench fixes the rail at 3.3 V"

[[spec]]
name = "pulse_record"
figure = "pulse.vclamp_max_v"
max = 4.5
unit = "V"
stretch = true
about = "Record: unpowered pulse of the swept current and VSSC resistance, pad voltage from 25 ns"
reason = "the rail is unpowered, so the corner supply does not apply"

[[spec]]
name = "capacitance_record"
figure = "capacitance.c_vdd_pf"
max = 100
unit = "pF"
stretch = true
about = "Record: idle capacitance of VDD at 3.3 V"
reason = "the deck fixes the rail at 3.3 V, where the capacitance is given"
"""


def progress(message):
    print(f"records: {message}", flush=True)


def rel(path):
    return Path(path).resolve().relative_to(ROOT).as_posix()


def corners():
    """Corner names of the sign-off, in the order of the limits file."""
    return [corner["name"] for corner in provenance.load_config(ROOT, MODELS_CONFIG)["corner"]]


# Simulation runs


@dataclass
class Run:
    """One run of a bench, with what its measure printed or why it has no figures."""

    corner: str
    at: dict
    folder: Path
    figures: dict = field(default_factory=dict)
    info: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    error: str = ""

    def value(self, name):
        return self.figures.get(name) if not self.error else None

    def status(self):
        if self.error:
            return "failed"
        return "fails" if self.failures else "measured"

    def reason(self):
        return self.error or "; ".join(self.failures)


def spice_number(text):
    """Value of a SPICE number with its scale suffix, such as 500n."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def _key(at):
    return tuple(sorted((name, float(f"{spice_number(value):.9g}")) for name, value in at.items()))


def read_post(run, printed):
    """Figures, log lines and failures of a run from its post log, or a command bench's log."""
    logs = [run.folder / name for name in ("post.log", "command.log") if (run.folder / name).is_file()]
    if not logs:
        run.error = f"no figures, signoff sim printed: {printed}" if printed else "no line and no post log"
        return run
    log = logs[0]
    for line in log.read_text(errors="replace").splitlines():
        figure = FIGURE.match(line)
        if figure:
            run.figures[figure.group(1)] = float(figure.group(2))
        elif "cannot measure" in line:
            run.error = line.strip()
        elif " fails: " in line:
            run.failures.append(line.split(" fails: ", 1)[1].strip())
        elif line.strip() and not line.startswith("measure: "):
            run.info.append(line.strip())
    if not run.error and not run.figures:
        run.error = f"{log.name} holds no figure, signoff sim printed: {printed or 'nothing'}"
    return run


def call(command, timeout=TIMEOUT_S):
    """Exit code and output of a command, with a time-out as code -1."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        return -1, output + f"\ntimed out after {timeout} s\n"
    except FileNotFoundError as error:
        return -2, f"cannot start {command[0]}: {error}\n"
    return done.returncode, done.stdout + done.stderr


def simulate(config, bench, corner_names, sweeps=(), name=None, jobs=JOBS):
    """Run a bench through signoff sim at each corner and swept value, and read every run."""
    name = name or bench
    out = BUILD / name
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corner_names), "--out", rel(out), "-j", str(jobs)]
    for parameter, values in sweeps:
        command += ["--at", f"{parameter}={','.join(values)}"]
    progress(" ".join(command))
    code, output = call(command)
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"{name}.log"
    log.write_text(output)

    # Each run's line, by corner and swept values
    printed = {}
    for line in output.splitlines():
        match = RUN_LINE.match(line.strip())
        if match and match.group(1) == bench:
            at = dict(item.split("=", 1) for item in match.group(3).split())
            printed[(match.group(2), _key(at))] = (at, match.group(4))
    extracted = "Extracted netlists" in output or "Configured netlists" in output

    runs = []
    for corner in corner_names:
        for combination in itertools.product(*[values for _, values in sweeps]):
            wanted = {parameter: value for (parameter, _), value in zip(sweeps, combination)}
            at, text = printed.get((corner, _key(wanted)), (None, ""))
            where = corner + "".join(f"_{parameter}_{value}" for parameter, value in (at or {}).items())
            run = Run(corner, {parameter: spice_number(value) for parameter, value in wanted.items()},
                      out / "spec" / bench / where)
            if at is None:
                run.error = f"signoff sim exited {code} and printed no line for this run, see {rel(log)}"
            elif not extracted:
                run.error = f"signoff sim did not simulate extracted netlists, see {rel(log)}"
            else:
                read_post(run, text)
            runs.append(run)
    measured = sum(1 for run in runs if not run.error)
    progress(f"{bench}: {measured} of {len(runs)} runs measured, signoff sim exited {code}")
    return runs


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def worst_device(run):
    """The worst device lines of a run's log, without their bench names."""
    return [WORST.search(line).group(1) for line in run.info if WORST.search(line)]


PAIRS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vgb": ("gate", "body"), "vds": ("drain", "source")}


def schematic_devices():
    """The 1.8 V devices of the macro's schematic, flattened under the bench's instance xdut."""
    deck = BUILD / "schematic_devices.sp"
    cells = [ROOT / name for name in sorted(provenance.cell_files(ROOT, "digrail"))]
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("Digrail devices by name\n" + "".join(path.read_text() for path in cells)
                    + "Xdut vdd 0 vssc digrail\n.end\n")
    return mos_devices(read_netlist(deck))


def describe_device(line, devices):
    """A worst device line of an extracted run, told by the schematic device with the same nets."""
    match = DEVICE_LINE.match(line)
    if not match:
        return line
    _, kind, when, drain, gate, source, body = match.groups()
    for device in devices:
        if device.gate != gate or device.body != body or {device.drain, device.source} != {drain, source}:
            continue

        # The extraction may swap drain and source
        if device.drain == source and device.source == drain and drain != source:
            kind = {"vgs": "vgd", "vgd": "vgs"}.get(kind, kind)
        nets = {"gate": device.gate, "drain": device.drain, "source": device.source, "body": device.body}
        first, second = PAIRS[kind]
        leaf = device.name.split(".")[-2].removeprefix("x") if device.name.count(".") > 1 else "top"
        label = device.name.split(".")[-1].upper()
        return (f"{label} of the {leaf}, {first} {nets[first].removeprefix('xdut.').upper()} to {second} "
                f"{nets[second].removeprefix('xdut.').upper()}, at {when}")
    return line


# Writing records


def write_record(path, title, notes, provenance_lines, columns, rows):
    """CSV record with its title, notes and provenance as comment lines."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        lines = [title, "Generated by make records (scripts/records.py). Do not edit by hand.", *notes,
                 *provenance_lines]
        handle.writelines(f"{line}\n" for line in provenance.marked(lines))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    progress(f"wrote {rel(path)}")


def run_row(run, figures, digits=4):
    """Figures of a run for a record row, then its status and reason."""
    return [number(run.value(name), digits) for name in figures] + [run.status(), run.reason()]


def last_passing(results):
    """Last value, in the order given, before the first run that fails or exceeds its limit."""
    best = None
    for value, passed in results:
        if not passed:
            break
        best = value
    return best


# Parts


@dataclass
class Part:
    name: str
    title: str
    config: str
    benches: list
    extracted: bool = True
    files: list = field(default_factory=list)
    tools: set = field(default_factory=set)

    def inputs(self, root=ROOT):
        text = RECORDS_TEXT if self.config == RECORDS_CONFIG else None
        inputs = provenance.bench_inputs(root, self.config, self.benches, self.extracted, text)
        inputs.files |= provenance.python_files(root, SCRIPT)
        for pattern in self.files:
            inputs.files |= {path.relative_to(root).as_posix() for path in Path(root).glob(pattern)}
        inputs.tools |= self.tools
        return inputs


def ratings(part, lines, corner_names):
    """1 A and 2 A on an unpowered rail at each corner."""
    one = simulate(MACRO_CONFIG, "esd", corner_names, name="ratings_1a")
    two = simulate(MACRO_CONFIG, "esd2a", corner_names, name="ratings_2a")
    devices = schematic_devices()
    rows = []
    for run in one:
        device = [describe_device(line, devices) for line in worst_device(run)]
        rows.append([run.corner, "1", number(run.value("vclamp_max_v")), number(run.value("vpeak_v")),
                     number(run.value("t45_ns")), number(run.value("device_max_v")), device[0] if device else "",
                     "", "", run.status(), run.reason()])
    for run in two:
        device = [describe_device(line, devices) for line in worst_device(run)]
        rows.append([run.corner, "2", number(run.value("vclamp_max_v")), number(run.value("vpeak_v")), "",
                     number(run.value("device_pulse_max_v")), device[-1] if device else "",
                     number(run.value("device_max_v")), device[0] if device else "", run.status(), run.reason()])
    write_record(RECORDS / "ratings.csv", part.title, [
        "Unpowered 100 ns pulses of 1 A (the esd bench) and 2 A (the esd2a bench), 100 ps edges, extracted macro.",
        "vclamp_max_v is the pad from 25 ns to the end of the pulse and vpeak_v its peak within the edge.",
        "device_max_v is the largest gate-source, gate-drain, gate-bulk or drain-source voltage of any 1.8 V "
        "device over the whole pulse, and device_late_max_v the same from 25 ns.",
    ], lines, ["corner", "current_a", "vclamp_max_v", "vpeak_v", "t45_ns", "device_max_v", "device",
               "device_late_max_v", "device_late", "status", "reason"], rows)
    return one + two


def temperature(part, lines, corner_names):
    """Clamp voltage at 1 A at three temperatures for each process corner."""
    runs = simulate(MACRO_CONFIG, "esd", corner_names, [("temp", ["-40", "27", "125"])], name="temperature")
    rows = [[run.corner, f"{run.at['temp']:g}"] + run_row(run, ["vclamp_max_v", "vpeak_v", "device_max_v"])
            for run in runs]
    write_record(RECORDS / "vclamp_temperature.csv", part.title, [
        "The esd bench on the extracted macro: unpowered 1 A, 100 ns pulse with a 100 ps edge.",
        "Each corner keeps its process, supply, R and C, and signoff sim --at sets the temperature.",
    ], lines, ["corner", "temp_c", "vclamp_max_v", "vpeak_v", "device_max_v", "status", "reason"], rows)
    return runs


CLAMP_CURRENTS = ["0.25", "0.5", "0.75", "1", "1.25", "1.5", "1.75", "2", "2.2"]


def clamp_iv(part, lines, corner_names):
    """Clamp current and rail voltage 25 ns into pulses of 0.25 to 2 A."""
    runs = simulate(RECORDS_CONFIG, "pulse", corner_names, [("current", CLAMP_CURRENTS)], name="clamp_iv")
    rows = [[run.corner, f"{run.at['current']:g}"]
            + run_row(run, ["iclamp_25ns_a", "vdd_25ns_v", "vclamp_max_v", "vpeak_v"]) for run in runs]
    write_record(RECORDS / "clamp_iv.csv", part.title, [
        "Unpowered 100 ns pulses with 100 ps edges from a source of 4.5 V + 50 ohm x current_set_a, extracted macro.",
        "iclamp_25ns_a is the clamp current and vdd_25ns_v the rail at the clamp, after the 0.2 ohm bus, 25 ns "
        "into the pulse. vclamp_max_v is the pad from 25 ns to the end of the pulse.",
    ], lines, ["corner", "current_set_a", "iclamp_25ns_a", "vdd_25ns_v", "vclamp_max_v", "vpeak_v", "status",
               "reason"], rows)
    return runs


def sweep_rows(runs, corner_names, figure, limit, extra, scale, order, summary, unit):
    """Rows of a sweep against a limit on one figure, then the edge of the sweep at each corner.

    The edge is the last value, in the given order from the easiest, for which that run and
    every easier one meet the limit.
    """
    rows = []
    for run in runs:
        value = list(run.at.values())[0]
        judged = run.value(figure)
        status = run.status() if run.error or judged is None else ("pass" if judged <= limit else "over")
        rows.append(["run", run.corner, f"{value * scale:.6g}", number(judged)]
                    + [number(run.value(name)) for name in extra] + [status, run.reason()])
    for corner in corner_names:
        mine = sorted((run for run in runs if run.corner == corner), key=lambda run: order(list(run.at.values())[0]))
        edge = last_passing([(list(run.at.values())[0], run.value(figure) is not None
                              and run.value(figure) <= limit) for run in mine])
        failed = [f"{list(run.at.values())[0] * scale:g}" for run in mine if run.error]
        reason = f"runs at {', '.join(failed)} {unit} failed, and the search stops at the first failure" if failed else ""
        rows.append([summary, corner, "" if edge is None else f"{edge * scale:.6g}", ""] + [""] * len(extra)
                    + ["found" if edge is not None else "none", reason])
        progress(f"{corner}: {summary}: {'none' if edge is None else f'{edge * scale:g} {unit}'}")
    return rows


def corner_record(part, lines, corner_names, bench, figures, path, notes):
    """A record of one run at each corner."""
    runs = simulate(RECORDS_CONFIG, bench, corner_names, name=part.name)
    rows = [[run.corner] + run_row(run, figures) for run in runs]
    write_record(path, part.title, notes, lines, ["corner", *figures, "status", "reason"], rows)
    return runs


VSSC_RESISTANCES = ["0", "0.5", "1", "1.5", "1.6", "1.7", "1.8", "1.9", "2", "2.1", "2.2", "2.3"]


def vssc_resistance(part, lines, corner_names):
    """Pad voltage at 1 A with a resistance between VSSC and VSS, and the largest that holds 4.5 V."""
    runs = simulate(RECORDS_CONFIG, "pulse", corner_names, [("rvssc", VSSC_RESISTANCES)], name="vssc_resistance")
    rows = sweep_rows(runs, corner_names, "vclamp_max_v", LIMIT_V, ["vssc_25ns_v"], 1.0, lambda value: value,
                      "largest resistance that holds 4.5 V", "ohm")
    write_record(RECORDS / "vssc_resistance.csv", part.title, [
        "The 1 A pulse of the esd bench (54.5 V through 50 ohm, 100 ps edges) with rvssc_ohm from the VSSC "
        "meter to VSS, extracted macro.",
        "vclamp_max_v is the pad, against VSS, from 25 ns to the end of the pulse, as the specification's ESD "
        "row takes it. Status pass is 4.5 V or less.",
        "A summary row gives the largest resistance of the sweep for which it and every smaller one pass.",
    ], lines, ["row", "corner", "rvssc_ohm", "vclamp_max_v", "vssc_25ns_v", "status", "reason"], rows)
    return runs


def capacitance(part, lines, corner_names):
    """Idle capacitance of VDD at 3.3 V, split by its return."""
    figures = ["c_vdd_pf", "c_vss_pf", "c_vssc_pf", "c_vdd_pf_1mhz", "c_vss_pf_1mhz", "c_vssc_pf_1mhz"]
    return corner_record(part, lines, corner_names, "capacitance", figures, RECORDS / "capacitance.csv", [
        "Small-signal capacitance of VDD at its idle point on a 3.3 V rail, extracted macro, at 100 kHz and 1 MHz.",
        "c_vss_pf returns to VSS and c_vssc_pf through VSSC, and c_vdd_pf is their sum.",
    ])


def standby(part, lines, corner_names):
    """Standby current at three temperatures and two supplies."""
    runs = simulate(MODELS_CONFIG, "standby", corner_names, [("vdd", ["3.3", "3.47"]), ("temp", ["-40", "27", "125"])],
                    name="standby")
    figures = ["idd_ua", "bias_ua", "predriver_ua", "clamp_ua", "detector_ua"]
    rows = [[run.corner, f"{run.at['vdd']:g}", f"{run.at['temp']:g}"] + run_row(run, figures) for run in runs]
    write_record(RECORDS / "standby.csv", part.title, [
        "The standby bench on the extracted leaves: the operating point at idle, with the current of each "
        "leaf from a probe copy wired as the top cell.",
        "Each corner keeps its process, R and C, and signoff sim --at sets the supply and the temperature.",
    ], lines, ["corner", "vdd_v", "temp_c", *figures, "status", "reason"], rows)
    return runs


SUPPLY_RESISTANCES = ["0.3", "1", "3"]
WAVEFORM_WINDOW = (0.9e-6, 5.0e-6)
WAVEFORM_POINTS = 300


def powered_rail(part, lines, corner_names):
    """Latched current, hold time and charge on a powered rail for three supply resistances."""
    runs = simulate(RECORDS_CONFIG, "release", corner_names, [("rsupply", SUPPLY_RESISTANCES)], name="powered_rail")
    figures = ["iclamp_peak_a", "latched_a", "hold_us", "charge_uc", "settle_us", "rebounds", "vclamp2_v",
               "iclamp2_peak_a"]
    rows = []
    for run in runs:
        hold, charge = run.value("hold_us"), run.value("charge_uc")
        mean = charge / hold if hold and charge is not None else None
        rows.append([run.corner, f"{run.at['rsupply']:g}"] + run_row(run, figures)[:4] + [number(mean)]
                    + run_row(run, figures)[4:])
    write_record(RECORDS / "powered_rail.csv", part.title, [
        "The release bench on the extracted macro: 3.3 V through rsupply_ohm and a bias tee of 100 nH with "
        "100 ohm across it, and two 100 ns pulses of 56 V through 50 ohm, 10 us apart.",
        "latched_a is the clamp current 20 ns after the first pulse, hold_us the time from the pulse's end "
        "until the clamp current last falls below 10 mA, charge_uc the clamp's charge over that hold and "
        "mean_a that charge over the hold time.",
        "settle_us is the release row's settling time, and vclamp2_v the pad from 25 ns of the second pulse.",
    ], lines, ["corner", "rsupply_ohm", *figures[:4], "mean_a", *figures[4:], "status", "reason"], rows)

    # Waveforms of the release at 1 ohm for the datasheet
    time_points = np.linspace(*WAVEFORM_WINDOW, WAVEFORM_POINTS)
    columns = {"pad_v": "v(pad)", "clamp_current_a": "i(vmeter)", "vg1_v": "v(xdut.vg1)", "rel_v": "v(xdut.rel)"}
    rows = []
    for run in runs:
        if run.at["rsupply"] != 1.0:
            continue
        try:
            table = read_table(run.folder / "release.txt")
            traces = {name: np.interp(time_points, table.time, table[column]) for name, column in columns.items()}
        except MeasureError as error:
            rows.append([run.corner, "", "", "", "", "", "failed", f"cannot read the waveform: {error}"])
            continue
        for index, moment in enumerate(time_points):
            rows.append([run.corner, f"{moment * 1e6:.5g}"]
                        + [f"{traces[name][index]:.5g}" for name in columns] + ["measured", ""])
    write_record(RECORDS / "release_waveform.csv", part.title + ", waveforms at 1 ohm", [
        f"The runs of powered_rail.csv at 1 ohm, resampled at {WAVEFORM_POINTS} points from 0.9 to 5 us.",
    ], lines, ["corner", "time_us", *columns, "status", "reason"], rows)
    return runs


SECOND_GAPS_US = [1.0, 3.0]
TODAY_SECOND_S = 11e-6
FIRST_PULSE_END_S = 1.1e-6


def settle_times(path):
    """Settling time of the release at 1 ohm at each corner, from the powered-rail record."""
    settle = {}
    with path.open() as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if float(row["rsupply_ohm"]) == 1.0 and row["settle_us"]:
                settle[row["corner"]] = float(row["settle_us"])
    return settle


def second_pulse(part, lines, corner_names):
    """Clamp voltage of a second pulse 1 us and 3 us after the first release, and 10 us after the first pulse."""
    released = settle_times(RECORDS / "powered_rail.csv")
    jobs = {}
    rows = []
    for corner in corner_names:
        settle = released.get(corner)
        if settle is None:
            rows.append([corner, "", "", "", "", "", "", "failed", "no release time at 1 ohm from powered_rail"])
            continue
        seconds = [FIRST_PULSE_END_S + settle * 1e-6 + gap * 1e-6 for gap in SECOND_GAPS_US] + [TODAY_SECOND_S]
        jobs[corner] = [f"{value:.4g}" for value in seconds]

    # One signoff sim a corner, since the second pulse's time differs by corner
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs) or 1) as pool:
        futures = {corner: pool.submit(simulate, RECORDS_CONFIG, "release_repeat", [corner], [("second", values)],
                                       f"second_pulse_{corner}", 1) for corner, values in jobs.items()}
    runs = []
    for corner, future in futures.items():
        for run in future.result():
            runs.append(run)
            gap = (run.at["second"] - FIRST_PULSE_END_S) * 1e6 - released[corner]
            rows.append([corner, f"{run.at['second'] * 1e6:.4g}", f"{gap:.3g}"]
                        + run_row(run, ["vclamp2_v", "vpeak2_v", "iclamp2_min_a", "rel2_v"]))
    write_record(RECORDS / "second_pulse.csv", part.title, [
        "A second 1 A pulse on the release bench's powered rail at 1 ohm, extracted macro. It starts 1 us and "
        "3 us after the first release has settled (settle_us of powered_rail.csv), and at 11 us, 10 us after the "
        "first pulse as in the release bench.",
        "gap_us is the time from the settling to the second pulse. vclamp2_v is the pad from 25 ns to the end "
        "of the second pulse, iclamp2_min_a the least clamp current there, and rel2_v the release timer at its start.",
    ], lines, ["corner", "second_us", "gap_us", "vclamp2_v", "vpeak2_v", "iclamp2_min_a", "rel2_v", "status",
               "reason"], rows)
    return runs


RAMPS = ["10u", "5u", "2u", "1u", "500n", "300n", "200n", "100n", "50n", "20n", "10n"]
STEPS = [f"{tenths / 10:.1f}" for tenths in range(4, 16)]


def clamp_current_sweep(part, lines, corner_names, config, bench, parameter, values, column, scale, order, summary,
                        unit, path, notes):
    """Peak clamp current of a sweep against its 1 mA limit, with the edge of the sweep at each corner."""
    runs = simulate(config, bench, corner_names, [(parameter, values)], name=part.name)
    rows = sweep_rows(runs, corner_names, "iclamp_peak_ua", LIMIT_UA, ["irail_peak_ua", "vg1_peak_v"], scale, order,
                      summary, unit)
    write_record(path, part.title, notes, lines,
                 ["row", "corner", column, "iclamp_peak_ua", "irail_peak_ua", "vg1_peak_v", "status", "reason"], rows)
    return runs


def ramps(part, lines, corner_names):
    """Power-up ramps from 10 us to 10 ns."""
    return clamp_current_sweep(
        part, lines, corner_names, RECORDS_CONFIG, "ramp", "ramp", RAMPS, "ramp_ns", 1e9, lambda value: -value,
        "fastest ramp at 1 mA or less", "ns", RECORDS / "ramps.csv", [
            "Ramps from 0 to 3.47 V through 1 ohm on the extracted macro, held 2 us after the ramp.",
            "iclamp_peak_ua is the peak of the clamp current at VSSC and irail_peak_ua the peak rail current, "
            "which also charges the rail capacitance. Status pass is 1 mA or less of clamp current.",
            "A summary row gives the fastest ramp of the sweep for which it and every slower ramp pass.",
        ])


def bounce(part, lines, corner_names):
    """Supply bounce steps from 0.4 to 1.5 V."""
    return clamp_current_sweep(
        part, lines, corner_names, MACRO_CONFIG, "bounce_step", "step", STEPS, "step_v", 1.0, lambda value: value,
        "largest step at 1 mA or less", "V", RECORDS / "bounce_sweep.csv", [
            "Steps up and back on a 3.3 V rail with 1 ns edges through 1 ohm, on the extracted macro.",
            "iclamp_peak_ua is the peak of |i(vmeter)| at VSSC, which includes the displacement current of the "
            "lower clamp gate. Status pass is 1 mA or less.",
            "A summary row gives the largest step of the sweep for which it and every smaller step pass.",
        ])


def hbm(part, lines, corner_names):
    """HBM-shaped discharge of 1 A peak."""
    figures = ["vclamp_max_v", "vpeak_v", "mid_drift_mv", "trigl_peak_v", "vds_upper_max_v", "vds_lower_max_v"]
    return corner_record(part, lines, corner_names, "hbm", figures, RECORDS / "hbm.csv", [
        "The hbm bench on the extracted macro: 1 A peak into the unpowered rail with a 10 ns rise and a 150 ns "
        "decay, through 50 ohm. vclamp_max_v is the pad from 25 ns after the discharge starts.",
    ])


def model(part, lines, corner_names):
    """The model bench's fits and agreement at each corner."""
    runs = simulate(MODELS_CONFIG, "model", corner_names, name="model")
    names = sorted({name for run in runs for name in run.figures})
    rows = [[run.corner] + run_row(run, names) for run in runs]
    write_record(RECORDS / "model_fit.csv", part.title, [
        "The model bench of the sign-off on the extracted leaves: each parameter is fitted from block runs of "
        "the circuit, and vclamp_model_v and vclamp_error_pct compare the fitted model with the circuit's "
        "vclamp_extracted_v on the 1 A pulse, as the model_agreement row takes them. No record is drawn from "
        "the model.",
    ], lines, ["corner", *names, "status", "reason"], rows)
    return runs


PARTS = {
    "ratings": (Part("ratings", "Ratings on an unpowered rail", MACRO_CONFIG, ["esd", "esd2a"]), ratings),
    "temperature": (Part("temperature", "Clamp voltage across temperature", MACRO_CONFIG, ["esd"]), temperature),
    "clamp_iv": (Part("clamp_iv", "Clamp I-V 25 ns into a pulse", RECORDS_CONFIG, ["pulse"]), clamp_iv),
    "vssc_resistance": (Part("vssc_resistance", "Resistance from VSSC to VSS at 1 A", RECORDS_CONFIG, ["pulse"]),
                        vssc_resistance),
    "capacitance": (Part("capacitance", "Idle capacitance at 3.3 V", RECORDS_CONFIG, ["capacitance"]), capacitance),
    "standby": (Part("standby", "Standby current across supply and temperature", MODELS_CONFIG, ["standby"]),
                standby),
    "powered_rail": (Part("powered_rail", "Latch on a powered rail", RECORDS_CONFIG, ["release"]), powered_rail),
    "second_pulse": (Part("second_pulse", "Second pulse after a release", RECORDS_CONFIG, ["release_repeat"],
                          files=["doc/records/powered_rail.csv"]), second_pulse),
    "ramps": (Part("ramps", "Power-up ramps from 0 to 3.47 V", RECORDS_CONFIG, ["ramp"]), ramps),
    "bounce": (Part("bounce", "Supply bounce steps on a 3.3 V rail", MACRO_CONFIG, ["bounce_step"]), bounce),
    "hbm": (Part("hbm", "HBM-shaped discharges", RECORDS_CONFIG, ["hbm"]), hbm),
    "model": (Part("model", "Model bench fits at each corner", MODELS_CONFIG, ["model"],
                   files=["model/digrail.va", "benches/model/*.sp"], tools={"openvaf"}), model),
}

# Records drawn by scripts of their own, after the sweeps
SCRIPTS = {
    "crossings": "scripts/crossings.py",
    "plots": "scripts/datasheet_plots.py",
    "layout_picture": "scripts/layout_plot.py",
}


# The layout picture needs the klayout module of the machine's Python
PYTHONS = {"layout_picture": os.environ.get("PYTHON_EXE", "/usr/bin/python3")}


def run_part(name, corner_names):
    """Run one part, write its records and return its failed runs."""
    part, function = PARTS[name]
    progress(f"part {name}: {part.title}")
    lines = provenance.header(ROOT, name, part.inputs())
    runs = function(part, lines, corner_names)
    failed = [run for run in runs if run.error]
    for run in failed:
        where = " ".join([run.corner, *(f"{key}={value:g}" for key, value in run.at.items())])
        progress(f"FAILED {name} {where}: {run.error}")
    progress(f"part {name}: {len(runs) - len(failed)} of {len(runs)} runs measured")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the records of doc/records from the circuit at hand.")
    parser.add_argument("parts", nargs="*", help=f"parts to run, all in this order when none is given: "
                        f"{' '.join([*PARTS, *SCRIPTS])}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.parts if name not in PARTS and name not in SCRIPTS]
    if unknown:
        parser.error(f"no part named {', '.join(unknown)}")
    names = args.parts or [*PARTS, *SCRIPTS]

    BUILD.mkdir(parents=True, exist_ok=True)
    (ROOT / RECORDS_CONFIG).write_text(RECORDS_TEXT)
    corner_names = corners()
    started = time.monotonic()
    timings, failed, broken = [], [], []
    for name in names:
        start = time.monotonic()
        if name in PARTS:
            try:
                failed += run_part(name, corner_names)
            except (provenance.ProvenanceError, MeasureError, OSError, ValueError, KeyError) as error:
                progress(f"part {name} could not write its record: {error}")
                broken.append(name)
        else:
            python = PYTHONS.get(name, sys.executable)
            progress(f"part {name}: {python} {SCRIPTS[name]}")
            code = subprocess.run([python, str(ROOT / SCRIPTS[name])], cwd=ROOT).returncode
            if code != 0:
                progress(f"part {name}: {SCRIPTS[name]} exited {code}")
                broken.append(name)
        timings.append((name, time.monotonic() - start))
        progress(f"part {name} took {timings[-1][1]:.0f} s")

    # Times and failures
    progress("time of each part: " + ", ".join(f"{name} {took:.0f} s" for name, took in timings))
    progress(f"all parts took {time.monotonic() - started:.0f} s")
    if failed:
        progress(f"{len(failed)} runs failed, each kept in its record as a failed row with its reason")
    if broken:
        progress(f"parts that wrote no complete record: {', '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
