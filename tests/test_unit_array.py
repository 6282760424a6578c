from fractions import Fraction

import gdstk
import pytest

from batten_tiles import check
from batten_tiles.component import GROUP_PROPERTY, microns
from batten_tiles.primitives import unit_array
from batten_tiles.primitives.array import DUMMY

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SMALL = {"p": {"units": 2, "d": "da", "g": "ga", "s": "tail"},
         "m": {"units": 2, "d": "db", "g": "gb", "s": "vss"}}


def small(**changes):
    return unit_array(**(dict(kind="nfet", w=1.0, l=2.0, groups=SMALL, rows=2) | changes))


def test_netlist_of_a_small_array():
    array = small()
    assert array.name == "nfet_units_w1_l2_px2_mx2_rows2"
    assert array.order == (("m", "p"), ("p", "m"))
    lines = array.netlist.splitlines()
    assert lines[:3] == [".subckt nfet_w1_l2 d g s b", f"XM1 d g s b {NFET} w=1 l=2", ".ends"]
    body = lines[lines.index(".subckt nfet_units_w1_l2_px2_mx2_rows2 da ga tail db gb vss") + 1:-1]
    assert [line for line in body if not line.startswith("XD")] == [
        "XU1_1 db gb vss vss nfet_w1_l2",
        "XU1_2 da ga tail vss nfet_w1_l2",
        "XU2_1 da ga tail vss nfet_w1_l2",
        "XU2_2 db gb vss vss nfet_w1_l2",
    ]
    dummies = [line for line in body if line.startswith("XD")]
    assert len(dummies) == 4 * 4 - 4
    assert {line.split(" ", 1)[1] for line in dummies} == {f"vss vss vss vss {NFET} w=1 l=2"}


def test_netlist_without_dummies():
    array = small(l=4.0, dummies=False)
    assert array.name == "nfet_units_w1_l4_px2_mx2_rows2_nodummy"
    assert array.order == (("m", "p"), ("p", "m"))
    lines = array.netlist.splitlines()
    body = lines[lines.index(".subckt nfet_units_w1_l4_px2_mx2_rows2_nodummy da ga tail db gb vss") + 1:-1]
    assert body == [
        "XU0_0 db gb vss vss nfet_w1_l4",
        "XU0_1 da ga tail vss nfet_w1_l4",
        "XU1_0 da ga tail vss nfet_w1_l4",
        "XU1_1 db gb vss vss nfet_w1_l4",
    ]
    assert not array.devices


def test_pfet_units_sit_on_vdd():
    array = unit_array(kind="pfet", w=1.0, l=20.0, rows=2, groups={
        "p": {"units": 2, "d": "load", "g": "load", "s": "vdd"},
        "m": {"units": 2, "d": "stage", "g": "load", "s": "vdd"}})
    assert array.ports == ["load", "stage", "vdd"]
    units = sorted(line for line in array.netlist.splitlines() if line.startswith("XU"))
    assert units == ["XU1_1 stage load vdd vdd pfet_w1_l20", "XU1_2 load load vdd vdd pfet_w1_l20",
                     "XU2_1 load load vdd vdd pfet_w1_l20", "XU2_2 stage load vdd vdd pfet_w1_l20"]


def refused(**changes):
    groups = {name: dict(group) for name, group in SMALL.items()}
    for key, value in changes.pop("group", {}).items():
        name, terminal = key.split(".")
        groups[name][terminal] = value
    return dict(kind="nfet", w=1.0, l=2.0, groups=groups, rows=2) | changes


NARROW = {"p": {"units": 2, "d": "da", "g": "ga", "s": "tail"}, "m": {"units": 2, "d": "db", "g": "gb", "s": "tail"}}
CHAIN = {"a": {"units": 2, "d": "n1", "g": "n2", "s": "n3"}, "b": {"units": 2, "d": "n4", "g": "n3", "s": "n5"},
         "c": {"units": 2, "d": "n6", "g": "n5", "s": "vss"}}
CROSSED = {"p": {"units": 2, "d": "da", "g": "x", "s": "y"}, "m": {"units": 2, "d": "db", "g": "y", "s": "x"}}


@pytest.mark.parametrize("parameters, message", [
    (refused(group={"p.d": "vss"}), "group p: drain on the rail vss"),
    (refused(group={"m.d": "da"}), "groups p and m share the drain net da"),
    (refused(groups={"a": {"units": 1, "d": "x", "g": "g", "s": "vss"},
                     "b": {"units": 2, "d": "y", "g": "g", "s": "vss"}}), r"odd unit count \(1\).*no centre site"),
    (refused(w=0.42, l=0.5, groups=NARROW), "need 6 trunks and pins a side at m3.2 pitch"),
    (refused(dummies=False), "need 6 trunks and pins a side at m3.2 pitch, more than fit across 2 columns"),
    (refused(w=0.4), r"below 0.42 um \(model bin"),
    (refused(l=0.45), r"poly\.13"),
    (refused(l=25.0), "model bin"),
    (refused(kind="nmos"), "unknown device type"),
    (refused(group={"m.g": "vss"}), "gate on the rail vss"),
    (refused(group={"p.s": "da"}), "drain and source on one net"),
    (refused(group={"p.s": "ga"}), "gate and source on one net"),
    (refused(w=0.42, l=0.5, groups=CHAIN, rows=1), r"m2\.2"),
    (refused(groups=CROSSED), r"no order of these nets"),
    (refused(groups={"p": {"units": 2, "d": "da", "g": "ga"}, "m": SMALL["m"]}), "must give units, d, g and s"),
    (refused(group={"p.g": "Gate"}), "net name"),
    (refused(groups={}), "non-empty"),
])
def test_refused(parameters, message):
    with pytest.raises(ValueError, match=message):
        unit_array(**parameters)


CENTRE = {"a": {"units": 1, "d": "x", "g": "x", "s": "vdd"}, "b": {"units": 8, "d": "y", "g": "x", "s": "z"}}


@pytest.mark.parametrize("array", [
    small(),
    unit_array(kind="pfet", w=0.42, l=0.5, rows=3, groups=CENTRE),
    small(l=4.0, dummies=False),
    unit_array(kind="pfet", w=0.42, l=0.5, rows=3, groups=CENTRE, dummies=False),
], ids=lambda array: array.name)
def test_pins_on_met3_at_the_top_edge(array):
    top = array.bbox()[3]
    pins = [(net, box) for net, shapes in array.pins.items() for layer, box in shapes if layer == "met3"]
    assert {net for net, _ in pins} == set(array.ports)
    for net, (x0, y0, x1, y1) in pins:
        assert y1 == top
        assert microns(x1 - x0) >= 0.38 and microns(y1 - y0) >= 0.8
    for index, (net, box) in enumerate(pins):
        for other, found in pins[index + 1:]:
            if other == net:
                continue
            assert abs(microns(box[0] + box[2] - found[0] - found[2]) / 2) >= 0.68
            assert max(microns(found[0] - box[2]), microns(box[0] - found[2])) >= 0.3

    # every pin stands clear of the tracks below it, those of an active top row included
    tracks = [box for box in array.boxes("met3") if box not in [found for _, found in pins]]
    for _, (x0, y0, x1, _) in pins:
        for track_x0, _, track_x1, track_y1 in tracks:
            if track_x0 < x1 and x0 < track_x1:
                assert microns(y0 - track_y1) >= 0.3


def gate_centres(array, tmp_path):
    """Gate centre of every placed unit from the written GDS, in grid steps, by group."""
    array.write_gds(tmp_path / "array.gds")
    library = gdstk.read_gds(str(tmp_path / "array.gds"))
    (cell,) = [found for found in library.cells if found.name == array.name]
    unit = next(reference.cell for reference in cell.references if reference.get_gds_property(GROUP_PROPERTY))
    diff = next(polygon for polygon in unit.polygons if (polygon.layer, polygon.datatype) == (65, 20))
    poly = gdstk.boolean(diff, [polygon for polygon in unit.polygons if (polygon.layer, polygon.datatype) == (66, 20)],
                         "and")
    (gate,) = poly
    (gx0, gy0), (gx1, gy1) = gate.bounding_box()
    sites = {}
    for reference in cell.references:
        group = reference.get_gds_property(GROUP_PROPERTY)
        if group is not None:
            x, y = reference.origin
            centre = (Fraction(round(2 * x + gx0 + gx1), 2), Fraction(round(2 * y + gy0 + gy1), 2))
            sites.setdefault(group.rstrip("\0"), []).append(centre)
    return sites


def test_every_centroid_is_the_array_centre(tmp_path):
    # 2 x 2 array in a 4 x 4 ring of sites, 3.36 um apart in x and 3.4 um in y (five tracks of 0.68 um
    # outgrow the 2.595 um unit); group p holds sites (1, 2) and (2, 1), so its gates centre on
    # x = 1.5 x 3.36 + 0.595 + 0.29 + 2 / 2 = 6.925 um and y = 1.5 x 3.4 + 1.09 + 1 / 2 = 6.69 um,
    # where 0.595 and 1.09 um put the unit's corner on the site's and the gate starts 0.29 um into it
    sites = gate_centres(small(), tmp_path)
    assert sorted(len(found) for found in sites.values()) == [2, 2, 12]
    every = [centre for found in sites.values() for centre in found]
    middle = (sum(x for x, _ in every) / len(every), sum(y for _, y in every) / len(every))
    assert (float(middle[0]) * 0.005, float(middle[1]) * 0.005) == pytest.approx((6.925, 6.69), abs=1e-9)
    for group in ("p", "m"):
        found = sites[group]
        assert (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found)) == middle
    assert DUMMY in sites


def test_every_centroid_is_the_centre_without_dummies(tmp_path):
    # 2 x 2 array of 4 um gates with no ring, since five trunks a side need more than two 3.36 um
    # columns; sites are 5.36 um apart in x and 3.4 um in y, and group p holds sites (0, 1) and (1, 0),
    # so its gates centre on x = 0.5 x 5.36 + 0.595 + 0.29 + 4 / 2 = 5.565 um and
    # y = 0.5 x 3.4 + 1.09 + 1 / 2 = 3.29 um
    sites = gate_centres(small(l=4.0, dummies=False), tmp_path)
    assert sorted(sites) == ["m", "p"]
    for found in sites.values():
        assert len(found) == 2
        x = sum(x for x, _ in found) / 2
        y = sum(y for _, y in found) / 2
        assert (float(x) * 0.005, float(y) * 0.005) == pytest.approx((5.565, 3.29), abs=1e-9)


@pytest.mark.parametrize("changes", [{}, {"l": 4.0, "dummies": False}], ids=["dummies", "no_dummies"])
def test_layout_check_passes(tmp_path, changes):
    array = small(**changes)
    path = tmp_path / f"{array.name}.gds"
    array.write_gds(path)
    assert array.declared() == (1, 1)
    name, lines, passed = check.check(path, {array.name: (1, 1)})
    assert passed, lines
    assert [line.split(" ", 1)[0] for line in lines] == ["array", "ring"]
    assert "2 groups" in lines[0] and "one drain net a group: pass" in lines[0]
