"""Schematic of the tap multiplier, written from the sizes file: python -m batten_tiles.mdac.schematic [FILE]"""

import sys
import tomllib
from pathlib import Path

from batten_tiles.mdac.layout import SEGMENTS, segment
from batten_tiles.mdac.sizing import SIZES
from batten_tiles.primitives import diff_pair, mos

NAME = "tap_mdac"
PORTS = [f"x{bit}" for bit in range(7)] + ["s", "iw1", "iw2", "ip", "im", "vdd", "vss"]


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


class Netlist:
    """Subcircuits by name, each once, in the order first needed."""

    def __init__(self):
        self.definitions = {}

    def use(self, component):
        for name, text in component.definitions().items():
            self.definitions.setdefault(name, text)
        return component.name

    def add(self, name, ports, lines):
        self.definitions[name] = "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends"]) + "\n"
        return name

    def text(self):
        return "\n".join(self.definitions.values())


def _device(netlist, kind, size, name, drain, gate, source, body):
    cell = netlist.use(mos(kind=kind, w=size["w"], l=size["l"]))
    return f"{name} {drain} {gate} {source} {body} {cell}"


def _xor(netlist, logic, output, s, sn, index):
    """output = x XOR s from x, xn, s and sn: low through x.s or xn.sn, high through (x | s) then
    (xn | sn) in pfets. Given sn for s and s for sn, it is the XNOR."""
    n, p = logic["xor_nfet"], logic["xor_pfet"]
    low, high = f"n{index}", f"p{index}"
    return [
        _device(netlist, "nfet", n, f"XN{index}A", output, "x", f"{low}a", "vss"),
        _device(netlist, "nfet", n, f"XN{index}B", f"{low}a", s, "vss", "vss"),
        _device(netlist, "nfet", n, f"XN{index}C", output, "xn", f"{low}c", "vss"),
        _device(netlist, "nfet", n, f"XN{index}D", f"{low}c", sn, "vss", "vss"),
        _device(netlist, "pfet", p, f"XP{index}A", high, "x", "vdd", "vdd"),
        _device(netlist, "pfet", p, f"XP{index}B", high, s, "vdd", "vdd"),
        _device(netlist, "pfet", p, f"XP{index}C", output, "xn", high, "vdd"),
        _device(netlist, "pfet", p, f"XP{index}D", output, sn, high, "vdd"),
    ]


def bit_slice(netlist, logic):
    """x XOR s and its complement, each buffered by a driver: gp turns on the switch to ip when
    x XOR s = 0, gm the one to im when it is 1."""
    n, p = logic["xor_nfet"], logic["xor_pfet"]
    lines = [
        "* input inverter",
        _device(netlist, "nfet", n, "XNX", "xn", "x", "vss", "vss"),
        _device(netlist, "pfet", p, "XPX", "xn", "x", "vdd", "vdd"),
        "* xor and xnor",
        *_xor(netlist, logic, "b", "s", "sn", 1),
        *_xor(netlist, logic, "bn", "sn", "s", 2),
        "* drivers",
        _device(netlist, "nfet", logic["driver_nfet"], "XND1", "gp", "b", "vss", "vss"),
        _device(netlist, "pfet", logic["driver_pfet"], "XPD1", "gp", "b", "vdd", "vdd"),
        _device(netlist, "nfet", logic["driver_nfet"], "XND2", "gm", "bn", "vss", "vss"),
        _device(netlist, "pfet", logic["driver_pfet"], "XPD2", "gm", "bn", "vdd", "vdd"),
    ]
    return netlist.add(f"{NAME}_bit", ["x", "s", "sn", "gp", "gm", "vdd", "vss"], lines)


def schematic(sizes):
    """The tap_mdac subcircuit and every subcircuit below it, as SPICE text."""
    unit, switch, logic = sizes["unit"], sizes["switch"], sizes["logic"]
    netlist = Netlist()
    lines = []

    # segment mirrors, each with its cascode bias
    for index, specification in SEGMENTS.items():
        cell = netlist.use(segment(index, unit))
        nets = " ".join(f"t{bit}" for bit in specification.bits)
        lines.append(f"XSEG{index} iw{index} {nets} vss {cell}")

    # sign logic and steering pairs
    slice_name = bit_slice(netlist, logic)
    sign = logic["xor_nfet"], logic["xor_pfet"]
    lines.append(_device(netlist, "nfet", sign[0], "XSN", "sn", "s", "vss", "vss"))
    lines.append(_device(netlist, "pfet", sign[1], "XSP", "sn", "s", "vdd", "vdd"))
    for bit in range(7):
        lines.append(f"XBIT{bit} x{bit} s sn gp{bit} gm{bit} vdd vss {slice_name}")
        size = switch[f"bit{bit}"]
        pair = netlist.use(diff_pair(kind="nfet", w=size["w"], l=switch["l"], nf=size["nf"]))
        lines.append(f"XPAIR{bit} ip im gp{bit} gm{bit} t{bit} vss {pair}")

    netlist.add(NAME, PORTS, lines)
    return netlist.text()


def write(path, sizes_path=SIZES):
    text = f"* {NAME}, written by batten_tiles.mdac.schematic from {Path(sizes_path).name}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + schematic(load_sizes(sizes_path)))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else f"build/spice/{NAME}.spice")
