import re

import klayout.db as db
import pytest

from batten_tiles.component import microns
from batten_tiles.primitives.logic import logic_cell
from batten_tiles.tile.latches import SIZES, load_sizes, register_bit_cell, sign_latch_cell

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LATCH = sign_latch_cell()
REGISTER = register_bit_cell()

# name, drain, gate, source, body, model, w, l
LATCH_NETLIST = f"""
* load and data inverters
XNL load_n load vss vss {NFET} 0.42 0.5
XPL load_n load vdd vdd {PFET} 0.42 0.5
XND dn d vss vss {NFET} 0.42 0.5
XPD dn d vdd vdd {PFET} 0.42 0.5
* m from dn while load is high, from qn while it is low
XNT1 m load dn vss {NFET} 0.42 0.5
XPT1 m load_n dn vdd {PFET} 0.42 0.5
XNT2 qn load_n m vss {NFET} 0.42 0.5
XPT2 qn load m vdd {PFET} 0.42 0.5
* q = nor(m, rst)
XNR1 q m vss vss {NFET} 0.42 0.5
XNR2 q rst vss vss {NFET} 0.42 0.5
XPR1 x rst vdd vdd {PFET} 0.84 0.5
XPR2 q m x vdd {PFET} 0.84 0.5
* qn = not q, switching low
XNQN qn q vss vss {NFET} 0.84 0.5
XPQN qn q vdd vdd {PFET} 0.42 2
"""

REGISTER_NETLIST = f"""
* stage 1
XP1 n1 d vdd vdd {PFET} 0.42 0.5
XP2 a clk n1 vdd {PFET} 0.42 0.5
XN1 a d vss vss {NFET} 0.42 0.5
* stage 2
XP3 b clk vdd vdd {PFET} 0.42 0.5
XN2 b a n2 vss {NFET} 0.42 0.5
XN3 n2 clk vss vss {NFET} 0.42 0.5
* stage 3 with its reset
XP4 qb b vdd vdd {PFET} 0.42 0.5
XN4 qb clk n3 vss {NFET} 0.42 0.5
XN5 n3 b n4 vss {NFET} 0.42 0.5
XN6 n4 rst_n vss vss {NFET} 0.42 0.5
XP5 qb rst_n vdd vdd {PFET} 0.42 0.5
* output and keeper
XNQ q qb vss vss {NFET} 0.42 0.5
XPQ q qb vdd vdd {PFET} 0.42 0.5
XNK qb q vss vss {NFET} 0.42 4
XPK qb q vdd vdd {PFET} 0.42 4
"""


def expected(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, d, g, s, b, model, w, l = line.split()
            found[name] = (model, (d, g, s, b), float(w), float(l))
    return found


def devices(text, top):
    """Every device under top, one subcircuit down, by the instance name in top."""
    blocks = {name: (ports.split(), body.splitlines())
              for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends$", text, re.M | re.S)}
    found = {}
    for line in blocks[top][1]:
        fields = line.split()
        ports, body = blocks[fields[-1]]
        nets = dict(zip(ports, fields[1:-1]))
        (element,) = body
        _, d, g, s, b, model, *sizes = element.split()
        sizes = dict(size.split("=") for size in sizes)
        found[fields[0]] = (model, (nets[d], nets[g], nets[s], nets[b]), float(sizes["w"]), float(sizes["l"]))
    return found


def test_latch_netlist():
    assert devices(LATCH.spice(), "tile_sign_latch") == expected(LATCH_NETLIST)


def test_register_netlist():
    assert devices(REGISTER.spice(), "tile_register_bit") == expected(REGISTER_NETLIST)


def test_a_moved_gate_is_seen():
    planted = LATCH.spice().replace("XNR2 q rst vss vss", "XNR2 q m vss vss")
    assert planted != LATCH.spice()
    assert devices(planted, "tile_sign_latch") != expected(LATCH_NETLIST)


@pytest.mark.parametrize("cell, signals", [
    (LATCH, ["d", "load", "rst", "q", "qn"]),
    (REGISTER, ["d", "clk", "rst_n", "q"]),
])
def test_ports_and_pins(cell, signals):
    assert cell.ports == signals + ["vdd", "vss"]
    x0, _, x1, top = cell.bbox()
    for port in signals:
        ((layer, box),) = cell.pins[port]
        assert layer == "met3" and box[3] == top, port
    for port in ("vdd", "vss"):
        ((layer, box),) = cell.pins[port]
        assert (layer, box[0], box[2]) == ("met1", x0, x1), port


@pytest.mark.parametrize("cell", [LATCH, REGISTER], ids=lambda cell: cell.name)
def test_every_port_is_labelled_on_its_pin_in_the_top_cell(cell, tmp_path):
    cell.write_gds(tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    top = layout.top_cell()
    assert top.name == cell.name
    labelled = {}
    for metal in (68, 70):
        pins = db.Region(top.shapes(layout.layer(metal, 16)))
        for shape in top.shapes(layout.layer(metal, 5)).each():
            point = shape.text.trans.disp
            assert not pins.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), shape.text_string
            labelled[shape.text_string] = metal
    assert labelled == {port: 68 if port in ("vdd", "vss") else 70 for port in cell.ports}


def test_register_leaves_one_pfet_place_empty():
    assert sum(name.startswith("XN") for name in devices(REGISTER.spice(), "tile_register_bit")) == 8
    assert sum(name.startswith("XP") for name in devices(REGISTER.spice(), "tile_register_bit")) == 7


def test_sizes():
    assert [microns(value) for value in LATCH.bbox()] == [0, 0, 13.375, 6.175]
    assert [microns(value) for value in REGISTER.bbox()] == [0, 0, 16.995, 5.38]


@pytest.mark.parametrize("entry, says", [
    ("qn_pfet = {w = 0.3, l = 2.0}", "below 0.42 um"),
    ("qn_pfet = {w = 0.423, l = 2.0}", "off the 0.005 um grid"),
    ("qn_pfet = {w = 0.42}", "must be {w, l}"),
    ('qn_pfet = {w = "0.42", l = 2.0}', "not a length"),
    ("qn_pfet = {w = 0.42, l = 0.35}", "below 0.5 um"),
    ("qn_pfet = 0.42", "must be {w, l}"),
])
def test_a_garbled_size_is_refused(entry, says, tmp_path):
    text = re.sub(r"^qn_pfet = .*$", entry, SIZES.read_text(), flags=re.M)
    assert entry in text
    path = tmp_path / "latches.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(says)):
        load_sizes(path)


def test_a_size_table_must_be_there(tmp_path):
    path = tmp_path / "latches.toml"
    path.write_text(SIZES.read_text().replace("[register_bit]", "[register]"))
    with pytest.raises(ValueError, match="no \\[register_bit\\] table"):
        load_sizes(path)


def test_an_empty_column_is_refused():
    with pytest.raises(ValueError, match="one of them None at most"):
        logic_cell("empty", ["vdd", "vss"], [(None, None)], {}, load_sizes()["register_bit"])
