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


# edges of the parameter ranges, read back from the drawn cell

def _flat(mirror, tmp_path):
    import klayout.db as db
    path = tmp_path / f"{mirror.name}.gds"
    mirror.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(mirror.name)
    return db, layout, top


def _merged(db, layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("w", [0.42, 0.6, 0.65, 2.0])
def test_every_dummy_middle_reaches_the_rail(w, tmp_path):
    # one contact row leaves a narrow unit's middle column 0.32 um tall or less; a dummy's must still
    # be strapped to the rail, so that its two devices are shorted, and an active unit's must not
    from batten_tiles.component import GROUP_PROPERTY
    from batten_tiles.layers import LAYERS
    from batten_tiles.primitives.array import DUMMY
    from batten_tiles.primitives.mos import mos

    mirror = current_mirror(w=w, l=2.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2)
    db, layout, top = _flat(mirror, tmp_path)
    unit = mos(kind="nfet", w=w, l=2.0, lc=1.0)

    # the unit's three met1 columns cross its diffusion strip: source, middle and drain
    (x0, y0, x1, y1), = unit.boxes("diff")
    columns = sorted(box for box in unit.boxes("met1") if box[0] < x1 and x0 < box[2] and box[1] < y1 and y0 < box[3])
    assert len(columns) == 3
    middle = columns[1]
    centre = db.Point((middle[0] + middle[2]) // 2 * 5, (middle[1] + middle[3]) // 2 * 5)
    met1 = _merged(db, layout, top, LAYERS["met1"])
    (_, rail), = mirror.pins["vss"]
    rail_point = db.Point((rail[0] + rail[2]) // 2 * 5, (rail[1] + rail[3]) // 2 * 5)
    rail_polygon = next(polygon for polygon in met1.each() if polygon.inside(rail_point))
    found = {True: 0, False: 0}
    for instance in top.each_inst():
        if instance.cell.name != unit.name:
            continue
        dummy = instance.property(GROUP_PROPERTY) == DUMMY
        found[dummy] += 1
        assert rail_polygon.inside(instance.trans * centre) == dummy
    assert found[True] == 12 and found[False] == 4


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, lc", [(1.0, 0.5, 1.0), (0.42, 0.5, 0.5), (1.0, 0.55, 1.0)])
def test_spacing_at_the_shortest_gate(kind, w, l, lc, tmp_path):
    # the contact to the mirror gate once sat on the last gate, 0.105 um from the next column's met1
    # at l = 0.5 um; every met1 and met2 shape must keep m1.2 and m2.2 to its neighbours
    from batten_tiles import rules
    from batten_tiles.layers import LAYERS

    mirror = current_mirror(kind=kind, w=w, l=l, lc=lc, reference=2, outputs={"o": 2}, rows=2)
    db, layout, top = _flat(mirror, tmp_path)
    for layer, rule in (("met1", rules.MET1_SPACE), ("met2", rules.MET2_SPACE)):
        region = _merged(db, layout, top, LAYERS[layer])
        assert region.space_check(round(rule.value * 1000)).count() == 0, layer


def test_netlist_of_a_pfet_mirror():
    mirror = current_mirror(kind="pfet", w=2.0, l=4.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2)
    assert mirror.name == "pfet_mirror_w2_l4_lc1_ref2_ox2_rows2"
    assert mirror.ports == ["ref", "gc", "o", "vdd"]
    assert set(mirror.pins) == set(mirror.ports)
    body = mirror.netlist.splitlines()
    units = sorted(line for line in body if line.startswith("XU"))
    assert units == ["XU1_1 o gc ref vdd vdd pfet_w2_l4_lc1", "XU1_2 ref gc ref vdd vdd pfet_w2_l4_lc1",
                     "XU2_1 ref gc ref vdd vdd pfet_w2_l4_lc1", "XU2_2 o gc ref vdd vdd pfet_w2_l4_lc1"]
    dummies = {line.split(" ", 1)[1] for line in body if line.startswith("XD")}
    assert dummies == {"vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4",
                       "vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1"}


def test_pfet_mirror_is_one_well(tmp_path):
    from batten_tiles.layers import LAYERS

    mirror = current_mirror(kind="pfet", w=0.42, l=0.5, lc=0.5, reference=2, outputs={"o": 2}, rows=2)
    db, layout, top = _flat(mirror, tmp_path)
    assert _merged(db, layout, top, LAYERS["nwell"]).count() == 1


@pytest.mark.parametrize("parameters, message", [
    (dict(kind="nokit"), "unknown device type"),
    (dict(kind="pfet", outputs={"vdd": 2}), "taken by a port"),
    (dict(kind="pfet", w=0.415, l=2.0), r"model bin"),
    (dict(kind="pfet", w=1.0, l=0.495), r"poly\.13"),
    (dict(w=0.415, l=2.0), r"model bin"),
    (dict(w=0.42, l=0.5, lc=0.5, dummies=False), r"m3\.2 pitch than fit beside 2 columns"),
])
def test_refused_at_the_edges(parameters, message):
    with pytest.raises(ValueError, match=message):
        current_mirror(**(dict(reference=2, outputs={"o": 2}, rows=2) | parameters))


# arrays without a ring of dummies

def test_netlist_without_dummies():
    mirror = current_mirror(reference=2, outputs={"out": 2}, rows=2, dummies=False)
    assert mirror.name == "mirror_w3_l8_lc1_ref2_outx2_rows2_nodummy"
    assert mirror.order == (("out", "ref"), ("ref", "out"))
    lines = mirror.netlist.splitlines()
    body = lines[lines.index(".subckt mirror_w3_l8_lc1_ref2_outx2_rows2_nodummy ref gc out vss") + 1:-1]
    assert body == [
        "XU0_0 out gc ref vss vss nfet_w3_l8_lc1",
        "XU0_1 ref gc ref vss vss nfet_w3_l8_lc1",
        "XU1_0 ref gc ref vss vss nfet_w3_l8_lc1",
        "XU1_1 out gc ref vss vss nfet_w3_l8_lc1",
    ]
    assert not mirror.devices


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_pins_at_the_top_without_dummies(kind):
    # every met4 pin ends on the top of the unit rows, 0.5 um under the inner edge of the ring, and each
    # net has one over the leftmost column and one over the rightmost
    from batten_tiles.component import grid
    from batten_tiles.primitives.mirror import RING_CLEARANCE
    from batten_tiles.primitives.mos import mos

    mirror = current_mirror(kind=kind, w=1.5, l=2.0, lc=0.5, reference=4, outputs={"a": 2, "b": 2}, rows=2,
                            dummies=False)
    x0, _, x1, _ = mos(kind=kind, w=1.5, l=2.0, lc=0.5).bbox()
    right = len(mirror.order[0]) * (x1 - x0)
    pins = {net: [box for layer, box in shapes if layer == "met4"] for net, shapes in mirror.pins.items()}
    assert set(pins) == set(mirror.ports)
    (ring,) = [child for child in mirror.children if child.name == f"{mirror.name}_ring"]
    inner = max(box[1] for box in ring.boxes("met1")) - grid(RING_CLEARANCE)
    assert {box[3] for boxes in pins.values() for box in boxes} == {inner - grid(RING_CLEARANCE)}
    for net in ("ref", "gc", "a", "b"):
        left_pin, right_pin = sorted(pins[net])
        assert 0 <= left_pin[0] and left_pin[2] <= x1 - x0
        assert right - (x1 - x0) <= right_pin[0] and right_pin[2] <= right


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_every_via2_lands_on_a_track_without_dummies(kind):
    # the outer units' stubs stand beyond the outer trunks, so the tracks must reach out to them
    mirror = current_mirror(kind=kind, w=2.0, l=4.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2, dummies=False)
    tracks = list(mirror.boxes("met3"))
    for x0, y0, x1, y1 in mirror.boxes("via2"):
        assert any(box[0] < x0 and x1 < box[2] and box[1] < y0 and y1 < box[3] for box in tracks)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_layout_check_passes_without_dummies(kind, tmp_path):
    from batten_tiles import check

    mirror = current_mirror(kind=kind, w=2.0, l=4.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2, dummies=False)
    path = tmp_path / f"{mirror.name}.gds"
    mirror.write_gds(path)
    assert mirror.declared() == (1, 1)
    _, lines, passed = check.check(path, {mirror.name: (1, 1)})
    assert passed, lines
    assert [line.split(" ", 1)[0] for line in lines] == ["array", "ring"]
    assert "2 groups" in lines[0] and "one drain net a group: pass" in lines[0]


def test_every_centroid_is_the_centre_without_dummies(tmp_path):
    # 2 x 2 stacked units 10.65 um apart in x and 4.985 um in y, each with its corner 0.595 um and
    # 1.295 um from its site's; a unit's gates are the 8 um mirror device from x = 0.29 um and the 1 um
    # cascode from x = 8.58 um, both 3 um wide from y = 0, so each group's gates centre on
    # x = 0.5 x 10.65 + 0.595 + (8 x 4.29 + 1 x 9.08) / 9 = 10.7422 um and y = 0.5 x 4.985 + 1.295 + 1.5
    # = 5.2875 um
    import gdstk

    from batten_tiles.component import GROUP_PROPERTY

    mirror = current_mirror(reference=2, outputs={"out": 2}, rows=2, dummies=False)
    mirror.write_gds(tmp_path / "mirror.gds")
    (cell,) = [found for found in gdstk.read_gds(str(tmp_path / "mirror.gds")).cells if found.name == mirror.name]
    totals = {}
    for reference in cell.references:
        group = reference.get_gds_property(GROUP_PROPERTY)
        if group is None:
            continue
        unit = reference.cell
        diff = [polygon for polygon in unit.polygons if (polygon.layer, polygon.datatype) == (65, 20)]
        poly = [polygon for polygon in unit.polygons if (polygon.layer, polygon.datatype) == (66, 20)]
        x, y = reference.origin
        total = totals.setdefault(group.rstrip("\0"), [0.0, 0.0, 0.0])
        for gate in gdstk.boolean(diff, poly, "and"):
            (gx0, gy0), (gx1, gy1) = gate.bounding_box()
            total[0] += gate.area()
            total[1] += gate.area() * (x + (gx0 + gx1) / 2)
            total[2] += gate.area() * (y + (gy0 + gy1) / 2)
    assert sorted(totals) == ["out", "ref"]
    for area, moment_x, moment_y in totals.values():
        centre = (moment_x / area * 0.005, moment_y / area * 0.005)
        assert centre == pytest.approx((0.5 * 10.65 + 0.595 + (8 * 4.29 + 9.08) / 9, 0.5 * 4.985 + 1.295 + 1.5),
                                       abs=1e-9)
