"""Netlist flattening and device voltages."""

import numpy as np
import pytest

from measure.netlist import Device, device_stress, mos_devices, read_netlist
from measure.waveform import MeasureError, Record

NETLIST_DEVICES = [
    Device("xdut.xcore.xn1", "xdut.xcore.out", "xdut.mid", "0", "0"),
    Device("xdut.xcore.xp1", "xdut.xcore.out", "xdut.mid", "vdd", "vdd"),
    Device("xdut.xcore.xn2", "xdut.out2", "xdut.xcore.out", "xdut.xcore.src", "xdut.xcore.src"),
]


def test_flattening_names_nets_as_ngspice(cases):
    devices = mos_devices(read_netlist(cases / "netlist" / "run.sp"))
    assert devices == NETLIST_DEVICES


def test_control_block_and_kit_includes_skipped(cases):
    netlist = read_netlist(cases / "netlist" / "run.sp")
    assert sorted(netlist.subcircuits) == ["digrail", "digrail_bias", "digrail_core"]
    assert [instance.name for instance in netlist.instances] == ["xdut"]


def _deck(tmp_path, body):
    (tmp_path / "run.sp").write_text("* title\n" + body)
    return tmp_path / "run.sp"


def test_undefined_subcircuit(tmp_path):
    deck = _deck(tmp_path, ".subckt top a b\nXu a b missing_cell\n.ends\nXtop n1 0 top\n")
    with pytest.raises(MeasureError, match="undefined subcircuit missing_cell"):
        mos_devices(read_netlist(deck))


def test_port_count_mismatch(tmp_path):
    deck = _deck(tmp_path, ".subckt top a b\nXm a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\nXtop n1 top\n")
    with pytest.raises(MeasureError, match="1 nodes, top has 2 ports"):
        mos_devices(read_netlist(deck))


def test_no_mos_device(tmp_path):
    deck = _deck(tmp_path, ".subckt top a b\nXr a b 0 sky130_fd_pr__res_high_po w=0.35 l=1\n.ends\nXtop n1 0 top\n")
    with pytest.raises(MeasureError, match="no 1.8 V MOS device"):
        mos_devices(read_netlist(deck))


def test_missing_include(tmp_path):
    deck = _deck(tmp_path, ".include cells.spice\n")
    with pytest.raises(MeasureError, match="missing netlist"):
        read_netlist(deck)


def _record(**nodes):
    columns = {"time": np.array([0.0, 1.0, 2.0])}
    columns.update({f"v({name})": np.array(values, dtype=float) for name, values in nodes.items()})
    return Record("test.raw", columns)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stress_picks_worst_in_either_order(worst_first):
    low = Device("x.low", "d1", "g1", "0", "0")
    high = Device("x.high", "d2", "g2", "s2", "0")
    devices = [high, low] if worst_first else [low, high]
    record = _record(d1=[0.5, 1.5, 0.2], g1=[1.0, 1.2, 1.0], d2=[0.0, 0.0, 0.3], g2=[0.0, 0.1, -1.7], s2=[0.0, 0, 0.1])
    stresses = {stress.device: stress for stress in device_stress(devices, record)}
    assert stresses["x.low"].volts == pytest.approx(1.5)
    assert stresses["x.low"].kind == "vds"
    assert stresses["x.high"].volts == pytest.approx(2.0)
    assert stresses["x.high"].kind == "vgd"
    assert stresses["x.high"].index == 2


def test_stress_sign_does_not_matter():
    device = Device("x.n", "d", "g", "s", "b")
    record = _record(d=[0, 0, 0], g=[0, -1.9, 0], s=[0, 0, 0], b=[0, 0, 0])
    (stress,) = device_stress([device], record)
    assert stress.volts == pytest.approx(1.9)
    assert stress.kind == "vgs"
