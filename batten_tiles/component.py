"""Component: a gdstk cell with its pins, its SPICE subcircuit and its device groups."""

import math
from pathlib import Path

import gdstk

from batten_tiles import layers
from batten_tiles.rules import GRID

# gds property attributes: the group of a placed unit, the kind of a guard ring's shapes
GROUP_PROPERTY = 1
RING_PROPERTY = 2


def grid(value, what="value"):
    """A length in um as an integer count of grid steps; off-grid values are refused."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{what} = {value!r} is not a length in um")
    steps = round(value / GRID.value)
    if abs(steps * GRID.value - value) > 1e-9:
        raise ValueError(f"{what} = {value:g} um is off the {GRID.value:g} um grid ({GRID.name})")
    return steps


def centred(x, y, width, height=None):
    """The box of the given size, in grid steps, centred on (x, y)."""
    height = width if height is None else height
    return x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height


def microns(steps):
    """Grid steps back to um, for netlists and messages."""
    return round(steps * GRID.value, 6)


def number(value):
    """A value in um as SPICE writes it, without trailing zeros."""
    return f"{value:.6g}"


def name_part(value):
    """A length for a cell name: 0.42 becomes 0p42."""
    return number(value).replace(".", "p")


class Component:
    def __init__(self, name, ports):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.ports = list(ports)
        self.pins = {}
        self.devices = []
        self.instances = []
        self.groups = {}
        self.children = []
        self.arrays = 0
        self.rings = 0

    def rect(self, layer_name, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not isinstance(value, int):
                raise TypeError(f"{self.name}: coordinate {value!r} on {layer_name} is not a grid integer")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle on {layer_name}: {(x0, y0, x1, y1)}")
        number_, datatype = layers.layer(layer_name)
        rectangle = gdstk.rectangle((x0, y0), (x1, y1), layer=number_, datatype=datatype)
        self.cell.add(rectangle)
        return rectangle

    def pin(self, name, layer_name, x0, y0, x1, y1):
        if name not in self.ports:
            raise ValueError(f"{self.name}: pin {name} is not a port")
        self.rect(layer_name, x0, y0, x1, y1)
        number_, datatype = layers.pin_layer(layer_name)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number_, datatype=datatype))
        number_, texttype = layers.label_layer(layer_name)
        self.cell.add(gdstk.Label(name, ((x0 + x1) // 2, (y0 + y1) // 2), layer=number_, texttype=texttype))
        self.pins.setdefault(name, []).append((layer_name, (x0, y0, x1, y1)))

    def device(self, name, model, nets, w, l):
        self.devices.append((name, model, tuple(nets), w, l))

    def reference(self, child, x, y, group=None, mirrored=False, turns=0):
        """Draws child at (x, y) without a netlist instance; group is stored as a gds property. A mirrored
        child is drawn upside down, reflected about its own x axis, and turns rotates it by quarter turns
        counterclockwise about its origin."""
        reference = gdstk.Reference(child.cell, (x, y), rotation=turns * math.pi / 2, x_reflection=mirrored)
        if group is not None:
            reference.set_gds_property(GROUP_PROPERTY, group)
        self.cell.add(reference)
        self.children.append(child)
        return reference

    def place(self, child, x, y, nets, name=None, group=None, labels=True, mirrored=False, turns=0):
        """Places child at (x, y); nets maps each of its ports to a net here. With labels, its pins
        are labelled again in this cell under their net names, since only top-cell labels count."""
        missing = [port for port in child.ports if port not in nets]
        if missing:
            raise ValueError(f"{self.name}: ports of {child.name} left unconnected: {' '.join(missing)}")
        if (mirrored or turns) and labels:
            raise ValueError(f"{self.name}: the pins of a mirrored or turned {child.name} are not labelled again")
        self.reference(child, x, y, group, mirrored, turns)
        self.instances.append((name or f"X{len(self.instances) + 1}", child, dict(nets)))
        if not labels:
            return
        for port, shapes in child.pins.items():
            for layer_name, (x0, y0, x1, y1) in shapes:
                if nets[port] in self.ports:
                    self.pin(nets[port], layer_name, x0 + x, y0 + y, x1 + x, y1 + y)

    def boxes(self, layer_name):
        """Bounding boxes of this cell's own shapes on a drawn layer, in grid steps."""
        number_, datatype = layers.layer(layer_name)
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) == (number_, datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                yield round(x0), round(y0), round(x1), round(y1)

    def declared(self):
        """(arrays, rings) drawn in this cell and below it, for the layout check."""
        arrays, rings = self.arrays, self.rings
        for child in self.children:
            child_arrays, child_rings = child.declared()
            arrays, rings = arrays + child_arrays, rings + child_rings
        return arrays, rings

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return round(x0), round(y0), round(x1), round(y1)

    def boundary(self):
        self.rect("boundary", *self.bbox())

    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return microns(x1 - x0) * microns(y1 - y0)

    def subcircuit(self):
        missing = [port for port in self.ports if port not in self.pins]
        if missing:
            raise ValueError(f"{self.name}: ports without a pin: {' '.join(missing)}")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, model, nets, w, l in self.devices:
            size = f"l={number(l)}" if w is None else f"w={number(w)} l={number(l)}"
            lines.append(f"{name} {' '.join(nets)} {model} {size}")
        for name, child, nets in self.instances:
            lines.append(f"{name} {' '.join(nets[port] for port in child.ports)} {child.name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def definitions(self, found=None):
        """Every subcircuit this one needs, its own last, each once."""
        found = {} if found is None else found
        for _, child, _ in self.instances:
            if child.name not in found:
                child.definitions(found)
        found[self.name] = self.subcircuit()
        return found

    @property
    def netlist(self):
        return self.spice()

    def spice(self):
        return "\n".join(self.definitions().values())

    def write_gds(self, path):
        library = gdstk.Library(unit=GRID.value * 1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))

    def write_spice(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(f"* {self.name}, written by batten_tiles from its parameters\n" + self.spice())
