import re
from collections import Counter

import klayout.db as db
import pytest

from batten_tiles.component import grid, microns
from batten_tiles.mdac.logic import bit_slice_cell
from batten_tiles.mdac.schematic import load_sizes
from batten_tiles.primitives.logic import logic_cell

LOGIC = load_sizes()["logic"]
CELL = bit_slice_cell(LOGIC)


# the bit as a schematic: input inverter, xor of x with s, its inverse, and the driver latch
SCHEMATIC = (
    ".subckt nfet_w0p42_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
    ".ends\n"
    ".subckt pfet_w0p42_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n"
    ".ends\n"
    ".subckt pfet_w0p84_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5\n"
    ".ends\n"
    ".subckt tap_mdac_bit x s sn gp gm vdd vss\n"
    "* input inverter\n"
    "XNX xn x vss vss nfet_w0p42_l0p5\n"
    "XPX xn x vdd vdd pfet_w0p42_l0p5\n"
    "* b = x xor s, and bn its inverse\n"
    "XN1A b x n1a vss nfet_w0p42_l0p5\n"
    "XN1B n1a s vss vss nfet_w0p42_l0p5\n"
    "XN1C b xn n1c vss nfet_w0p42_l0p5\n"
    "XN1D n1c sn vss vss nfet_w0p42_l0p5\n"
    "XP1A p1 x vdd vdd pfet_w0p42_l0p5\n"
    "XP1B p1 s vdd vdd pfet_w0p42_l0p5\n"
    "XP1C b xn p1 vdd pfet_w0p42_l0p5\n"
    "XP1D b sn p1 vdd pfet_w0p42_l0p5\n"
    "XNB bn b vss vss nfet_w0p42_l0p5\n"
    "XPB bn b vdd vdd pfet_w0p42_l0p5\n"
    "* drivers, gp = nand(b, gm) and gm = nand(bn, gp)\n"
    "XNP1 np b vss vss nfet_w0p42_l0p5\n"
    "XNP2 gp gm np vss nfet_w0p42_l0p5\n"
    "XPP1 gp b vdd vdd pfet_w0p84_l0p5\n"
    "XPP2 gp gm vdd vdd pfet_w0p84_l0p5\n"
    "XNM1 nm gp vss vss nfet_w0p42_l0p5\n"
    "XNM2 gm bn nm vss nfet_w0p42_l0p5\n"
    "XPM1 gm gp vdd vdd pfet_w0p84_l0p5\n"
    "XPM2 gm bn vdd vdd pfet_w0p84_l0p5\n"
    ".ends\n"
)


def schematic_text():
    return SCHEMATIC


def devices(text, top="tap_mdac_bit"):
    """Each device under top, one subcircuit down: (model, w, l, drain and source sorted, gate, body)."""
    blocks = {name: (ports.split(), body.splitlines())
              for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends$", text, re.M | re.S)}
    found = Counter()
    for line in blocks[top][1]:
        if not line.startswith("X"):
            continue
        fields = line.split()
        ports, body = blocks[fields[-1]]
        nets = dict(zip(ports, fields[1:-1]))
        for element in body:
            _, d, g, s, b, model, *sizes = element.split()
            sizes = dict(size.split("=") for size in sizes)
            found[(model, float(sizes["w"]), float(sizes["l"]), tuple(sorted((nets[d], nets[s]))), nets[g],
                   nets[b])] += 1
    return found


def test_devices_are_those_of_the_schematic():
    layout = devices(CELL.spice())
    assert sum(layout.values()) == 20
    assert layout == devices(schematic_text())


def test_a_swapped_gate_is_seen():
    line = next(line for line in CELL.spice().splitlines() if line.startswith("XN1A "))
    fields = line.split()
    assert fields[2] == "x"
    planted = CELL.spice().replace(line, " ".join(fields[:2] + ["xn"] + fields[3:]))
    assert devices(planted) != devices(schematic_text())


def test_every_port_is_labelled_on_its_pin_in_the_top_cell(tmp_path):
    CELL.write_gds(tmp_path / "bit.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "bit.gds"))
    top = layout.top_cell()
    assert top.name == "tap_mdac_bit"
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        pins = db.Region(top.shapes(layout.layer(info.layer, 16)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                at = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1)
                assert not pins.interacting(db.Region(at)).is_empty(), shape.text_string
                layers.setdefault(shape.text_string, set()).add(info.layer)
    assert set(layers) == set(CELL.ports)
    for port in ("x", "s", "sn", "gp", "gm"):
        assert layers[port] <= {69, 70}, port
    for port in ("vdd", "vss"):
        assert layers[port] <= {68, 69}, port


def test_size_rails_and_pins():
    assert [microns(value) for value in CELL.bbox()] == [0, 0, 16.785, 6.18]
    where = {port: (layer, [microns(value) for value in box]) for port, ((layer, box),) in CELL.pins.items()}
    assert where == {
        "vdd": ("met1", [0, 0.33, 16.785, 0.62]),
        "vss": ("met1", [0, 4.295, 16.785, 4.585]),
        "x": ("met3", [0.36, 5.38, 0.74, 6.18]),
        "s": ("met3", [1.98, 5.38, 2.36, 6.18]),
        "sn": ("met3", [5.22, 5.38, 5.6, 6.18]),
        "gp": ("met3", [11.18, 5.38, 11.56, 6.18]),
        "gm": ("met3", [14.42, 5.38, 14.8, 6.18]),
    }


# an inverter, a transmission gate whose sources the channel joins, a capacitor on each rail and a
# gate tied to vdd, every port pinned from the channel or its rail
CHANNEL_COLUMNS = [
    (("XNA", "n", "y", "a", "vss"), ("XPA", "p", "y", "a", "vdd")),
    (("XNT", "n", "z", "y", "x"), ("XPT", "p", "z", "yn", "x")),
    (("XNC", "c", "vss", "z", "vss"), ("XPC", "c", "vdd", "y", "vdd")),
    (("XNV", "n", "x", "vdd", "vss"), None),
]
CHANNEL_PORTS = ["a", "y", "yn", "z", "x", "vdd", "vss"]
CHANNEL_SIZES = {"n": {"w": 0.42, "l": 0.5}, "p": {"w": 0.42, "l": 0.5}, "c": {"w": 2.0, "l": 6.0}}


def test_every_port_can_be_pinned_from_the_channel():
    cell = logic_cell("channel", CHANNEL_PORTS, CHANNEL_COLUMNS, dict.fromkeys(CHANNEL_PORTS), CHANNEL_SIZES)
    top = cell.bbox()[3]
    tops = {}
    for port in CHANNEL_PORTS:
        (box,) = [box for layer, box in cell.pins[port] if layer == "met3"]
        assert box[3] == top and box[2] - box[0] == grid(0.38) and box[3] - box[1] == grid(0.8)
        tops[port] = box
    for port in ("vdd", "vss"):
        assert [layer for layer, _ in cell.pins[port]] == ["met3", "met1"]
    edges = sorted(tops.values())
    assert all(right[0] - left[2] >= grid(0.3) for left, right in zip(edges, edges[1:]))
    assert "XNV x vdd vss vss" in cell.spice()
    assert "XPC vdd y vdd vdd" in cell.spice()


def test_pins_that_do_not_fit_are_refused():
    ports = ["a", "y", "vdd", "vss"]
    with pytest.raises(ValueError, match=re.escape("m3.2, met3 spacing 0.3 um")):
        logic_cell("crowded", ports, CHANNEL_COLUMNS[:1], dict.fromkeys(ports), CHANNEL_SIZES)
