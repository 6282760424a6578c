import re
from collections import Counter

import klayout.db as db
import pytest

from batten_tiles.check import check
from batten_tiles.mdac.layout import tap_mdac_cell
from batten_tiles.mdac.schematic import load_sizes, schematic

CELL = tap_mdac_cell(load_sizes())
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def flat_devices(text, top="tap_mdac"):
    """(model, w, l) of every device under top, counted."""
    blocks = {name: body.splitlines()
              for name, body in re.findall(r"^\.subckt (\S+) [^\n]*\n(.*?)^\.ends$", text, re.M | re.S)}
    found = Counter()

    def walk(name, copies):
        for line in blocks[name]:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            if "=" in line:
                sizes = dict(field.split("=") for field in fields if "=" in field)
                found[(fields[-3], float(sizes["w"]), float(sizes["l"]))] += copies
            else:
                walk(fields[-1], copies)

    walk(top, 1)
    return found


def test_devices_of_the_whole_block():
    # units: 35 and 60 sites, dummies included, each a mirror device and a cascode; pairs: two
    # fingers a side and two dummies, at 0.42 um for bits 0 to 3, then 0.51, 1.01 and 2.02 um; logic:
    # 10 nfets and 6 pfets a bit at the least size, 4 pfets a bit in the driver latch at 0.84 um, and
    # the sign inverter; the two bias pfets, 0.84 um in segment 1 and 0.42 um in segment 2
    expected = Counter({
        (NFET, 2.0, 8.0): 95, (NFET, 2.0, 0.5): 95,
        (NFET, 0.42, 0.5): 4 * 6 + 7 * 10 + 1, (NFET, 0.51, 0.5): 6, (NFET, 1.01, 0.5): 6, (NFET, 2.02, 0.5): 6,
        (PFET, 0.42, 0.5): 7 * 6 + 1 + 1, (PFET, 0.84, 0.5): 7 * 4 + 1,
    })
    assert flat_devices(schematic(load_sizes())) == expected


def test_schematic_is_the_layout_netlist():
    assert schematic(load_sizes()) == CELL.spice()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("tap_mdac") / "tap_mdac.gds"
    CELL.write_gds(path)
    return path


def test_rails_reach_both_edges_at_one_height(written):
    layout = db.Layout()
    layout.read(str(written))
    top = layout.top_cell()
    width = top.bbox().width()
    rails = {}
    for shape in top.shapes(layout.layer(70, 5)).each():
        if shape.is_text():
            rails[shape.text_string] = shape.text.trans.disp
    found = {}
    for shape in top.shapes(layout.layer(70, 16)).each():
        box = shape.bbox()
        for name, point in rails.items():
            if box.contains(point):
                found[name] = box
    assert set(found) >= {"ip", "im", "vdd", "vss"}
    for name in ("ip", "im", "vdd", "vss"):
        box = found[name]
        assert (box.left, box.right) == (0, width), name
    heights = sorted((found[name].bottom, name) for name in ("ip", "im", "vdd", "vss"))
    assert [name for _, name in heights] == ["vss", "vdd", "ip", "im"]


def test_layout_check_passes(written):
    name, lines, passed = check(written, {"tap_mdac": CELL.declared()})
    assert passed, lines
    assert CELL.declared() == (2, 2)


def test_area_is_within_the_row():
    assert CELL.area_um2() < 20000
