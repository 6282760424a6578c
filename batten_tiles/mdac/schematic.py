"""Schematic of the tap multiplier: python -m batten_tiles.mdac.schematic [FILE]. It is the subcircuit
that the layout's generator writes from the sizes, so the layout and the schematic are one
description, and LVS holds the drawing to it."""

import sys
import tomllib
from pathlib import Path

from batten_tiles.mdac.sizing import SIZES

NAME = "tap_mdac"


def load_sizes(path=SIZES):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the sizes {path}: {error}") from None
    for table, keys in (("unit", ("w", "l", "lc")), ("switch", ["l"] + [f"bit{bit}" for bit in range(7)]),
                        ("logic", ("xor_nfet", "xor_pfet", "driver_nfet", "driver_pfet"))):
        missing = [key for key in keys if key not in sizes.get(table, {})]
        if missing:
            raise ValueError(f"{path}: [{table}] has no {', '.join(missing)}")
    return sizes


def schematic(sizes):
    """The tap_mdac subcircuit and every subcircuit below it, as SPICE text."""
    from batten_tiles.mdac.layout import tap_mdac_cell
    return tap_mdac_cell(sizes).spice()


def write(path, sizes_path=SIZES):
    text = f"* {NAME}, written by batten_tiles.mdac.schematic from {Path(sizes_path).name}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + schematic(load_sizes(sizes_path)))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else f"build/spice/{NAME}.spice")
