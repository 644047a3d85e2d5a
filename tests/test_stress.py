# ------------------------------------------------------------------------
# test_stress.py
# Known-answer tests of the netlist flattener and vstress_max
# ------------------------------------------------------------------------

import numpy as np
import pytest

from kalo import stress
from kalo.measure import MeasureError

NETLIST = """two-level stress netlist
.global vdd
* ---- inverter with a split pull-down
.subckt inv in out vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up
xmn1 out in stack vss sky130_fd_pr__nfet_01v8 w = 1 l = 0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 stack in vss vss
+ sky130_fd_pr__nfet_01v8 w={2*0.5} l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lower half
.ends inv

.SUBCKT Buf A Y VSS params: gain=1
XI1 A Mid VSS inv
xi2 mid y vss INV
Mload Y a 0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr1 y vss sky130_fd_pr__res_high_po w=0.35 l=2
.ENDS
"""

TOP = "Xdut In_Net out_net 0 buf"

EXPECTED = {
    "xdut.xi1.xmp":  ("xdut.mid", "in_net", "vdd", "vdd"),
    "xdut.xi1.xmn1": ("xdut.mid", "in_net", "xdut.xi1.stack", "0"),
    "xdut.xi1.xmn2": ("xdut.xi1.stack", "in_net", "0", "0"),
    "xdut.xi2.xmp":  ("out_net", "xdut.mid", "vdd", "vdd"),
    "xdut.xi2.xmn1": ("out_net", "xdut.mid", "xdut.xi2.stack", "0"),
    "xdut.xi2.xmn2": ("xdut.xi2.stack", "xdut.mid", "0", "0"),
    "xdut.mload":    ("out_net", "in_net", "0", "0"),
}


def vectors(time_points=5):
    """Node voltages whose worst pair is |Vgd| of xdut.mload at point 2."""
    flat = np.zeros(time_points)
    values = {
        "time":               np.arange(time_points) * 1e-9,
        "v(vdd)":             flat + 1.8,
        "v(in_net)":          np.array([0.0, 1.8, -0.5, 1.8, 0.0]),
        "v(out_net)":         np.array([1.8, 0.0, 2.1, 0.0, 1.8]),
        "v(xdut.mid)":        np.array([1.8, 0.0, 1.8, 0.0, 1.8]),
        "v(xdut.xi1.stack)":  flat + 0.1,
        "xdut.xi2.stack":     flat + 0.2,
    }
    return values


def test_flatten_gives_ngspice_node_names():
    devices = stress.flatten(NETLIST, TOP)
    found = {device.name: (device.drain, device.gate, device.source, device.body) for device in devices}
    assert found == EXPECTED
    models = {device.name: device.model for device in devices}
    assert models["xdut.xi1.xmp"] == "sky130_fd_pr__pfet_01v8"
    assert models["xdut.mload"] == "sky130_fd_pr__nfet_01v8"


def test_worst_pair_known_answer():
    devices = stress.flatten(NETLIST, TOP)
    value, name, pair = stress.vstress_max(vectors(), devices)
    assert (name, pair) == ("xdut.mload", "vgd")
    assert value == pytest.approx(2.6)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_either_order(reverse):
    devices = [stress.Device("first", "m", "d1", "g1", "0", "0"),
               stress.Device("second", "m", "d2", "g2", "0", "0")]
    values = {"time": np.arange(3.0), "d1": np.array([0.0, 1.9, 0.0]), "g1": np.zeros(3),
              "d2": np.array([0.0, 0.0, 2.0]), "g2": np.zeros(3)}
    if reverse:
        devices.reverse()
    assert stress.vstress_max(values, devices) == (pytest.approx(2.0), "second", "vgd")


def test_gate_to_body_pair():
    devices = [stress.Device("m1", "m", "0", "g", "0", "b")]
    values = {"time": np.arange(2.0), "g": np.array([0.5, 1.0]), "b": np.array([-1.2, 0.0])}
    assert stress.vstress_max(values, devices) == (pytest.approx(1.7), "m1", "vgb")


def test_missing_node_fails():
    devices = stress.flatten(NETLIST, TOP)
    values = vectors()
    del values["xdut.xi2.stack"]
    with pytest.raises(MeasureError, match="xdut.xi2.stack"):
        stress.vstress_max(values, devices)


def test_undefined_subckt_fails():
    with pytest.raises(MeasureError, match="not defined"):
        stress.flatten(NETLIST.replace("xi2 mid y vss INV", "xi2 mid y vss inv2"), TOP)


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError, match="2 nets for the 3 ports"):
        stress.flatten(NETLIST, "xdut in_net out_net buf")
