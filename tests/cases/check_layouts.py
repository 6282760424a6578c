"""Small synthetic layouts for the layout check, written as GDS in grid steps of 5 nm."""

import math

import gdstk

from batten_tiles.component import GROUP_PROPERTY, RING_PROPERTY
from batten_tiles.layers import LAYERS

UNIT = 5e-9
PRECISION = 1e-9

PITCH = 300
PAD = (150, 20, 190, 80)
LABEL = (170, 50)
BUSES = {"a": (200, 220), "b": (-120, -100)}
RISER = 20

RING_BOX = 400
RING_WIDTH = 60
NWELL_WIDTH = 180
OUTER_INSET = 160


def rect(cell, layer_name, x0, y0, x1, y1, ring=None):
    number, datatype = LAYERS[layer_name]
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
    if ring is not None:
        shape.set_gds_property(RING_PROPERTY, ring)
    cell.add(shape)
    return shape


def write(path, top):
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(path))
    return path


def unit_cell(name="unit", gate=(80, 120), label=True):
    """A diffusion of 1 x 0.5 um crossed by one poly gate, and a met2 drain pad under its label.
    gate=None leaves the poly out and label=False the label."""
    cell = gdstk.Cell(name)
    rect(cell, "diff", 0, 0, 200, 100)
    if gate is not None:
        rect(cell, "poly", gate[0], -30, gate[1], 130)
    rect(cell, "met2", *PAD)
    if label:
        number, _ = LAYERS["met2"]
        cell.add(gdstk.Label("d", LABEL, layer=number, texttype=5))
    return cell


def place(cell, unit, x, y, group=None, rotation=0, x_reflection=False):
    reference = gdstk.Reference(unit, (x, y), rotation=math.radians(rotation), x_reflection=x_reflection)
    if group is not None:
        reference.set_gds_property(GROUP_PROPERTY, group)
    cell.add(reference)
    return reference


def row_array(path, sites, name="row", reverse=False, unit=None, poly=None):
    """One row of units at PITCH. Each site is (group property, drain net, (dx, dy)): net "a" is
    strapped on a met2 bus above the row, net "b" below it, and None leaves the pad open. poly is
    one more poly rectangle drawn in the row cell itself."""
    top = gdstk.Cell(name)
    if poly is not None:
        rect(top, "poly", *poly)
    unit = unit if unit is not None else unit_cell()
    placed = [(index * PITCH + dx, dy, group, net) for index, (group, net, (dx, dy)) in enumerate(sites)]
    for x, y, group, _ in reversed(placed) if reverse else placed:
        place(top, unit, x, y, group)

    # drain risers and buses
    for net, (bottom, top_edge) in BUSES.items():
        risers = [(x + LABEL[0] - RISER // 2, y + LABEL[1]) for x, y, _, wired in placed if wired == net]
        for x, y in risers:
            rect(top, "met2", x, min(y, bottom), x + RISER, max(y, top_edge))
        if len(risers) > 1:
            rect(top, "met2", min(x for x, _ in risers), bottom, max(x for x, _ in risers) + RISER, top_edge)
    return write(path, top)


def common_row(offsets=None, names=("a", "b")):
    """Sites of the row a b b a and a dummy, each group moved by its offset in grid steps."""
    offsets = offsets or {}
    first, second = names
    order = [first, second, second, first]
    sites = [(group, group, offsets.get(group, (0, 0))) for group in order]
    return sites + [("dummy", None, (0, 0))]


def mixed_array(path):
    """Group a: a 0.2 um gate unit at (0, 0) and a 0.4 um gate unit at (3, 1) um. Group b: the
    0.2 um gate unit at (5, 2) um, reflected about x and turned by 90 degrees."""
    top = gdstk.Cell("mixed")
    narrow = unit_cell("narrow", gate=(80, 120))
    wide = unit_cell("wide", gate=(40, 120))
    place(top, narrow, 0, 0, "a")
    place(top, wide, 600, 200, "a")
    place(top, narrow, 1000, 400, "b", rotation=90, x_reflection=True)

    # drain strap of group a
    rect(top, "met2", 160, 40, 180, 300)
    rect(top, "met2", 160, 280, 780, 300)
    rect(top, "met2", 760, 250, 780, 300)
    return write(path, top)


def _loop(cell, layer_name, inset, thickness, kind, gap=0, corner=False, joint=None, overlap=False):
    """A square loop whose inner edge is inset from the ring box. gap stops the right side that many
    steps short of the top side, and corner ends the top side where the right side starts, so the two
    touch at one point. joint moves the right side out until it meets the top and bottom sides along
    that many steps only, abutting their edges, or with overlap reaching as many steps into them, so
    that the two overlap in a square."""
    x0 = y0 = inset
    x1 = y1 = RING_BOX - inset
    rect(cell, layer_name, x0 - thickness, y0 - thickness, x1 + thickness, y0, kind)
    rect(cell, layer_name, x0 - thickness, y1, x1 if corner else x1 + thickness, y1 + thickness, kind)
    rect(cell, layer_name, x0 - thickness, y0, x0, y1, kind)
    right = x1 if joint is None else x1 + thickness - joint
    bottom, top = (y0 - joint, y1 + joint) if overlap else (y0, y1 - gap)
    rect(cell, layer_name, right, bottom, right + thickness, top, kind)


def _ring_loops(cell, kind, inset=0, stripped=False, opening=None, **fault):
    """The tap and met1 loops of a ring, and the n-well loop of an n-well ring, 0.9 um wide and
    reaching 0.15 um into the box. fault goes to the loop on the layer that opening names."""
    property_value = None if stripped else kind
    for layer_name in ("tap", "met1") + (("nwell",) if kind == "nwell" else ()):
        options = fault if layer_name == opening else {}
        if layer_name == "nwell":
            _loop(cell, layer_name, inset + 30, NWELL_WIDTH, property_value, **options)
        else:
            _loop(cell, layer_name, inset, RING_WIDTH, property_value, **options)


def _guarded_gate(cell):
    rect(cell, "diff", 140, 170, 260, 230)
    rect(cell, "poly", 190, 140, 210, 260)


def ring_cell(name, kind="ptap", gap=None, stray_gate=False, stripped=False, strap=False, opening=None, **fault):
    """A guard ring around a 2 um box with one gate at its centre. gap names the loop whose right
    side stops one grid step short of its top side; opening names the loop that takes the fault
    options of _loop. stray_gate puts a second gate on the tap loop, stripped leaves every ring
    property out, and strap draws a tap and met1 bar across the box above the gate."""
    cell = gdstk.Cell(name)
    _guarded_gate(cell)
    if stray_gate:
        rect(cell, "diff", -50, 150, -10, 250)
        rect(cell, "poly", -40, 130, -20, 270)
    if gap is not None:
        opening, fault = gap, {"gap": 1}
    _ring_loops(cell, kind, stripped=stripped, opening=opening, **fault)
    if strap:
        for layer_name in ("tap", "met1"):
            rect(cell, layer_name, 0, 300, RING_BOX, 300 + RING_WIDTH, kind)
    return cell


def double_ring(path, inner="ptap", outer="ptap", gap=None):
    """Two closed concentric rings in one cell around one gate, the outer 0.5 um outside the inner.
    gap names the ring, inner or outer, whose tap loop stops one grid step short."""
    cell = gdstk.Cell("double_ring")
    _guarded_gate(cell)
    for kind, inset, which in ((inner, 0, "inner"), (outer, -OUTER_INSET, "outer")):
        opening = "tap" if gap == which else None
        _ring_loops(cell, kind, inset, opening=opening, gap=1)
    return write(path, cell)


def two_rings(path, open_first):
    """Two rings side by side in one top cell, the open one placed and named first or second."""
    top = gdstk.Cell("two_rings")
    gaps = ("tap", None) if open_first else (None, "tap")
    for index, gap in enumerate(gaps):
        place(top, ring_cell(f"ring_{index}", gap=gap), index * 2 * RING_BOX, 0)
    return write(path, top)


def ring_on_layer(path, layer_name):
    """A ring drawn with no ring property, and one more loop on another layer that carries it."""
    cell = ring_cell("ring", stripped=True)
    _loop(cell, layer_name, 0, RING_WIDTH, "ptap")
    return write(path, cell)


def ring_reference(path):
    """A ring with no property on its shapes, placed by a reference that carries the ring property."""
    top = gdstk.Cell("top")
    reference = place(top, ring_cell("ring", stripped=True), 0, 0)
    reference.set_gds_property(RING_PROPERTY, "ptap")
    return write(path, top)


def ring_label(path):
    """A closed ring and a text on the tap layer that carries the ring property."""
    cell = ring_cell("ring")
    number, datatype = LAYERS["tap"]
    label = gdstk.Label("vss", (200, -30), layer=number, texttype=datatype)
    label.set_gds_property(RING_PROPERTY, "ptap")
    cell.add(label)
    return write(path, cell)


def empty(path):
    return write(path, gdstk.Cell("empty"))
