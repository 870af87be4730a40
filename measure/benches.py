"""Figures of each Digrail testbench."""

import sys
from dataclasses import dataclass, field

import numpy as np

from .netlist import worst_stress
from .waveform import (
    MeasureError,
    check_operating_point,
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

CLAMP_DELAY = 25e-9
DRIFT_SPAN = 400e-9
ESD_SETTLED_V = 4.5
ESD_HIGH_V = 8.0
VDS_HIGH_V = 4.0
HBM_EDGE = 0.01
RAMP_TOLERANCE_V = 1e-3
SETTLE_DELAY = 2e-6
RELEASE_PULSE = 100e-9
RELEASE_PERIOD = 10e-6
RELEASE_LATCH_DELAY = 20e-9
RELEASE_QUIET_LEAD = 10e-9
RELEASE_TRIGGER_A = 0.5
RELEASE_MIN_CLAMP_A = 0.9
RELEASE_BAND_A = 10e-6
RELEASE_DWELL = 10e-9
RELEASE_HOLD_A = 10e-3
CAPACITANCE_POINTS = ((100e3, ""), (1e6, "_1mhz"))


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    info: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def _table(folder, name, scale="time"):
    progress(f"reading {name}")
    return read_table(folder / name, scale)


def _operating_point(folder, name, result):
    """Read an .op record and check that the clamp idles there."""
    progress("checking run.log for a transient operating point")
    check_operating_point(folder / "run.log")
    progress(f"reading {name}")
    record = read_raw(folder / name)

    vdd = record.point("v(vdd)")
    vg1 = record.point("v(xdut.vg1)")
    a = record.point("v(xdut.a)")
    rel = record.point("v(xdut.rel)")
    if vg1 > 0.1 * vdd:
        result.failures.append(f"{name} is not at idle, vg1 {vg1:.4g} V is above 10% of vdd {vdd:.4g} V")
    if a < 0.9 * vdd:
        result.failures.append(f"{name} is not at idle, a {a:.4g} V is below 90% of vdd {vdd:.4g} V")
    if rel > 0.1 * vdd:
        result.failures.append(f"{name} is not at idle, rel {rel:.4g} V is above 10% of vdd {vdd:.4g} V")
    return record


def _stress(folder, record):
    progress("reading run.sp and its included netlists")
    return worst_stress(folder / "run.sp", record)


def _stress_line(bench, stress, record, microseconds=False, label="worst device"):
    """Log line naming the worst device, its terminal pair, its time and its nets.

    An extracted netlist numbers its devices, so the nets tell which device it is.
    """
    moment = record.time[stress.index]
    when = f"{moment * 1e6:.4f} us" if microseconds else f"{moment * 1e9:.3f} ns"
    nets = ", ".join(f"{terminal} {node}" for terminal, node in zip(("drain", "gate", "source", "body"), stress.nodes))
    return f"{bench} {label}: {stress.device} ({stress.kind}) at {when}, {nets}"


def pulse_window(record, start_fraction, end_fraction):
    """Start and end of a pulse on the source, and a reader of a column from 25 ns after its start."""
    time = record.time
    source = record["v(source)"]
    peak = source.max()
    if not peak > 0:
        raise MeasureError(f"{record.name}: v(source) never rises above 0 V")
    start = first_above(time, source, start_fraction * peak)
    end = last_above(time, source, end_fraction * peak)
    if end <= start + CLAMP_DELAY:
        raise MeasureError(f"{record.name}: the pulse ends before the window 25 ns after its start")

    def late(column, stop=end):
        return window(time, record[column], start + CLAMP_DELAY, stop, f"{record.name} clamp window")[1]

    return start, end, late


def esd_clamp_voltage(record):
    """Highest pad voltage from 25 ns after the start of the esd pulse to its end."""
    _, _, late = pulse_window(record, 0.5, 0.99)
    return float(late("v(pad)").max())


def _discharge(record, start_fraction, end_fraction):
    """Start, end and clamp-window figures of a pulse on the source."""
    start, end, late = pulse_window(record, start_fraction, end_fraction)

    # MID drift is budgeted over the first 400 ns of a latched pulse
    drift_end = min(end, start + DRIFT_SPAN)
    drift = late("v(xdut.mid)", drift_end) - late("v(vdd)", drift_end) / 2
    figures = {
        "vclamp_max_v": float(late("v(pad)").max()),
        "vpeak_v": float(record["v(pad)"].max()),
        "mid_drift_mv": float(np.abs(drift).max() * 1e3),
    }
    return start, end, figures, late


def _clamp_pair(record):
    """Drain-source voltages of the upper and lower clamp devices over a record."""
    lower = record["v(xdut.x)"]
    return record["v(vdd)"] - lower, lower


def _stack(record, late):
    """Clamp pair figures over the whole record and the upper share over the clamp window."""
    time = record.time
    upper, lower = _clamp_pair(record)

    # Upper share over the clamp window
    window_time = late("time")
    window_vdd = late("v(vdd)")
    if not np.all(window_vdd > 0):
        raise MeasureError(f"{record.name}: v(vdd) is not above 0 V throughout the clamp window")
    window_share = (window_vdd - late("v(xdut.x)")) / window_vdd
    share = mean_over(window_time, window_share, window_time[0], window_time[-1], f"{record.name} clamp window")

    # Either device above 4 V, counted once
    high = time_above(time, np.maximum(upper, lower), VDS_HIGH_V)

    return {
        "vds_upper_max_v": float(upper.max()),
        "vds_lower_max_v": float(lower.max()),
        "t_vds4_ns": high * 1e9,
        "upper_share": share,
    }


def esd(folder):
    record = _table(folder, "esd.txt")
    # The window ends where the source leaves its flat top
    start, end, shared, late = _discharge(record, 0.5, 0.99)
    time = record.time
    pad = record["v(pad)"]

    # Settling below 4.5 V
    pulse_time, pulse_pad = window(time, pad, start, end, "esd pulse")
    if pulse_pad.max() <= ESD_SETTLED_V:
        t45 = 0.0
    elif pulse_pad[-1] > ESD_SETTLED_V:
        raise MeasureError(f"esd.txt: v(pad) is still above {ESD_SETTLED_V} V when the pulse ends")
    else:
        t45 = falling_edges(pulse_time, pulse_pad, ESD_SETTLED_V)[-1] - start

    result = Result()
    result.figures["vclamp_max_v"] = shared["vclamp_max_v"]
    result.figures["vpeak_v"] = shared["vpeak_v"]
    result.figures["t45_ns"] = t45 * 1e9
    result.figures["t8_ns"] = time_above(time, pad, ESD_HIGH_V) * 1e9
    result.figures["mid_drift_mv"] = shared["mid_drift_mv"]
    result.figures["iclamp_min_a"] = float(late("i(vmeter)").min())
    result.figures.update(_stack(record, late))

    # Every 1.8 V device over the whole record
    stress = _stress(folder, record)
    result.figures["device_max_v"] = stress.volts
    result.figures["trigl_peak_v"] = float(record["v(xdut.trigl)"].max())
    result.info.append(f"esd: pulse from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    result.info.append(_stress_line("esd", stress, record))
    return result


def esd2a(folder):
    record = _table(folder, "esd2a.txt")
    start, end, late = pulse_window(record, 0.5, 0.99)
    settled = record.between(start + CLAMP_DELAY, end)
    upper, lower = _clamp_pair(settled)

    # Every 1.8 V device from 25 ns to the end of the pulse, and over the whole record
    stress = _stress(folder, settled)
    pulse_stress = _stress(folder, record)

    result = Result()
    result.figures["vclamp_max_v"] = float(late("v(pad)").max())
    result.figures["vpeak_v"] = float(record["v(pad)"].max())
    result.figures["vds_upper_max_v"] = float(upper.max())
    result.figures["vds_lower_max_v"] = float(lower.max())
    result.figures["device_max_v"] = stress.volts
    result.figures["device_pulse_max_v"] = pulse_stress.volts
    result.figures["iclamp_min_a"] = float(late("i(vmeter)").min())
    result.info.append(f"esd2a: pulse from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    result.info.append(_stress_line("esd2a", stress, settled))
    result.info.append(_stress_line("esd2a", pulse_stress, record, label="worst device over the pulse"))
    return result


def pulse(folder):
    """Clamp voltage of an unpowered pulse of any current, and one point of the clamp I-V.

    The pad may stay above 4.5 V, since a sweep of the current goes past the clamp's limit.
    """
    record = _table(folder, "pulse.txt")
    start, end, late = pulse_window(record, 0.5, 0.99)
    sample_time = start + CLAMP_DELAY

    def sample(column):
        return value_at(record.time, record[column], sample_time, "pulse.txt sample 25 ns into the pulse")

    result = Result()
    result.figures["vclamp_max_v"] = float(late("v(pad)").max())
    result.figures["vpeak_v"] = float(record["v(pad)"].max())
    result.figures["iclamp_25ns_a"] = sample("i(vmeter)")
    result.figures["vdd_25ns_v"] = sample("v(vdd)")
    result.figures["vssc_25ns_v"] = sample("v(vssc)")
    result.info.append(f"pulse: pulse from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    return result


def hbm_pad(record):
    """Pad voltage of an HBM-shaped discharge from 25 ns after its start, and its peak."""
    _, _, late = pulse_window(record, HBM_EDGE, HBM_EDGE)
    return {"vclamp_max_v": float(late("v(pad)").max()), "vpeak_v": float(record["v(pad)"].max())}


def hbm(folder):
    record = _table(folder, "hbm.txt")
    start, end, shared, late = _discharge(record, HBM_EDGE, HBM_EDGE)

    result = Result()
    result.figures.update(shared)
    result.figures["iclamp_peak_a"] = float(record["i(vmeter)"].max())
    result.figures.update(_stack(record, late))
    result.figures["trigl_peak_v"] = float(record["v(xdut.trigl)"].max())
    result.info.append(f"hbm: discharge from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    return result


def _powerup(folder, bench):
    result = Result()
    standby = _operating_point(folder, f"{bench}_standby.raw", result)
    istandby = standby.point("i(vrail)")
    progress(f"reading {bench}.raw")
    record = read_raw(folder / f"{bench}.raw")
    time = record.time
    supply = record["v(supply)"]
    vdd = record["v(vdd)"]
    rail = record["i(vrail)"]

    # Ramp edges
    initial, final = supply[0], supply[-1]
    if final - initial <= 2 * RAMP_TOLERANCE_V:
        raise MeasureError(f"{bench}.raw: v(supply) does not ramp up, {initial:.4g} V to {final:.4g} V")
    ramp_start = first_above(time, supply, initial + RAMP_TOLERANCE_V)
    ramp_end = first_above(time, supply, final - RAMP_TOLERANCE_V)

    # Settling
    settle_time = ramp_end + SETTLE_DELAY
    if settle_time > time[-1]:
        raise MeasureError(
            f"{bench}.raw ends at {time[-1] * 1e6:.4f} us, before the ramp end plus 2 us at {settle_time * 1e6:.4f} us"
        )
    isettle = value_at(time, rail, settle_time)

    # Rail capacitance over the middle half of the ramp
    quarter = (ramp_end - ramp_start) / 4
    middle_start, middle_end = ramp_start + quarter, ramp_end - quarter
    slope = (value_at(time, vdd, middle_end) - value_at(time, vdd, middle_start)) / (middle_end - middle_start)
    if not slope > 0:
        raise MeasureError(f"{bench}.raw: v(vdd) does not rise over the middle of the ramp")
    rail_cap = mean_over(time, rail, middle_start, middle_end) / slope

    stress = _stress(folder, record)

    result.figures["ipeak_ua"] = float(rail.max() * 1e6)
    result.figures["istandby_ua"] = istandby * 1e6
    result.figures["isettle_dev_ua"] = abs(isettle - istandby) * 1e6
    result.figures["vdevice_max_v"] = stress.volts
    result.figures["rail_cap_pf"] = rail_cap * 1e12

    # Gates and MID at the ramp's end
    mid = value_at(time, record["v(xdut.mid)"], ramp_end)
    result.figures["mid_offset_mv"] = (mid - value_at(time, vdd, ramp_end) / 2) * 1e3
    result.figures["vg1_peak_v"] = float(record["v(xdut.vg1)"].max())
    result.figures["vg2_peak_v"] = float(record["v(xdut.vg2)"].max())
    result.info.append(_stress_line(bench, stress, record, microseconds=True))
    result.info.append(f"{bench}: ramp from {ramp_start * 1e6:.4f} us to {ramp_end * 1e6:.4f} us")
    return result


def powerup(folder):
    return _powerup(folder, "powerup")


def powerup500(folder):
    return _powerup(folder, "powerup500")


def powerup300(folder):
    return _powerup(folder, "powerup300")


def ramp(folder):
    record = _table(folder, "ramp.txt")

    result = Result()
    result.figures["iclamp_peak_ua"] = float(np.abs(record["i(vmeter)"]).max() * 1e6)
    result.figures["irail_peak_ua"] = float(record["i(vrail)"].max() * 1e6)
    result.figures["vg1_peak_v"] = float(record["v(xdut.vg1)"].max())
    return result


def bounce(folder):
    record = _table(folder, "bounce.txt")
    pin = -record["i(vsupply)"]

    result = Result()
    result.figures["iclamp_peak_ua"] = float(np.abs(record["i(vmeter)"]).max() * 1e6)
    result.figures["ipin_peak_ua"] = float(np.abs(pin - pin[0]).max() * 1e6)
    result.figures["trigl_peak_v"] = float(record["v(xdut.trigl)"].max())
    return result


def bounce_step(folder):
    record = _table(folder, "bounce_step.txt")

    result = Result()
    result.figures["iclamp_peak_ua"] = float(np.abs(record["i(vmeter)"]).max() * 1e6)
    result.figures["trigl_peak_v"] = float(record["v(xdut.trigl)"].max())
    result.figures["vg1_peak_v"] = float(record["v(xdut.vg1)"].max())
    return result


def static(folder):
    record = _table(folder, "static.txt")

    result = Result()
    result.figures["ipeak_ua"] = float(record["i(vrail)"].max() * 1e6)
    result.figures["vpad_max_v"] = float(record["v(pad)"].max())
    return result


def release(folder):
    record = _table(folder, "release.txt")
    time = record.time
    clamp = record["i(vmeter)"]
    rail = record["i(vrail)"]
    result = Result()

    # Pulses
    rises = rising_edges(time, clamp, RELEASE_TRIGGER_A)
    if not rises:
        raise MeasureError(f"release.txt: i(vmeter) never rises through {RELEASE_TRIGGER_A} A")
    start = rises[0]
    end = start + RELEASE_PULSE

    # Take the second pulse from half a period on, since the clamp current can cross 0.5 A
    # again for a few nanoseconds as the latch lets go.
    later = [rise for rise in rises if rise > start + RELEASE_PERIOD / 2]
    if later:
        second_start = later[0]
    else:
        # Place the second pulse one period after the first when the clamp never fires again,
        # so that its low peak is still reported.
        second_start = start + RELEASE_PERIOD
        result.info.append(
            f"release: no second rise through {RELEASE_TRIGGER_A} A, second pulse taken one period after the first"
        )
    result.info.append(f"release: pulses start at {start * 1e6:.4f} us and {second_start * 1e6:.4f} us")

    def clamp_peak(pulse_start):
        return float(window(time, clamp, pulse_start, pulse_start + RELEASE_PULSE, "release pulse")[1].max())

    # Stop the quiet windows 10 ns ahead of each pulse start, since the pad and rail current
    # move about a nanosecond before the clamp current reaches 0.5 A.
    quiet_end = start - RELEASE_QUIET_LEAD
    second_quiet_end = second_start - RELEASE_QUIET_LEAD

    # Standby and latch
    standby = mean_over(time, rail, quiet_end - RELEASE_PULSE, quiet_end, "release standby window")
    latch_time = end + RELEASE_LATCH_DELAY
    latched_vg1 = value_at(time, record["v(xdut.vg1)"], latch_time)
    latch_pad = value_at(time, record["v(pad)"], latch_time)
    latched_clamp = value_at(time, clamp, latch_time)

    # Hold of the latch on the powered rail, up to the idle time of the second pulse
    hold_time, hold_clamp = window(time, clamp, end, second_quiet_end, "release hold window")
    if hold_clamp[-1] > RELEASE_HOLD_A:
        raise MeasureError("release.txt: the clamp current is still above 10 mA 10 ns before the second pulse")
    released = last_above(hold_time, hold_clamp, RELEASE_HOLD_A)
    hold = 0.0 if released is None else released - end
    charge = mean_over(time, clamp, end, released, "release hold") * hold if hold > 0 else 0.0

    # Settling into the standby band
    settle_time, settle_rail = window(time, rail, end, second_quiet_end, "release settling window")
    deviation = np.abs(settle_rail - standby)
    if deviation[-1] > RELEASE_BAND_A:
        raise MeasureError("release.txt: the rail current never stays within 10 uA of standby before the second pulse")
    entered = last_above(settle_time, deviation, RELEASE_BAND_A)
    settle = 0.0 if entered is None else entered - end

    # First settling is the first stay in the band of at least RELEASE_DWELL. A swing of the
    # rail current through the band, as the pad rings down after the latch lets go, can
    # leave a single time step inside it, and that is not settling.
    entries = falling_edges(settle_time, deviation, RELEASE_BAND_A)
    if deviation[0] <= RELEASE_BAND_A:
        entries.insert(0, float(settle_time[0]))
    exits = rising_edges(settle_time, deviation, RELEASE_BAND_A)
    first_entry = None
    for entry in entries:
        leave = next((later for later in exits if later > entry), float(settle_time[-1]))
        if leave - entry >= RELEASE_DWELL:
            first_entry = entry
            break
    if first_entry is None:
        raise MeasureError(f"release.txt: the rail current never stays within 10 uA of standby for {RELEASE_DWELL * 1e9:.0f} ns")
    rebounds = sum(1 for leave in exits if leave > first_entry)

    # Idle levels before the second pulse
    def idle(column):
        return value_at(time, record[column], second_quiet_end, "release idle time")

    result.figures["iclamp_peak_a"] = clamp_peak(start)
    result.figures["trigl_peak_v"] = float(
        window(time, record["v(xdut.trigl)"], start - RELEASE_QUIET_LEAD, end, "release pulse")[1].max()
    )
    result.figures["latched_vg1_v"] = latched_vg1
    result.figures["latched_a"] = latched_clamp
    result.figures["hold_us"] = hold * 1e6
    result.figures["charge_uc"] = charge * 1e6
    result.figures["settle_us"] = settle * 1e6
    result.figures["rebounds"] = rebounds
    result.figures["istandby_ua"] = standby * 1e6
    result.figures["idle_vg1_v"] = idle("v(xdut.vg1)")
    result.figures["idle_a_v"] = idle("v(xdut.a)")
    result.figures["idle_trigl_v"] = idle("v(xdut.trigl)")
    result.figures["idle_rel_v"] = idle("v(xdut.rel)")
    result.figures["idle_mid_offset_mv"] = (idle("v(xdut.mid)") - idle("v(pad)") / 2) * 1e3
    result.figures["iclamp2_peak_a"] = clamp_peak(second_start)
    second_pad = window(
        time, record["v(pad)"], second_start + CLAMP_DELAY, second_start + RELEASE_PULSE, "release second clamp window"
    )[1]
    result.figures["vclamp2_v"] = float(second_pad.max())

    if result.figures["iclamp_peak_a"] < RELEASE_MIN_CLAMP_A:
        result.failures.append(f"clamp current in the first pulse peaks below {RELEASE_MIN_CLAMP_A} A")
    if not latched_vg1 > latch_pad / 2:
        result.failures.append(
            f"latch is not set 20 ns after the first pulse, vg1 {latched_vg1:.4g} V with pad {latch_pad:.4g} V"
        )
    if result.figures["iclamp2_peak_a"] < RELEASE_MIN_CLAMP_A:
        result.failures.append(f"clamp current in the second pulse peaks below {RELEASE_MIN_CLAMP_A} A")
    return result


def release_repeat(folder):
    """Second pulse on a powered rail, placed at any time after the first one's release."""
    record = _table(folder, "release_repeat.txt")
    time = record.time
    source = record["v(source)"]

    # Pulses, from the source rising through half its swing above the rail
    rest = float(source[0])
    swing = float(source.max()) - rest
    if not swing > 0:
        raise MeasureError("release_repeat.txt: v(source) never rises above its starting level")
    level = rest + swing / 2
    starts = rising_edges(time, source, level)
    if len(starts) < 2:
        raise MeasureError(f"release_repeat.txt: fewer than two pulses on v(source), found {len(starts)}")
    second_start = starts[1]
    second_end = next((edge for edge in falling_edges(time, source, level) if edge > second_start), None)
    if second_end is None:
        raise MeasureError("release_repeat.txt: the second pulse does not end within the record")
    if second_end <= second_start + CLAMP_DELAY:
        raise MeasureError("release_repeat.txt: the second pulse ends before the window 25 ns after its start")

    def pulse_values(column, delay=0.0):
        return window(time, record[column], second_start + delay, second_end, "release_repeat second pulse")[1]

    result = Result()
    result.figures["vclamp2_v"] = float(pulse_values("v(pad)", CLAMP_DELAY).max())
    result.figures["vpeak2_v"] = float(pulse_values("v(pad)").max())
    result.figures["iclamp2_peak_a"] = float(pulse_values("i(vmeter)").max())
    result.figures["iclamp2_min_a"] = float(pulse_values("i(vmeter)", CLAMP_DELAY).min())
    result.figures["rel2_v"] = value_at(time, record["v(xdut.rel)"], second_start, "release_repeat second start")
    result.figures["second_us"] = second_start * 1e6
    result.info.append(f"release_repeat: pulses start at {starts[0] * 1e6:.4f} us and {second_start * 1e6:.4f} us")
    return result


def oxide(folder):
    result = Result()
    record = _operating_point(folder, "oxide.raw", result)
    stress = _stress(folder, record)
    mid = record.point("v(xdut.mid)")

    result.figures["vmax_v"] = stress.volts
    result.figures["offset_mid_mv"] = (mid - record.point("v(vdd)") / 2) * 1e3
    for name, node in (("x", "xdut.x"), ("vg2", "xdut.vg2"), ("al", "xdut.al"), ("bh", "xdut.bh")):
        result.figures[f"offset_{name}_mv"] = (record.point(f"v({node})") - mid) * 1e3
    result.info.append(f"oxide worst device: {stress.device} ({stress.kind})")
    return result


def standby(folder):
    result = Result()
    record = _operating_point(folder, "standby.raw", result)

    result.figures["idd_ua"] = record.point("i(vrail)") * 1e6
    result.figures["vg1_v"] = record.point("v(xdut.vg1)")
    result.figures["a_v"] = record.point("v(xdut.a)")
    result.figures["rel_v"] = record.point("v(xdut.rel)")

    # Leakage by leaf
    progress("breaking the standby current down by leaf")
    branches = {
        "bias": "i(vbias_vdd)",
        "detector": "i(vdetector_vdd)",
        "predriver": "i(vpredriver_vdd)",
        "clamp": "i(vclamp_vdd)",
    }
    total = 0.0
    for leaf, meter in branches.items():
        current = record.point(meter) * 1e6
        result.figures[f"{leaf}_ua"] = current
        total += current
    result.figures["clamp_vssc_ua"] = record.point("i(vclamp_vssc)") * 1e6
    result.figures["mid_leakage_na"] = record.point("i(vpredriver_mid)") * 1e9
    result.figures["x_leakage_na"] = record.point("i(vpredriver_x)") * 1e9
    result.figures["probe_mid_offset_mv"] = (record.point("v(probe_mid)") - record.point("v(probe_vdd)") / 2) * 1e3
    idd = result.figures["idd_ua"]
    if abs(total - idd) > 0.02 * abs(idd):
        result.failures.append(f"standby.raw: the leaf meters add up to {total:.4g} uA, not the {idd:.4g} uA of the device under test")
    return result


def capacitance(folder):
    """Idle capacitance from VDD, and its parts returning through VSSC and VSS, from an AC run."""
    result = Result()
    _operating_point(folder, "capacitance_idle.raw", result)
    record = _table(folder, "capacitance.txt", "frequency")
    frequency = record["frequency"]
    vdd = record["real(v(vdd))"] + 1j * record["imag(v(vdd))"]
    rail = record["real(i(vrail))"] + 1j * record["imag(i(vrail))"]
    meter = record["real(i(vmeter))"] + 1j * record["imag(i(vmeter))"]

    # Capacitance from the imaginary part of each admittance
    for target, suffix in CAPACITANCE_POINTS:
        rows = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
        if len(rows) != 1:
            raise MeasureError(f"capacitance.txt: {len(rows)} rows at {target:.4g} Hz, expected one")
        row = rows[0]
        if not abs(vdd[row]) > 0:
            raise MeasureError(f"capacitance.txt: v(vdd) is 0 at {target:.4g} Hz")
        omega = 2 * np.pi * frequency[row]
        total = (rail[row] / vdd[row]).imag / omega
        returned = (meter[row] / vdd[row]).imag / omega
        result.figures[f"c_vdd_pf{suffix}"] = total * 1e12
        result.figures[f"c_vssc_pf{suffix}"] = returned * 1e12
        result.figures[f"c_vss_pf{suffix}"] = (total - returned) * 1e12
    return result


BENCHES = {
    "esd": esd,
    "esd2a": esd2a,
    "pulse": pulse,
    "hbm": hbm,
    "powerup": powerup,
    "powerup500": powerup500,
    "powerup300": powerup300,
    "ramp": ramp,
    "bounce": bounce,
    "bounce_step": bounce_step,
    "static": static,
    "release": release,
    "release_repeat": release_repeat,
    "oxide": oxide,
    "standby": standby,
    "capacitance": capacitance,
}
