"""Digrail model bench."""

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit
from .benches import CLAMP_DELAY, esd_clamp_voltage
from .waveform import (
    MeasureError,
    check_operating_point,
    first_above,
    mean_over,
    read_raw,
    read_table,
    read_tables,
    value_at,
)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "digrail.osdi"
C_DETECTOR = 1e-12
C_DIVIDER = 1e-12
CLAMP_POINTS = 8
CLAMP_RANGE_A = (0.2, 1.95)
TRIP_RAILS = 3
HOLD_RANGE_V = (0.9, 2.5)
DETECTOR_STEP = 100e-9
GATE_RAILS = (1.4, 2.4, 3.3)
GATE_FALL_RAILS = (2.4, 3.3)
GATE_PULSE = (5e-9, 405e-9)
RELEASE_STEP = 101e-9
RAIL_RAMP = (220e-9, 280e-9)
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Parameters:
    v_on: float
    r_on: float
    tau_detector: float
    v_trip: float
    k_trip: float
    w_trip: float
    tau_rise: float
    v_rise: float
    tau_fall: float
    v_fall: float
    v_hold: float
    r_hold: float
    tau_release: float
    i_standby: float
    v_standby: float
    c_rail: float
    c_detector: float = C_DETECTOR

    def card(self, corner):
        values = " ".join(f"{name}={value:.6g}" for name, value in vars(self).items())
        return (
            f"* Digrail model card, fitted at corner {corner} by the model bench\n"
            f".model digrail_model digrail ({values})\n"
        )


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set, run this bench through signoff")
    return value


# Simulation

def _absolute_includes(text):
    """Point the deck's project includes at the project root, since runs happen in the run folder."""
    return re.sub(r"^(\.include\s+)(cells|benches)/", rf"\g<1>{ROOT}/\g<2>/", text, flags=re.MULTILINE)


def transistor_deck(deck, header, netlist):
    """A project deck with the corner's models and the extracted cells included under its title."""
    lines = _absolute_includes(Path(deck).read_text()).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def write_spiceinit(folder):
    """One thread a run, and the compiled model loaded before each deck is read."""
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


def simulate(folder, name, text):
    """Run one deck in ngspice in the run folder, and fail on any error that it reports."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    progress(f"simulating {deck.name}")
    completed = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {deck.name}, see {log.name}")
    if not log.is_file():
        raise BenchError(f"ngspice wrote no log for {deck.name}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]}")


# Block figures

def clamp_iv(folder):
    """Clamp voltage and current 25 ns into each pulse."""
    runs = read_tables(folder / "clamp_iv.txt")
    if len(runs) != CLAMP_POINTS:
        raise MeasureError(f"clamp_iv.txt holds {len(runs)} runs, expected {CLAMP_POINTS}")
    points = []
    for record in runs:
        source = record["v(source)"]
        start = first_above(record.time, source, 0.5 * source.max())
        moment = start + CLAMP_DELAY
        current = value_at(record.time, record["i(vmeter)"], moment, "clamp I-V sample")
        voltage = value_at(record.time, record["v(vdd)"], moment, "clamp I-V sample")
        points.append((current, voltage))
    current, voltage = np.array(points).T
    if current.min() > CLAMP_RANGE_A[0] + 0.1 or current.max() < CLAMP_RANGE_A[1]:
        raise MeasureError(
            f"clamp I-V spans {current.min():.3g} A to {current.max():.3g} A, short of 0.25 A to 2 A"
        )
    return current, voltage


def detector(folder):
    """Time constant of the trigger node after a small rail step."""
    record = read_table(folder / "detector.txt")
    time, trigger = record.time, record["v(xdut.trigl)"]
    baseline = value_at(time, trigger, DETECTOR_STEP, "detector baseline")
    peak = int(np.argmax(np.where(time > DETECTOR_STEP, trigger, -np.inf)))
    return fit.time_constant(time[peak:], trigger[peak:] - baseline, what="detector decay")


def trip(folder, vdd):
    """Trip point of stage 1 at the corner's rail, its change per volt of rail, and its width there."""
    runs = read_tables(folder / "trip.txt", scale="v-sweep")
    if len(runs) != TRIP_RAILS:
        raise MeasureError(f"trip.txt holds {len(runs)} runs, expected {TRIP_RAILS}")
    rails, points, widths = [], [], []
    for record in runs:
        rail = float(record["v(vdd)"][0])
        centre, width = fit.step(record["v(trigl)"], record["v(a)"], f"stage 1 output at {rail:.3g} V")
        rails.append(rail)
        points.append(centre)
        widths.append(width)
    intercept, slope = fit.line(rails, points, "trip point against rail")
    nearest = int(np.argmin(np.abs(np.array(rails) - vdd)))
    return intercept + slope * vdd, slope, widths[nearest]


def gate(folder, vdd):
    """Rise and fall time constants of the clamp gates at the corner's rail, and the thresholds of each."""
    runs = read_tables(folder / "gate.txt")
    if len(runs) != len(GATE_RAILS):
        raise MeasureError(f"gate.txt holds {len(runs)} runs, expected {len(GATE_RAILS)}")
    rises, falls = {}, {}
    for rail, record in zip(GATE_RAILS, runs):
        time, gate_voltage = record.time, record["v(vg1)"]
        if abs(record["v(vdd)"][0] - rail) > 1e-3:
            raise MeasureError(f"gate.txt: a run at {record['v(vdd)'][0]:.4g} V, expected {rail} V")
        on = (time >= GATE_PULSE[0]) & (time <= GATE_PULSE[1])
        rises[rail] = fit.rise_time_constant(time[on], gate_voltage[on], f"clamp gate rise at {rail} V")
        if rail in GATE_FALL_RAILS:
            off = time >= GATE_PULSE[1]
            falls[rail] = fit.time_constant(time[off], gate_voltage[off], high=0.9, low=0.1,
                                            what=f"clamp gate fall at {rail} V")

    def at_corner(taus, low, what):
        high = GATE_RAILS[-1]
        threshold = fit.drive_threshold(low, taus[low], high, taus[high], what)
        return fit.time_constant_at(vdd, high, taus[high], threshold, what), threshold

    tau_rise, v_rise = at_corner(rises, GATE_RAILS[0], "clamp gate rise")
    tau_fall, v_fall = at_corner(falls, GATE_FALL_RAILS[0], "clamp gate fall")
    return tau_rise, v_rise, tau_fall, v_fall


def detector_resistance(tau_detector):
    """Detector resistor behind a fitted time constant, which the divider lengthens."""
    return tau_detector / (C_DETECTOR + C_DIVIDER)


def hold(folder, resistance):
    """Offset and slope resistance of the latch diode."""
    record = read_table(folder / "hold.txt", scale="v-sweep")
    gate, trigger = record["v(vg1)"], record["v(trigl)"]
    inside = (gate >= HOLD_RANGE_V[0]) & (gate <= HOLD_RANGE_V[1])
    return fit.hold_diode(gate[inside], trigger[inside], resistance)


def release(folder):
    """Time constant of the release timer charging from the gate."""
    record = read_table(folder / "release.txt")
    time = record.time
    after = time >= RELEASE_STEP
    gap = record["v(vg1)"][after] - record["v(rel)"][after]
    return fit.time_constant(time[after], gap, what="release timer")


def standby(folder):
    """Standby current and rail capacitance."""
    check_operating_point(folder / "standby.log")
    point = read_raw(folder / "standby_point.raw")
    current = point.point("i(vrail)")
    record = read_table(folder / "standby.txt")
    time, rail, supply = record.time, record["i(vrail)"], record["v(vdd)"]
    start, end = RAIL_RAMP
    slope = (value_at(time, supply, end) - value_at(time, supply, start)) / (end - start)
    if not slope > 0:
        raise MeasureError("standby.txt: v(vdd) does not rise over the ramp")
    capacitance = (mean_over(time, rail, start, end) - current) / slope
    if not (current > 0 and capacitance > 0):
        raise MeasureError(f"standby current {current:.4g} A or rail capacitance {capacitance:.4g} F is not positive")
    return current, capacitance


# Bench

def fit_parameters(folder, header, netlist, vdd):
    for name in ("clamp_iv", "detector", "trip", "gate", "hold", "release", "standby"):
        simulate(folder, name, transistor_deck(DECKS / f"{name}.sp", header, netlist))

    progress("fitting the block records")
    current, voltage = clamp_iv(folder)
    v_on, r_on = fit.clamp_line(current, voltage)
    np.savetxt(folder / "clamp_iv.csv", np.column_stack([current, voltage]), fmt="%.6g", delimiter=",",
               header="current_a,vdd_v", comments="")
    v_trip, k_trip, w_trip = trip(folder, vdd)
    tau_detector = detector(folder)
    tau_rise, v_rise, tau_fall, v_fall = gate(folder, vdd)
    v_hold, r_hold = hold(folder, detector_resistance(tau_detector))
    i_standby, c_rail = standby(folder)
    return Parameters(
        v_on=v_on,
        r_on=r_on,
        tau_detector=tau_detector,
        v_trip=v_trip,
        k_trip=k_trip,
        w_trip=w_trip,
        tau_rise=tau_rise,
        v_rise=v_rise,
        tau_fall=tau_fall,
        v_fall=v_fall,
        v_hold=v_hold,
        r_hold=r_hold,
        tau_release=release(folder),
        i_standby=i_standby,
        v_standby=vdd,
        c_rail=c_rail,
    )


def compare(folder, parameters, corner, header, netlist):
    """Clamp voltage at 1 A from 25 ns on, model against extracted circuit."""
    if not OSDI.is_file():
        raise BenchError(f"missing compiled model {OSDI}, run make model")
    (folder / "digrail_model.inc").write_text(parameters.card(corner))
    simulate(folder, "esd_model", (DECKS / "esd.sp").read_text())
    simulate(folder, "esd_circuit", transistor_deck(ROOT / "benches" / "esd.sp", header, netlist))
    model = esd_clamp_voltage(read_table(folder / "esd_model.txt"))
    circuit = esd_clamp_voltage(read_table(folder / "esd.txt"))
    return model, circuit


def run():
    folder = Path(_environment("SIGNOFF_DIR"))
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))

    write_spiceinit(folder)

    parameters = fit_parameters(folder, header, netlist, vdd)
    (folder / "parameters.json").write_text(json.dumps({"corner": corner, **vars(parameters)}, indent=2) + "\n")
    model, circuit = compare(folder, parameters, corner, header, netlist)

    figures = {
        "vclamp_error_pct": abs(model - circuit) / circuit * 100,
        "vclamp_model_v": model,
        "vclamp_extracted_v": circuit,
        "v_on_v": parameters.v_on,
        "r_on_ohm": parameters.r_on,
        "tau_detector_ns": parameters.tau_detector * 1e9,
        "v_trip_v": parameters.v_trip,
        "k_trip": parameters.k_trip,
        "w_trip_mv": parameters.w_trip * 1e3,
        "tau_rise_ns": parameters.tau_rise * 1e9,
        "v_rise_v": parameters.v_rise,
        "tau_fall_ns": parameters.tau_fall * 1e9,
        "v_fall_v": parameters.v_fall,
        "v_hold_v": parameters.v_hold,
        "r_hold_kohm": parameters.r_hold * 1e-3,
        "tau_release_us": parameters.tau_release * 1e6,
        "i_standby_ua": parameters.i_standby * 1e6,
        "c_rail_pf": parameters.c_rail * 1e12,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is not a number")
    (folder / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: parameters fitted at corner {corner}")


def main():
    try:
        run()
    except (BenchError, MeasureError, fit.FitError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
