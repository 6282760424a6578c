import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from batten_tiles.catalogue import components

ROOT = Path(__file__).resolve().parent.parent
CELLS = components()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    for cell in CELLS:
        cell.write_gds(folder / f"{cell.name}.gds")
        cell.write_spice(folder / f"{cell.name}.spice")
    return folder


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_vertex_on_the_grid(built, cell):
    layout = db.Layout()
    layout.read(str(built / f"{cell.name}.gds"))
    assert layout.dbu == pytest.approx(0.001)
    top = layout.top_cell()
    assert top.name == cell.name
    off = 0
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon.transformed(shape.trans()) if not shape.shape().is_text() else None
            points = list(polygon.each_point_hull()) if polygon else [shape.shape().text.trans.disp]
            off += sum(1 for point in points if point.x % 5 or point.y % 5)
    assert off == 0


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, cell):
    layout = db.Layout()
    layout.read(str(built / f"{cell.name}.gds"))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5 and info.layer in (67, 68, 69, 70, 71):
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(cell.ports)
    subcircuit = (built / f"{cell.name}.spice").read_text()
    header = re.search(rf"^\.subckt {cell.name} (.*)$", subcircuit, re.M)
    assert header and header[1].split() == cell.ports


def test_signoff_lists_every_catalogued_cell():
    listed = []
    for name in ("tap_mdac", "tile_por"):
        listed += tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"]
    assert listed == [cell.name for cell in CELLS]
