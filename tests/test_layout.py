from fractions import Fraction

import gdstk
import pytest

from batten_tiles.component import GROUP_PROPERTY
from batten_tiles.mdac.layout import SEGMENTS, segment
from batten_tiles.mdac.schematic import load_sizes
from batten_tiles.primitives import mos
from batten_tiles.primitives.array import DUMMY

UNIT = load_sizes()["unit"]
CELLS = {index: segment(index, UNIT) for index in SEGMENTS}


def mirror_of(cell):
    (mirror,) = [child for name, child, _ in cell.instances if name == "XMIRROR"]
    return mirror


def placed(tmp_path, index):
    """{group: [unit origins]} read back from the GDS of a segment's array."""
    cell = CELLS[index]
    cell.write_gds(tmp_path / "segment.gds")
    library = gdstk.read_gds(str(tmp_path / "segment.gds"))
    (array,) = [found for found in library.cells if found.name == mirror_of(cell).name]
    groups = {}
    for reference in array.references:
        group = reference.get_gds_property(GROUP_PROPERTY)
        if group is not None:
            groups.setdefault(group.rstrip("\0"), []).append(tuple(round(value) for value in reference.origin))
    return groups


@pytest.mark.parametrize("index", sorted(SEGMENTS))
def test_every_group_is_centred_and_counted(tmp_path, index):
    groups = placed(tmp_path, index)
    dummies = groups.pop(DUMMY)
    specification = SEGMENTS[index]
    assert {group: len(sites) for group, sites in groups.items()} == (
        {"ref": specification.reference} | {f"b{bit}": count for bit, count in specification.bits.items()})
    every = [site for sites in groups.values() for site in sites]
    centre = (Fraction(sum(x for x, _ in every), len(every)), Fraction(sum(y for _, y in every), len(every)))
    for group, sites in groups.items():
        assert (Fraction(sum(x for x, _ in sites), len(sites)), Fraction(sum(y for _, y in sites), len(sites))) == centre
    rows = len(mirror_of(CELLS[index]).order)
    columns = len(mirror_of(CELLS[index]).order[0])
    assert len(dummies) == (rows + 2) * (columns + 2) - len(every)


def test_netlist_of_segment_one():
    cell = CELLS[1]
    mirror = "mirror_w2_l8_lc0p5_ref8_b0x1_b1x2_b2x4_rows3"
    assert cell.subcircuit() == (
        ".subckt tap_mdac_segment1 iw b0 b1 b2 vss\n"
        f"XMIRROR g iw b0 b1 b2 vss {mirror}\n"
        "XSHIFT g vss iw iw pfet_w0p84_l0p5\n"
        ".ends\n")

    # the order, bottom row first, as the floor plan gives it
    order = [["b2", "ref", "ref", "b1", "ref"], ["ref", "b2", "b0", "b2", "ref"], ["ref", "b1", "ref", "ref", "b2"]]
    expected = [f"XU{row + 1}_{column + 1} {group} gc ref vss vss nfet_w2_l8_lc0p5"
                for row, groups in enumerate(order) for column, group in enumerate(groups)]
    lines = mirror_of(cell).subcircuit().splitlines()
    assert [line for line in lines if line.startswith("XU")] == expected
    dummies = [line for line in lines if line.startswith("XD")]
    assert len(dummies) == 2 * (5 * 7 - 15)
    assert all(line.split()[1:5] == ["vss"] * 4 for line in dummies)


@pytest.mark.parametrize("index, tracks", [(1, 5), (2, 6)])
def test_area_is_the_sites_and_the_ring(index, tracks):
    unit = mos(kind="nfet", w=UNIT["w"], l=UNIT["l"], lc=UNIT["lc"])
    x0, y0, x1, y1 = unit.bbox()
    mirror = mirror_of(CELLS[index])
    rows, columns = len(mirror.order) + 2, len(mirror.order[0]) + 2

    # a site is the unit's box, taller where the row needs more tracks than it holds; the ring adds
    # 0.5 um of clearance, 0.5 um of tap and 0.18 um of hvi on every side
    pitch_x, pitch_y = (x1 - x0) * 0.005, max(y1 - y0, tracks * 136) * 0.005
    margin = 2 * (0.5 + 0.5 + 0.18)
    assert mirror.area_um2() == pytest.approx((columns * pitch_x + margin) * (rows * pitch_y + margin), abs=1e-6)
    assert CELLS[index].area_um2() > mirror.area_um2()
