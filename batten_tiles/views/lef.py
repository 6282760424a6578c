"""LEF abstract of the multiplier, read from its GDS: python -m batten_tiles.views.lef GDS OUTPUT"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from batten_tiles.check import CheckError, read
from batten_tiles.layers import CONDUCTORS, LABEL, LAYERS, PIN
from batten_tiles.mdac.layout import NAME, PORTS

# drawn metals and their names in the kit's technology LEF, from the bottom up
METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
PIN_METALS = ("met2", "met3", "met4")

DIRECTIONS = {port: "INPUT" for port in PORTS} | {"ip": "OUTPUT", "im": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
USES = {port: "SIGNAL" for port in PORTS} | {"vdd": "POWER", "vss": "GROUND"}


class LefError(Exception):
    """The GDS cannot give the abstract: unreadable, another cell, a shape off its boundary or a port with no pin."""


def outline(layout, top):
    # the top cell's own, since every sub-cell carries its boundary too
    boundary = db.Region(top.shapes(layout.layer(*LAYERS["boundary"])))
    if boundary.is_empty():
        return top.bbox()
    box = boundary.bbox()
    if not top.bbox().inside(box):
        drawn = top.bbox().to_dtype(layout.dbu)
        raise LefError(f"{top.name}: shapes reach {drawn}, outside the boundary {box.to_dtype(layout.dbu)}")
    return box


def labels(layout, top):
    """{text: {metal: [points]}} of the top cell's labels on the pin metals."""
    found = {}
    for metal in PIN_METALS:
        index = layout.find_layer(CONDUCTORS[metal], LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = db.Point(shape.text.x, shape.text.y)
            found.setdefault(shape.text_string, {}).setdefault(metal, []).append(point)
    return found


def pins(layout, top):
    """{port: (metal, region)}: the pin shapes under a port's labels on its topmost labelled metal.

    Lower labels repeat the pins of the sub-cells (the segments' iw on met2, the rings' vss on met1),
    which lie inside the block; their metal goes into the obstruction instead."""
    found = labels(layout, top)
    strangers = sorted(set(found) - set(PORTS))
    if strangers:
        raise LefError(f"{top.name}: labels {' '.join(strangers)} name no port")
    chosen = {}
    for port in PORTS:
        metals = [metal for metal in PIN_METALS if metal in found.get(port, {})]
        if not metals:
            raise LefError(f"{top.name}: port {port} has no label on {', '.join(PIN_METALS)}")
        metal = metals[-1]
        index = layout.find_layer(CONDUCTORS[metal], PIN)
        shapes = list(top.shapes(index).each(db.Shapes.SRegions)) if index is not None else []
        region = db.Region()
        for point in found[port][metal]:
            under = [shape.polygon for shape in shapes if shape.polygon.inside(point)]
            if not under:
                raise LefError(f"{top.name}: the {metal} label of port {port} at "
                               f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) is on no pin shape")
            for polygon in under:
                region.insert(polygon)
        chosen[port] = (metal, region.merged())
    return chosen


def obstructions(layout, top, chosen):
    """{metal: region} of all metal of the flattened cell that is not a pin."""
    found = {}
    for metal in METALS:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for pin_metal, region in chosen.values():
            if pin_metal == metal:
                drawn -= region
        found[metal] = drawn.merged()
    return found


def shapes(region, dbu, indent):
    """RECT and POLYGON statements of a region cut into trapezoids, which are boxes where it is Manhattan."""
    lines = []
    pieces = region.decompose_trapezoids_to_region().each()
    for polygon in sorted(pieces, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        if polygon.is_box():
            box = polygon.bbox()
            numbers = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(f'{value * dbu:.3f}' for value in numbers)} ;")
        else:
            points = [value for point in polygon.each_point_hull() for value in (point.x, point.y)]
            lines.append(f"{indent}POLYGON {' '.join(f'{value * dbu:.3f}' for value in points)} ;")
    return lines


def abstract(path):
    try:
        layout, top = read(path)
    except CheckError as error:
        raise LefError(str(error)) from None
    if top.name != NAME:
        raise LefError(f"{path}: its top cell is {top.name}, not {NAME}")
    dbu = layout.dbu
    box = outline(layout, top)
    chosen = pins(layout, top)

    def um(value):
        return f"{value * dbu:.3f}"

    lines = [
        f"# generated from the GDS of {NAME} by python -m batten_tiles.views.lef",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {NAME}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {NAME} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, (metal, region) in chosen.items():
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[port]} ;", f"    USE {USES[port]} ;",
                  "    PORT", f"      LAYER {METALS[metal]} ;"]
        lines += shapes(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, region in obstructions(layout, top, chosen).items():
        if not region.is_empty():
            lines.append(f"    LAYER {METALS[metal]} ;")
            lines += shapes(region, dbu, "      ")
    lines += ["  END", f"END {NAME}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(path, output):
    text = abstract(path)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.views.lef")
    parser.add_argument("gds")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.gds, arguments.output)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
