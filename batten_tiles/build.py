"""Writes the GDS and SPICE view of every catalogued cell and of both blocks: python -m batten_tiles.build
[FOLDER]. A block's SPICE view is its schematic, which for the power-on reset is written apart from its
layout."""

import sys
from pathlib import Path

from batten_tiles.catalogue import components
from batten_tiles.mdac.layout import tap_mdac_cell
from batten_tiles.mdac.schematic import load_sizes, write
from batten_tiles.por import schematic as por
from batten_tiles.por.layout import tile_por_cell


def build(folder):
    folder = Path(folder)
    catalogued = components()
    cells = catalogued + [tap_mdac_cell(load_sizes()), tile_por_cell(por.load_sizes())]
    names = [component.name for component in cells]
    if len(set(names)) != len(names):
        raise SystemExit("two catalogued cells share a name")
    for component in catalogued:
        component.write_spice(folder / "spice" / f"{component.name}.spice")
    write(folder / "spice" / f"{cells[-2].name}.spice")
    por.write(folder / "spice" / f"{por.NAME}.spice")
    for component in cells:
        component.write_gds(folder / "gds" / f"{component.name}.gds")
        print(f"{component.name:52s} {component.area_um2():10.2f} um2")

    # only cells with an array or a ring are checked, since the check fails a file with neither
    declared = []
    for component in cells:
        arrays, rings = component.declared()
        if arrays or rings:
            declared.append(f"{component.name} {arrays} {rings}")
    (folder / "declared.txt").write_text("\n".join(declared) + "\n")
    (folder / "cells.txt").write_text("\n".join(names) + "\n")
    return names


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build")
