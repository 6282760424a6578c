"""Writes the GDS and SPICE view of every catalogued cell, and the multiplier's schematic:
python -m batten_tiles.build [FOLDER]."""

import sys
from pathlib import Path

from batten_tiles.catalogue import components
from batten_tiles.mdac import schematic


def build(folder):
    folder = Path(folder)
    cells = components()
    names = [component.name for component in cells]
    if len(set(names)) != len(names):
        raise SystemExit("two catalogued cells share a name")
    for component in cells:
        component.write_gds(folder / "gds" / f"{component.name}.gds")
        component.write_spice(folder / "spice" / f"{component.name}.spice")
        print(f"{component.name:44s} {component.area_um2():10.2f} um2")
    declared = [f"{component.name} {' '.join(map(str, component.declared()))}" for component in cells]
    (folder / "declared.txt").write_text("\n".join(declared) + "\n")
    schematic.write(folder / "spice" / f"{schematic.NAME}.spice")
    (folder / "cells.txt").write_text("\n".join(names) + "\n")
    return names


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build")
