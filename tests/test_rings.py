import pytest

from batten_tiles.primitives import mos, nwell_ring, ptap_ring


@pytest.mark.parametrize("ring", [ptap_ring, nwell_ring])
def test_width_just_past_the_limit(ring):
    with pytest.raises(ValueError, match=r"licon\.1"):
        ring(box=(10.0, 10.0), width=0.285)
    assert ring(box=(10.0, 10.0), width=0.29).pins


@pytest.mark.parametrize("ring, smallest, rule", [
    (ptap_ring, 0.63, r"psd\.1"),
    (nwell_ring, 2.66, r"nwell\.8"),
])
def test_box_just_past_the_limit(ring, smallest, rule):
    with pytest.raises(ValueError, match=rule):
        ring(box=(smallest - 0.005, 10.0))
    with pytest.raises(ValueError, match=rule):
        ring(box=(10.0, smallest - 0.005))
    assert ring(box=(smallest, smallest)).pins


@pytest.mark.parametrize("box", [None, 5.0, (5.0,), ("5", 5.0), (5.0, 5.0, 5.0), (5.0001, 5.0)])
def test_garbled_box(box):
    with pytest.raises(ValueError):
        ptap_ring(box=box)


@pytest.mark.parametrize("ring, clearance", [(ptap_ring, 0.5), (nwell_ring, 1.0)])
def test_content_must_fit(ring, clearance):
    small = mos(kind="nfet", w=0.42, l=0.5)
    x0, y0, x1, y1 = small.bbox()
    width = round((x1 - x0) * 0.005 + 2 * clearance, 3)
    height = round((y1 - y0) * 0.005 + 2 * clearance, 3)
    with pytest.raises(ValueError, match="does not fit"):
        ring(box=(width - 0.005, height), content=small)
    with pytest.raises(ValueError, match="does not fit"):
        ring(box=(width, height - 0.005), content=small)
    assert ring(box=(width, height), content=small).pins


def test_ring_netlist_with_content():
    small = mos(kind="nfet", w=0.42, l=0.5)
    ring = nwell_ring(box=(4.0, 4.1), content=small)
    assert ring.ports == ["vdd", "d", "g", "s", "vss"]
    assert ring.netlist == (
        ".subckt nfet_w0p42_l0p5 d g s b\n"
        "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
        ".ends\n"
        "\n"
        ".subckt nwell_ring_4x4p1_t0p29_nfet_w0p42_l0p5 vdd d g s vss\n"
        "X1 d g s vss nfet_w0p42_l0p5\n"
        ".ends\n"
    )


# rings around a pfet

def test_ptap_ring_keeps_a_pfet_body_of_its_own():
    content = mos(kind="pfet", w=0.42, l=0.5)
    ring = ptap_ring(box=(5.0, 5.0), width=0.29, content=content)
    assert ring.ports == ["vss", "d", "g", "s", "b"]
    assert ring.netlist.splitlines()[-2] == "X1 d g s b pfet_w0p42_l0p5"
    assert set(ring.pins) == set(ring.ports)


def test_nwell_ring_shares_its_well_with_a_pfet(tmp_path):
    import klayout.db as db
    from batten_tiles.layers import LAYERS

    content = mos(kind="pfet", w=0.42, l=0.5)
    ring = nwell_ring(box=(6.0, 6.0), width=0.29, content=content)
    assert ring.ports == ["vdd", "d", "g", "s"]
    assert ring.netlist.splitlines()[-2] == "X1 d g s vdd pfet_w0p42_l0p5"
    path = tmp_path / "ring.gds"
    ring.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    wells = db.Region(layout.cell(ring.name).begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    assert wells.count() == 1 and sum(polygon.holes() for polygon in wells.each()) == 0


def test_nwell_ring_around_an_nfet_keeps_its_hole(tmp_path):
    import klayout.db as db
    from batten_tiles.layers import LAYERS

    ring = nwell_ring(box=(4.0, 4.1), width=0.29, content=mos(kind="nfet", w=0.42, l=0.5))
    path = tmp_path / "ring.gds"
    ring.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    wells = db.Region(layout.cell(ring.name).begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    assert wells.count() == 1 and sum(polygon.holes() for polygon in wells.each()) == 1
