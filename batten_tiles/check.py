"""Layout check of common centroids and closed guard rings, read from the GDS:
python -m batten_tiles.check GDS [GDS ...] [--declared FILE]"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from batten_tiles.component import GROUP_PROPERTY, RING_PROPERTY
from batten_tiles.layers import LAYERS
from batten_tiles.primitives.array import DUMMY, NAME
from batten_tiles.rules import GRID, MET1_WIDTH, NWELL_WIDTH, TAP_WIDTH

RING_KINDS = ("ptap", "nwell")
RING_LAYERS = {"ptap": ("tap", "met1"), "nwell": ("tap", "met1", "nwell")}
WIDTHS = {"tap": TAP_WIDTH, "met1": MET1_WIDTH, "nwell": NWELL_WIDTH}
GDS_HEADER = b"\x00\x06\x00\x02"
COUNT = re.compile(r"[0-9]+\Z")
CONDUCTORS = ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


class CheckError(Exception):
    """The check cannot decide: a file, a property or a shape it needs is missing or garbled."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    # klayout reads other formats too, and takes many a text file for CIF
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def _layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(_layer(layout, name)))


def _text(value, what):
    if not isinstance(value, str):
        raise CheckError(f"{what}: property {value!r} is not a string")
    return value.rstrip("\0")


def _gate_centre(gates):
    """Area and area-weighted centre of a region, in dbu, from each polygon's own centroid."""
    area = total_x = total_y = 0.0
    for polygon in gates.each_merged():
        if polygon.holes():
            raise CheckError("a gate region with a hole is not read")
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        doubled = moment_x = moment_y = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            doubled += cross
            moment_x += (x0 + x1) * cross
            moment_y += (y0 + y1) * cross
        area += abs(doubled) / 2
        total_x += abs(doubled) / 2 * moment_x / (3 * doubled)
        total_y += abs(doubled) / 2 * moment_y / (3 * doubled)
    if area <= 0:
        raise CheckError("a unit with no gate region")
    return area, total_x / area, total_y / area


def _netlist(layout, top):
    """A flat connectivity of the whole top cell, from diffusion to met4."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {name: _region(layout, top, name) for name in CONDUCTORS if name != "sd"}
    regions["sd"] = _region(layout, top, "diff") - regions["poly"]
    for name in CONDUCTORS:
        extractor.register(regions[name], name)
    for name in CONDUCTORS:
        extractor.connect(regions[name])
    for lower, cut, upper in (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"),
                              ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                              ("met3", "via3", "met4")):
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.extract_netlist()
    return extractor, regions


def _drain_label(layout, cell):
    number, _ = LAYERS["met2"]
    labels = [shape.text for shape in cell.shapes(layout.layer(number, 5)).each()
              if shape.is_text() and shape.text.string == "d"]
    if len(labels) != 1:
        raise CheckError(f"unit {cell.name} has {len(labels)} drain labels on met2, expected one")
    return labels[0].trans.disp


def arrays(layout, top):
    """One result a cell that places units with a group property: (name, passed, line)."""
    results = []
    extractor = regions = None
    tolerance = round(GRID.value / layout.dbu)
    for index in [top.cell_index()] + list(top.called_cells()):
        cell = layout.cell(index)
        units = [instance for instance in cell.each_inst() if instance.property(GROUP_PROPERTY) is not None]
        if not units:
            continue
        unit_cells = {instance.cell_index for instance in units}
        bare = [instance for instance in cell.each_inst()
                if instance.cell_index in unit_cells and instance.property(GROUP_PROPERTY) is None]
        if bare:
            raise CheckError(f"{cell.name}: {len(bare)} references to a unit cell carry no group property")
        if extractor is None:
            extractor, regions = _netlist(layout, top)
        for placement in _placements(layout, top, cell):
            centres = {}
            drains = {}
            dummy_drains = set()
            for instance in units:
                group = _text(instance.property(GROUP_PROPERTY), f"{cell.name}: unit {instance.cell.name}")
                if group != DUMMY and not NAME.match(group):
                    raise CheckError(f"{cell.name}: group property {group!r} is not a group name")
                if instance.is_regular_array():
                    raise CheckError(f"{cell.name}: an arrayed reference with a group property is not read")
                trans = placement * instance.cplx_trans
                label = _drain_label(layout, instance.cell)
                net = extractor.probe_net(regions["met2"], trans * db.Point(label.x, label.y))
                drain = net.cluster_id if net is not None else None
                if group == DUMMY:
                    dummy_drains.add(drain)
                    continue

                # gates of the unit's diffusion under any poly of the layout, its own or a parent's
                gates = _region(layout, instance.cell, "diff").transformed(trans) & regions["poly"]
                area, x, y = _gate_centre(gates)
                total = centres.setdefault(group, [0.0, 0.0, 0.0])
                total[0] += area
                total[1] += area * x
                total[2] += area * y
                drains.setdefault(group, set()).add(drain)
            if not centres:
                raise CheckError(f"{cell.name}: units with group properties but no group other than {DUMMY}")
            results.append(_judge_array(cell.name, centres, drains, dummy_drains, tolerance, layout.dbu))
    return results


def _placements(layout, top, cell):
    """Every transformation of cell into the top cell."""
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = [cell.cell_index()]
    for element in iterator.each():
        found.append(element.trans() * element.inst_trans())
    return found


def _judge_array(name, centres, drains, dummy_drains, tolerance, dbu):
    xs = {group: x / area for group, (area, x, _) in centres.items()}
    ys = {group: y / area for group, (area, _, y) in centres.items()}
    spread_x = max(xs.values()) - min(xs.values())
    spread_y = max(ys.values()) - min(ys.values())
    problems = []
    if spread_x > tolerance + 1e-6 or spread_y > tolerance + 1e-6:
        far_x = max(xs, key=lambda group: (abs(xs[group] - sum(xs.values()) / len(xs)), group))
        problems.append(f"centroid spread {spread_x * dbu:.4f} um in x and {spread_y * dbu:.4f} um in y "
                        f"exceeds {tolerance * dbu:.3f} um (group {far_x} furthest)")
    for group, nets in sorted(drains.items()):
        if None in nets:
            problems.append(f"group {group} has a drain with no met2 under its label")
        elif len(nets) != 1:
            problems.append(f"group {group} reaches {len(nets)} drain nets")
    owners = {}
    for group, nets in sorted(drains.items()):
        if len(nets) == 1 and None not in nets:
            owners.setdefault(next(iter(nets)), []).append(group)
    for net, groups in owners.items():
        if len(groups) > 1:
            problems.append(f"groups {', '.join(groups)} share one drain net")
        if net in dummy_drains:
            problems.append(f"a dummy unit's drain is on the drain net of group {groups[0]}")
    summary = (f"array {name}: {len(centres)} groups, centroid spread {spread_x * dbu:.4f} um x "
               f"{spread_y * dbu:.4f} um")
    if problems:
        return name, False, f"{summary}: FAIL centroid: {'; '.join(problems)}"
    return name, True, f"{summary}, one drain net a group: pass"


def rings(layout, top):
    """One result a ring kind of a cell and placement, found from the ring property of its shapes."""
    results = []
    gates = None
    for index in [top.cell_index()] + list(top.called_cells()):
        cell = layout.cell(index)
        shapes = _ring_shapes(layout, cell)
        if not shapes:
            continue
        if gates is None:
            gates = _region(layout, top, "poly") & _region(layout, top, "diff")
        for number, placement in enumerate(_placements(layout, top, cell)):
            name = cell.name if number == 0 else f"{cell.name}[{number}]"
            for kind in RING_KINDS:
                if kind in shapes:
                    results.append(_judge_ring(name, kind, shapes[kind], placement, gates, layout.dbu))
    return results


def _ring_shapes(layout, cell):
    """The cell's own shapes that carry the ring property, as a region for each kind and layer."""
    for instance in cell.each_inst():
        if instance.property(RING_PROPERTY) is not None:
            raise CheckError(f"{cell.name}: a reference to {instance.cell.name} carries the ring property, "
                             f"which only tap, met1 and nwell shapes may carry")
    names = {number: name for name, number in LAYERS.items()}
    found = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        name = names.get((info.layer, info.datatype))
        for shape in cell.shapes(layer_index).each(db.Shapes.SAllWithProperties):
            value = shape.property(RING_PROPERTY)
            if value is None:
                continue
            if name not in WIDTHS:
                raise CheckError(f"{cell.name}: a shape on {name or info} carries the ring property, "
                                 f"which only tap, met1 and nwell shapes may carry")
            if not (shape.is_polygon() or shape.is_box() or shape.is_path()):
                what = f"text {shape.text_string!r}" if shape.is_text() else "shape with no area"
                raise CheckError(f"{cell.name}: a {what} on {name} carries the ring property, "
                                 f"which only a polygon, box or path may carry")
            kind = _text(value, f"{cell.name}: ring shape")
            if kind not in RING_KINDS:
                raise CheckError(f"{cell.name}: ring property {kind!r} is not one of {', '.join(RING_KINDS)}")
            if name not in RING_LAYERS[kind]:
                raise CheckError(f"{cell.name}: a {kind} ring shape on {name}, where a {kind} ring draws no loop")
            found.setdefault(kind, {layer: db.Region() for layer in WIDTHS})[name].insert(shape.polygon)
    return found


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _judge_ring(name, kind, shapes, placement, gates, dbu):
    problems = []
    figures = []
    hole = db.Region()
    for layer_name in RING_LAYERS[kind]:
        width = WIDTHS[layer_name]
        region = shapes[layer_name].transformed(placement)

        # shrinking by just under half the minimum width parts every joint narrower than that width,
        # a touch at a corner point among them, and keeps every part that is wide enough
        inset = (round(width.value / dbu) - 1) // 2
        region.min_coherence = True
        parts = list(region.sized(-inset).each())
        loops = [part for part in parts if part.holes()]
        holes = sum(part.holes() for part in loops)
        figures.append(f"{layer_name} {_plural(len(loops), 'loop')} {_plural(holes, 'hole')}")
        if not parts:
            problems.append(f"{layer_name} has no part {width.value:g} um wide ({width.name})")
        elif len(loops) != len(parts):
            problems.append(f"{layer_name} is open: {len(parts) - len(loops)} of {len(parts)} parts close no loop "
                            f"through joints at least {width.value:g} um wide ({width.name})")
        if layer_name == "tap":
            tap = region
            for part in loops:
                for index in range(part.holes()):
                    hole.insert(db.Polygon(list(part.each_point_hole(index))))
            hole = hole.sized(-inset)
    guarded = gates & db.Region(tap.bbox())
    outside = guarded - hole
    if not problems and not outside.is_empty():
        problems.append(f"{_plural(outside.count(), 'gate region')} outside the holes of the tap loops")
    summary = f"ring {name} ({kind}): {', '.join(figures)}"
    if problems:
        return name, False, f"{summary}: FAIL ring: {'; '.join(problems)}"
    return name, True, f"{summary}, {_plural(guarded.count(), 'gate region')} inside: pass"


def check(path, declared=None):
    """Lines of the check of one GDS, and whether it passed. declared maps a top cell to the
    (arrays, rings) that it must hold."""
    layout, top = read(path)
    if declared is not None and top.name not in declared:
        raise CheckError(f"{path}: top cell {top.name} has no declared counts")
    found_arrays = arrays(layout, top)
    found_rings = rings(layout, top)
    if not found_arrays and not found_rings:
        raise CheckError(f"{path}: top cell {top.name} holds no array and no guard ring, so nothing was judged")
    lines = [line for _, _, line in found_arrays + found_rings]
    passed = all(ok for _, ok, _ in found_arrays + found_rings)
    if declared is not None:
        want_arrays, want_rings = declared[top.name]
        if len(found_arrays) != want_arrays or len(found_rings) != want_rings:
            lines.append(f"cell {top.name}: declares {want_arrays} arrays and {want_rings} rings, "
                         f"found {len(found_arrays)} and {len(found_rings)}: FAIL")
            passed = False
    return top.name, lines, passed


def read_declared(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    declared = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not COUNT.match(fields[1]) or not COUNT.match(fields[2]):
            raise CheckError(f"{path}:{number}: expected 'cell arrays rings', read {line!r}")
        if fields[0] in declared:
            raise CheckError(f"{path}:{number}: cell {fields[0]} is declared twice")
        if int(fields[1]) == int(fields[2]) == 0:
            raise CheckError(f"{path}:{number}: cell {fields[0]} declares no array and no ring, "
                             f"so there is nothing to check")
        declared[fields[0]] = (int(fields[1]), int(fields[2]))
    if not declared:
        raise CheckError(f"{path}: declares no cell")
    return declared


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batten_tiles.check")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--declared", help="file of lines 'cell arrays rings', one for every GDS given")
    arguments = parser.parse_args(argv)
    try:
        declared = read_declared(arguments.declared) if arguments.declared else None
    except CheckError as error:
        print(f"{error}: FAIL")
        print("FAIL")
        return 1
    passed = True
    checked = set()
    for path in arguments.gds:
        try:
            name, lines, ok = check(path, declared)
            checked.add(name)
        except CheckError as error:
            lines, ok = [f"{error}: FAIL"], False
        except Exception as error:
            lines, ok = [f"{path}: the check stopped on {type(error).__name__}: {error}: FAIL"], False
        print("\n".join(lines))
        passed &= ok
    for name in sorted(set(declared or {}) - checked):
        print(f"cell {name}: declared but not checked: FAIL")
        passed = False
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
