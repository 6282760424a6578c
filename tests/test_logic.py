import re
from collections import Counter

import klayout.db as db
from batten_tiles.component import microns
from batten_tiles.mdac.logic import bit_slice_cell
from batten_tiles.mdac.schematic import load_sizes

LOGIC = load_sizes()["logic"]
CELL = bit_slice_cell(LOGIC)


# the bit as a schematic: input inverter, xor and xnor of x with s, and the driver latch
SCHEMATIC = (
    ".subckt nfet_w0p42_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
    ".ends\n"
    ".subckt pfet_w0p84_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5\n"
    ".ends\n"
    ".subckt nfet_w0p84_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5\n"
    ".ends\n"
    ".subckt pfet_w2_l0p5 d g s b\n"
    "XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\n"
    ".ends\n"
    ".subckt tap_mdac_bit x s sn gp gm vdd vss\n"
    "* input inverter\n"
    "XNX xn x vss vss nfet_w0p42_l0p5\n"
    "XPX xn x vdd vdd pfet_w0p84_l0p5\n"
    "* xor and xnor\n"
    "XN1A b x n1a vss nfet_w0p42_l0p5\n"
    "XN1B n1a s vss vss nfet_w0p42_l0p5\n"
    "XN1C b xn n1c vss nfet_w0p42_l0p5\n"
    "XN1D n1c sn vss vss nfet_w0p42_l0p5\n"
    "XP1A p1 x vdd vdd pfet_w0p84_l0p5\n"
    "XP1B p1 s vdd vdd pfet_w0p84_l0p5\n"
    "XP1C b xn p1 vdd pfet_w0p84_l0p5\n"
    "XP1D b sn p1 vdd pfet_w0p84_l0p5\n"
    "XN2A bn x n2a vss nfet_w0p42_l0p5\n"
    "XN2B n2a sn vss vss nfet_w0p42_l0p5\n"
    "XN2C bn xn n2c vss nfet_w0p42_l0p5\n"
    "XN2D n2c s vss vss nfet_w0p42_l0p5\n"
    "XP2A p2 x vdd vdd pfet_w0p84_l0p5\n"
    "XP2B p2 sn vdd vdd pfet_w0p84_l0p5\n"
    "XP2C bn xn p2 vdd pfet_w0p84_l0p5\n"
    "XP2D bn s p2 vdd pfet_w0p84_l0p5\n"
    "* drivers, gp = nand(b, gm) and gm = nand(bn, gp)\n"
    "XNP1 gp b np vss nfet_w0p84_l0p5\n"
    "XNP2 np gm vss vss nfet_w0p84_l0p5\n"
    "XPP1 gp b vdd vdd pfet_w2_l0p5\n"
    "XPP2 gp gm vdd vdd pfet_w2_l0p5\n"
    "XNM1 nm bn vss vss nfet_w0p84_l0p5\n"
    "XNM2 gm gp nm vss nfet_w0p84_l0p5\n"
    "XPM1 gm bn vdd vdd pfet_w2_l0p5\n"
    "XPM2 gm gp vdd vdd pfet_w2_l0p5\n"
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
    assert sum(layout.values()) == 26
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
    assert [microns(value) for value in CELL.bbox()] == [0, 0, 21.645, 8.175]
    where = {port: (layer, [microns(value) for value in box]) for port, ((layer, box),) in CELL.pins.items()}
    assert where == {
        "vdd": ("met1", [0, 0.33, 21.645, 0.62]),
        "vss": ("met1", [0, 5.915, 21.645, 6.205]),
        "gp": ("met3", [3.08, 7.375, 3.46, 8.175]),
        "sn": ("met3", [6.89, 7.375, 7.27, 8.175]),
        "x": ("met3", [10.13, 7.375, 10.51, 8.175]),
        "s": ("met3", [14.99, 7.375, 15.37, 8.175]),
        "gm": ("met3", [20.95, 7.375, 21.33, 8.175]),
    }
