import math

import pytest

from batten_tiles.primitives import mos, mos_devices

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("parameters, rule", [
    (dict(w=0.415, l=0.5), "model bin"),
    (dict(w=100.005, l=0.5), "model bin"),
    (dict(w=0.42, l=0.495), "poly.13"),
    (dict(w=0.42, l=20.005), "model bin"),
    (dict(w=3.0, l=8.0, lc=0.495), "poly.13"),
    (dict(w=3.0, l=8.0, lc=20.005), "model bin"),
    (dict(w=0.4213, l=0.5), "x.1b"),
    (dict(w=0.42, l=0.5002), "x.1b"),
])
def test_past_a_limit_names_the_rule(parameters, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        mos(kind="nfet", **parameters)


@pytest.mark.parametrize("parameters", [
    dict(w=0.42, l=0.5),
    dict(w=100.0, l=0.5),
    dict(w=0.42, l=20.0),
    dict(w=3.0, l=8.0, lc=0.5),
    dict(w=3.0, l=0.5, lc=20.0),
])
def test_at_a_limit_is_drawn(parameters):
    for kind in ("nfet", "pfet"):
        unit = mos(kind=kind, **parameters)
        assert set(unit.pins) == set(unit.ports)


@pytest.mark.parametrize("kind", ["nokit", "nfet_01v8", "", None])
def test_unknown_device_type(kind):
    with pytest.raises(ValueError, match="unknown device type"):
        mos(kind=kind, w=1.0, l=1.0)


@pytest.mark.parametrize("parameters, message", [
    (dict(w="3", l=8.0), "not a length"),
    (dict(w=None, l=8.0), "not a length"),
    (dict(w=math.nan, l=8.0), "not a length"),
    (dict(w=3.0, l=math.inf), "not a length"),
    (dict(w=True, l=8.0), "not a length"),
    (dict(w=3.0, l=8.0, nf=0), "nf = 0"),
    (dict(w=3.0, l=8.0, nf=2.0), "nf = 2.0"),
    (dict(w=3.0, l=8.0, nf="4"), "nf = '4'"),
])
def test_garbled_parameters(parameters, message):
    with pytest.raises(ValueError, match=message):
        mos(kind="nfet", **parameters)


def test_single_netlist():
    unit = mos(kind="nfet", w=2.0, l=1.0, nf=3)
    assert unit.netlist == (
        ".subckt nfet_w2_l1_nf3 d g s b\n"
        f"XM1 d g s b {NFET} w=2 l=1\n"
        f"XM2 d g s b {NFET} w=2 l=1\n"
        f"XM3 d g s b {NFET} w=2 l=1\n"
        ".ends\n"
    )


def test_stacked_netlist():
    unit = mos(kind="nfet", w=3.0, l=8.0, lc=1.0, nf=2)
    assert unit.netlist == (
        ".subckt nfet_w3_l8_lc1_nf2 d gc g s b\n"
        f"XM1 m1 g s b {NFET} w=3 l=8\n"
        f"XC1 d gc m1 b {NFET} w=3 l=1\n"
        f"XC2 d gc m2 b {NFET} w=3 l=1\n"
        f"XM2 m2 g s b {NFET} w=3 l=8\n"
        ".ends\n"
    )


def test_netlist_comes_from_the_parameters():
    assert mos_devices(kind="pfet", w=0.5, l=0.6) == [
        ("XM1", "sky130_fd_pr__pfet_g5v0d10v5", ("d", "g", "s", "b"), 0.5, 0.6)]


def test_gates_are_drawn_with_their_lengths():
    unit = mos(kind="nfet", w=3.0, l=8.0, lc=1.0)
    gates = []
    poly = [p for p in unit.cell.polygons if (p.layer, p.datatype) == (66, 20)]
    diff = [p for p in unit.cell.polygons if (p.layer, p.datatype) == (65, 20)]
    (_, dy0), (_, dy1) = diff[0].bounding_box()
    for polygon in poly:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 < dy0 and y1 > dy1 and x1 - x0 < 2000:
            gates.append(round((x1 - x0) * 0.005, 3))
    assert sorted(gates) == [1.0, 8.0]
