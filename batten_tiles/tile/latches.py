"""The tile's sign latch and its clocked register bit, drawn by the logic column generator."""

import tomllib
from pathlib import Path

from batten_tiles.primitives.logic import logic_cell
from batten_tiles.primitives.mos import mos_devices

SIZES = Path(__file__).with_name("latches.toml")

LATCH_NAME = "tile_sign_latch"
LATCH_PORTS = ["d", "load", "rst", "q", "qn", "vdd", "vss"]

# m takes dn while load is high and qn while it is low, and q = nor(m, rst), so rst clears q through
# one nfet whatever load does. qn is a node of the loop, so a capacitor on it sets the power-up state
LATCH_COLUMNS = [
    (("XNL", "nfet", "load_n", "load", "vss"), ("XPL", "pfet", "load_n", "load", "vdd")),
    (("XND", "nfet", "dn", "d", "vss"), ("XPD", "pfet", "dn", "d", "vdd")),
    (("XNT1", "nfet", "m", "load", "dn"), ("XPT1", "pfet", "m", "load_n", "dn")),
    (("XNT2", "nfet", "qn", "load_n", "m"), ("XPT2", "pfet", "qn", "load", "m")),
    (("XNQN", "qn_nfet", "qn", "q", "vss"), ("XPQN", "qn_pfet", "qn", "q", "vdd")),
    (("XNR1", "nfet", "q", "m", "vss"), ("XPR1", "nor_pfet", "x", "rst", "vdd")),
    (("XNR2", "nfet", "q", "rst", "vss"), ("XPR2", "nor_pfet", "q", "m", "x")),
]
LATCH_PINS = {"load": "XNL", "d": "XND", "qn": "XNQN", "q": "XNR2", "rst": "XNR2"}

REGISTER_NAME = "tile_register_bit"
REGISTER_PORTS = ["d", "clk", "rst_n", "q", "vdd", "vss"]

# true single-phase clocking. While clk is low a = not d and b is precharged high, and once clk rises
# b = not a and qb = not b. The keeper holds qb while clk idles low
REGISTER_COLUMNS = [
    (("XN1", "nfet", "a", "d", "vss"), ("XP1", "pfet", "n1", "d", "vdd")),
    (("XN3", "nfet", "n2", "clk", "vss"), ("XP2", "pfet", "a", "clk", "n1")),
    (("XN2", "nfet", "b", "a", "n2"), ("XP3", "pfet", "b", "clk", "vdd")),
    (("XN6", "nfet", "n4", "rst_n", "vss"), ("XP5", "pfet", "qb", "rst_n", "vdd")),
    (("XN5", "nfet", "n3", "b", "n4"), ("XP4", "pfet", "qb", "b", "vdd")),
    (("XN4", "nfet", "qb", "clk", "n3"), None),
    (("XNQ", "nfet", "q", "qb", "vss"), ("XPQ", "pfet", "q", "qb", "vdd")),
    (("XNK", "keeper_nfet", "qb", "q", "vss"), ("XPK", "keeper_pfet", "qb", "q", "vdd")),
]
REGISTER_PINS = {"d": "XN1", "clk": "XN3", "rst_n": "XN6", "q": "XNQ"}


def load_sizes(path=SIZES):
    """Both cells' sizes, each a table of named {w, l} entries; anything the devices cannot be is refused."""
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the sizes {path}: {error}") from None
    for table, columns in (("sign_latch", LATCH_COLUMNS), ("register_bit", REGISTER_COLUMNS)):
        entries = sizes.get(table)
        if not isinstance(entries, dict):
            raise ValueError(f"{path}: no [{table}] table")
        for column in columns:
            for kind, device in zip(("nfet", "pfet"), column):
                if device is None:
                    continue
                entry = entries.get(device[1])
                if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
                    raise ValueError(f"{path}: [{table}] {device[1]} must be {{w, l}}, not {entry!r}")
                try:
                    mos_devices(kind, entry["w"], entry["l"])
                except ValueError as error:
                    raise ValueError(f"{path}: [{table}] {device[1]}: {error}") from None
    return sizes


def sign_latch_cell(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    return logic_cell(LATCH_NAME, LATCH_PORTS, LATCH_COLUMNS, LATCH_PINS, sizes["sign_latch"])


def register_bit_cell(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    return logic_cell(REGISTER_NAME, REGISTER_PORTS, REGISTER_COLUMNS, REGISTER_PINS, sizes["register_bit"])
