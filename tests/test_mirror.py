import pytest

from batten_tiles.primitives.mirror import current_mirror

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def test_netlist_of_the_smallest_array():
    mirror = current_mirror(reference=2, outputs={"out": 2}, rows=2)
    assert mirror.name == "mirror_w3_l8_lc1_ref2_outx2_rows2"
    assert mirror.order == (("out", "ref"), ("ref", "out"))
    lines = mirror.netlist.splitlines()
    assert lines[:4] == [
        ".subckt nfet_w3_l8_lc1 d gc g s b",
        f"XM1 m1 g s b {NFET} w=3 l=8",
        f"XC1 d gc m1 b {NFET} w=3 l=1",
        ".ends",
    ]
    body = lines[lines.index(".subckt mirror_w3_l8_lc1_ref2_outx2_rows2 ref gc out vss") + 1:-1]
    dummies = [line for line in body if line.startswith("XD")]
    assert len(dummies) == 2 * 12
    assert {line.split(" ", 1)[1] for line in dummies} == {
        f"vss vss vss vss {NFET} w=3 l=8", f"vss vss vss vss {NFET} w=3 l=1"}
    assert [line for line in body if not line.startswith("XD")] == [
        "XU1_1 out gc ref vss vss nfet_w3_l8_lc1",
        "XU1_2 ref gc ref vss vss nfet_w3_l8_lc1",
        "XU2_1 ref gc ref vss vss nfet_w3_l8_lc1",
        "XU2_2 out gc ref vss vss nfet_w3_l8_lc1",
    ]


def test_every_port_has_a_pin():
    mirror = current_mirror(reference=8, outputs={"b0": 1, "b1": 2, "b2": 4}, rows=3)
    assert mirror.ports == ["ref", "gc", "b0", "b1", "b2", "vss"]
    assert set(mirror.pins) == set(mirror.ports)


@pytest.mark.parametrize("parameters, message", [
    (dict(lc=None), "give lc"),
    (dict(outputs={}), "non-empty"),
    (dict(outputs=[("a", 8)]), "mapping"),
    (dict(outputs={"gc": 8}), "taken by a port"),
    (dict(outputs={"vss": 8}), "taken by a port"),
    (dict(reference=0), "1 or more"),
    (dict(reference=3, outputs={"a": 3}, rows=2), "odd"),
    (dict(w=3.0, l=0.495), r"poly\.13"),
])
def test_refused(parameters, message):
    with pytest.raises(ValueError, match=message):
        current_mirror(**parameters)
