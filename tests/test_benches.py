"""Figures on synthetic cases with known answers."""

import shutil
from pathlib import Path

import pytest

# Over the clamp window the stack holds 3 V, and the lower device 0.6 V with 0.6 V more for an
# equivalent 50 ns of the window from 35.5 ns to 111.01 ns
ESD = {
    "vclamp_max_v": 3.4,
    "vpeak_v": 9.0,
    "t45_ns": 10.5,
    "t8_ns": 0.5 / 9 + 0.4,
    "mid_drift_mv": 50.0,
    "iclamp_min_a": 0.8,
    "vds_upper_max_v": 5.4,
    "vds_lower_max_v": 5.6,
    "t_vds4_ns": 12.75 - 10.4,
    "upper_share": 1 - (0.6 + 0.6 * 50 / (111.01 - 35.5)) / 3,
    "device_max_v": 12.0,
    "trigl_peak_v": 2.5 / 3,
}

# Over the window from 35.5 ns to 111.01 ns; the pad's 9 V comes before it, and the device scan over
# the whole record finds 12 V on the edge in the first case and after the pulse in the last
ESD2A = {
    "vclamp_max_v": 4.4,
    "vpeak_v": 9.0,
    "vds_upper_max_v": 3.1,
    "vds_lower_max_v": 1.0,
    "device_max_v": 5.0,
    "device_pulse_max_v": 12.0,
    "iclamp_min_a": 1.95,
}

# The pad stays above 4.5 V over the whole window from 35.05 ns to 110.101 ns, which the pulse bench accepts
PULSE = {
    "vclamp_max_v": 5.6,
    "vpeak_v": 9.0,
    "iclamp_25ns_a": 1.05,
    "vdd_25ns_v": 2.4,
    "vssc_25ns_v": 0.4 * 1.05,
}

# Over the clamp window the stack holds 3 V, and the lower device 0.5 V with 0.6 V more for an
# equivalent 150 ns of the window from 35.1 ns to 450 ns
HBM = {
    "vclamp_max_v": 3.5,
    "vpeak_v": 6.0,
    "mid_drift_mv": 70.0,
    "iclamp_peak_a": 1.02,
    "vds_upper_max_v": 5.5,
    "vds_lower_max_v": 5.7,
    "t_vds4_ns": 15.25 - 10.8,
    "upper_share": 1 - (0.5 + 0.6 * 150 / (450 - 35.1)) / 3,
    "trigl_peak_v": 1.02 * 2 / 3,
}
BOUNCE = {"iclamp_peak_ua": 500.0, "ipin_peak_ua": 2500.0, "trigl_peak_v": 0.4}
BOUNCE_STEP = {"iclamp_peak_ua": 700.0, "trigl_peak_v": 0.55, "vg1_peak_v": 0.2}
STATIC = {"ipeak_ua": 5.0, "vpad_max_v": 4.2}
RAMP = {"iclamp_peak_ua": 600.0, "irail_peak_ua": 50.0, "vg1_peak_v": 0.25}

# The idle levels are read 10 ns before the second start at 11.001 us
IDLE_FRACTION = 0.009 / 8

# The first pulse ends at 1.101 us, and its clamp current falls through 10 mA at 2.999 us
HOLD_CHARGE_UC = (1.01 + 1.5) / 2 * 0.049 + (1.5 + 1.0) / 2 * 0.05 + 1.0 * 1.7 + (1.0 + 0.01) / 2 * 0.099
RELEASE = {
    "iclamp_peak_a": 1.2,
    "trigl_peak_v": 1.0,
    "latched_vg1_v": 1.8,
    "latched_a": 1.0 + 0.5 * 0.021 / 0.05,
    "hold_us": 2.999 - 1.101,
    "charge_uc": HOLD_CHARGE_UC,
    "settle_us": 3.2 + 0.2 * 10 / 15 - 1.101,
    "rebounds": 0,
    "istandby_ua": 1.0,
    "idle_vg1_v": 0.001 + 0.01 * IDLE_FRACTION,
    "idle_a_v": 3.25 - 0.25 * IDLE_FRACTION,
    "idle_trigl_v": 0.002 + 0.048 * IDLE_FRACTION,
    "idle_rel_v": 0.05 + 0.45 * IDLE_FRACTION,
    "idle_mid_offset_mv": (1.70 + 0.06 * IDLE_FRACTION - 1.65) * 1e3,
    "iclamp2_peak_a": 1.1,
    "vclamp2_v": 2.9,
}

# The clamp current comes back above 10 mA from 3.45 us to 3.55 us
RELEASE_REBOUNDS = dict(
    RELEASE,
    hold_us=3.55 - 1.101,
    charge_uc=HOLD_CHARGE_UC + 0.01 / 2 * 0.001 + 0.02 / 2 * 0.1 + (0.02 + 0.01) / 2 * 0.05,
    settle_us=4.0 + 0.5 * 5 / 13 - 1.101,
    rebounds=1,
)

# The blip takes the clamp current to 0.3 A at 2.954 us, from where it falls to 0 at 3.0 us
BLIP_RELEASE = 2.954 + 0.046 * 0.29 / 0.3
RELEASE_BLIP = dict(
    RELEASE,
    hold_us=BLIP_RELEASE - 1.101,
    charge_uc=(HOLD_CHARGE_UC - (1.0 + 0.01) / 2 * 0.099 + (1.0 + 0.3) / 2 * 0.05 + 0.5 * 0.001 + 0.7 * 0.002
               + 0.5 * 0.001 + (0.3 + 0.01) / 2 * (BLIP_RELEASE - 2.954)),
)

# The second pulse runs from 4.00005 us to 4.10015 us, with its clamp window from 4.02505 us
RELEASE_REPEAT = {
    "vclamp2_v": 2.95,
    "vpeak2_v": 7.2,
    "iclamp2_peak_a": 1.3,
    "iclamp2_min_a": 0.9,
    "rel2_v": 0.45,
    "second_us": 4.00005,
}

# Ramps reach 3.0 V less 1 mV at 0.1 us plus the ramp times 2.999 / 3
# MID sits 20 mV above half the rail per 3 V of supply, with a 0.415 V bump at 1.5 us in the 1 us case
RAMP_END = {
    "mid_offset_mv": 20.0 * 2.999 / 3,
    "vg1_peak_v": 0.3,
    "vg2_peak_v": 0.99 * 3.0 / 2 + 0.05,
}
POWERUP = {
    "ipeak_ua": 80.0,
    "istandby_ua": 1.2,
    "isettle_dev_ua": 2.0 - (0.1 + 2.999 / 3 + 2 - 3.0) / 0.2 - 1.2,
    "vdevice_max_v": 1.92,
    "rail_cap_pf": 30e-6 / (0.99 * 3.0 / 1e-6) * 1e12,
    **RAMP_END,
}
POWERUP500 = {
    "ipeak_ua": 80.0,
    "istandby_ua": 1.2,
    "isettle_dev_ua": 2.0 - (0.1 + 0.5 * 2.999 / 3 + 2 - 2.5) / 0.2 - 1.2,
    "vdevice_max_v": 1.9,
    "rail_cap_pf": 30e-6 / (0.99 * 3.0 / 0.5e-6) * 1e12,
    **RAMP_END,
}
OXIDE_OFFSETS = {
    "offset_mid_mv": 10.0,
    "offset_x_mv": -4.0,
    "offset_vg2_mv": 7.0,
    "offset_al_mv": -2.0,
    "offset_bh_mv": 3.0,
}
STANDBY = {
    "idd_ua": 2.5,
    "vg1_v": 0.002,
    "a_v": 3.29,
    "rel_v": 0.001,
    "bias_ua": 2.4,
    "detector_ua": 0.0,
    "predriver_ua": 0.06,
    "clamp_ua": 0.04,
    "clamp_vssc_ua": 0.03,
    "mid_leakage_na": 5.0,
    "x_leakage_na": 0.1,
    "probe_mid_offset_mv": 2.0,
}

CAPACITANCE = {
    "c_vdd_pf": 9.0,
    "c_vssc_pf": 0.4,
    "c_vss_pf": 8.6,
    "c_vdd_pf_1mhz": 8.5,
    "c_vssc_pf_1mhz": 0.35,
    "c_vss_pf_1mhz": 8.15,
}

CASES = [
    ("esd", "esd_first", ESD),
    ("esd", "esd_last", ESD),
    ("esd2a", "esd2a_first", ESD2A),
    ("esd2a", "esd2a_last", ESD2A),
    ("pulse", "pulse_first", PULSE),
    ("pulse", "pulse_last", PULSE),
    ("hbm", "hbm_first", HBM),
    ("hbm", "hbm_last", HBM),
    ("bounce", "bounce_first", BOUNCE),
    ("bounce", "bounce_last", BOUNCE),
    ("bounce_step", "bounce_step_first", BOUNCE_STEP),
    ("bounce_step", "bounce_step_last", BOUNCE_STEP),
    ("static", "static_first", STATIC),
    ("static", "static_last", STATIC),
    ("ramp", "ramp_first", RAMP),
    ("ramp", "ramp_last", RAMP),
    ("release", "release", RELEASE),
    ("release", "release_rebounds", RELEASE_REBOUNDS),
    ("release", "release_blip", RELEASE_BLIP),
    ("release", "release_swing", RELEASE),
    ("release_repeat", "release_repeat_first", RELEASE_REPEAT),
    ("release_repeat", "release_repeat_last", RELEASE_REPEAT),
    ("powerup", "powerup", POWERUP),
    ("powerup500", "powerup500", POWERUP500),
    ("oxide", "oxide_first", dict(vmax_v=1.95, **OXIDE_OFFSETS)),
    ("oxide", "oxide_last", dict(vmax_v=2.0, **OXIDE_OFFSETS)),
    ("standby", "standby", STANDBY),
    ("capacitance", "capacitance", CAPACITANCE),
]


@pytest.mark.parametrize("bench, case, expected", CASES, ids=[case for _, case, _ in CASES])
def test_figures(measure, cases, bench, case, expected):
    run = measure(bench, cases / case)
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == list(expected)
    for name, value in expected.items():
        assert run.figures[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name


@pytest.mark.parametrize(
    "bench, case, line",
    [
        ("esd", "esd_first", "esd worst device: xdut.xcore.xn2 (vgd) at 30.000 ns, drain xdut.out2, gate xdut.xcore.out, "
         "source xdut.xcore.src, body xdut.xcore.src"),
        ("esd", "esd_last", "esd worst device: xdut.xcore.xn2 (vgs) at 80.000 ns, drain xdut.out2, gate xdut.xcore.out, "
         "source xdut.xcore.src, body xdut.xcore.src"),
        ("esd2a", "esd2a_first", "esd2a worst device: xdut.xcore.xn2 (vgd) at 50.000 ns, drain xdut.out2, gate xdut.xcore.out, "
         "source xdut.xcore.src, body xdut.xcore.src"),
        ("esd2a", "esd2a_last", "esd2a worst device: xdut.xcore.xn2 (vgd) at 90.000 ns, drain xdut.out2, gate xdut.xcore.out, "
         "source xdut.xcore.src, body xdut.xcore.src"),
        ("esd2a", "esd2a_first", "esd2a worst device over the pulse: xdut.xcore.xn2 (vgd) at 12.000 ns, drain xdut.out2, "
         "gate xdut.xcore.out, source xdut.xcore.src, body xdut.xcore.src"),
        ("esd2a", "esd2a_last", "esd2a worst device over the pulse: xdut.xcore.xn2 (vgd) at 113.000 ns, drain xdut.out2, "
         "gate xdut.xcore.out, source xdut.xcore.src, body xdut.xcore.src"),
        ("powerup", "powerup", "powerup worst device: xdut.xcore.xn1 (vgs) at 1.5000 us, drain xdut.xcore.out, gate xdut.mid, "
         "source 0, body 0"),
        ("powerup500", "powerup500", "powerup500 worst device: xdut.xcore.xn2 (vds) at 2.5000 us, drain xdut.out2, gate xdut.xcore.out, "
         "source xdut.xcore.src, body xdut.xcore.src"),
        ("oxide", "oxide_first", "oxide worst device: xdut.xcore.xn1 (vds)"),
        ("oxide", "oxide_last", "oxide worst device: xdut.xcore.xn2 (vds)"),
    ],
)
def test_worst_device_named(measure, cases, bench, case, line):
    run = measure(bench, cases / case)
    assert line in run.info


def test_rebounds_printed_as_integer(measure, cases):
    run = measure("release", cases / "release_rebounds")
    assert "rebounds = 1" in run.stdout.splitlines()


def test_progress_goes_to_stderr(measure, cases):
    run = measure("esd", cases / "esd_first")
    assert "measure: reading esd.txt" in run.stderr
    assert "measure:" not in run.stdout


def test_signoff_dir_environment(measure, cases):
    run = measure("static", environment={"SIGNOFF_DIR": str(cases / "static_first")})
    assert run.returncode == 0, run.stderr
    assert run.figures == pytest.approx(STATIC, rel=1e-4)


def test_columns_found_by_name(measure, cases, tmp_path):
    lines = (cases / "static_first" / "static.txt").read_text().splitlines()
    order = [0, 5, 3, 1, 4, 2]
    shuffled = [lines[0]] + [" ".join(line.split()[column] for column in order) for line in lines[1:]]
    (tmp_path / "static.txt").write_text("\n".join(shuffled) + "\n")
    run = measure("static", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures == pytest.approx(STATIC, rel=1e-4)


def copy_netlists(case, folder):
    """Deck and cells of a case, which the device scan reads."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(case / name, folder / name)


def test_esd_pad_never_above_thresholds(measure, cases, tmp_path):
    lines = (cases / "esd_first" / "esd.txt").read_text().splitlines()
    column = lines[1].split().index("v(pad)")
    scaled = lines[:2]
    for line in lines[2:]:
        fields = line.split()
        fields[column] = repr(float(fields[column]) * 0.4)
        scaled.append(" ".join(fields))
    (tmp_path / "esd.txt").write_text("\n".join(scaled) + "\n")
    copy_netlists(cases / "esd_first", tmp_path)
    run = measure("esd", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.figures["t45_ns"] == 0.0
    assert run.figures["t8_ns"] == 0.0
    assert run.figures["vclamp_max_v"] == pytest.approx(3.4 * 0.4, rel=1e-4)
    assert run.figures["vpeak_v"] == pytest.approx(9.0 * 0.4, rel=1e-4)


@pytest.mark.parametrize("bench, case", [("esd", "esd_first"), ("esd2a", "esd2a_first")])
def test_device_scan_fails_without_a_device_node(measure, cases, tmp_path, bench, case):
    lines = (cases / case / f"{bench}.txt").read_text().splitlines()
    header = lines[1].split()
    column = header.index("v(xdut.out2)")
    kept = lines[:1] + [" ".join(field for index, field in enumerate(line.split()) if index != column)
                        for line in lines[1:]]
    (tmp_path / f"{bench}.txt").write_text("\n".join(kept) + "\n")
    copy_netlists(cases / case, tmp_path)
    run = measure(bench, tmp_path)
    assert run.returncode == 2
    assert "no voltage v(xdut.out2)" in run.stderr


def _leaf_nets(lines, prefix):
    """Leaf instances of a netlist as leaf cell name and port nets."""
    leaves = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith(prefix) and words[-1].startswith("digrail_"):
            leaves[words[-1]] = words[1:-1]
    return leaves


def test_standby_probe_is_wired_as_the_top_cell():
    root = Path(__file__).resolve().parent.parent
    top = (root / "cells" / "digrail.spice").read_text().splitlines()
    bench = (root / "benches" / "standby.sp").read_text().splitlines()
    wanted = _leaf_nets(top, "x")
    probed = _leaf_nets(bench, "xprobe_")
    assert sorted(probed) == sorted(wanted)

    # Nets of the probe named as in the top cell, once the meters are taken out
    meters = {"probe_vssc": "VSSC", "0": "VSS"}
    for leaf in ("bias", "detector", "predriver", "clamp"):
        meters[f"probe_{leaf}_vdd"] = "VDD"
    meters["probe_predriver_mid"] = "MID"
    meters["probe_clamp_x"] = "X"
    for cell, nets in probed.items():
        named = [meters.get(net, net.removeprefix("probe_").upper()) for net in nets]
        assert named == [net.upper() for net in wanted[cell]], cell
