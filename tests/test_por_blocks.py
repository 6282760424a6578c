import re

import pytest

from batten_tiles.component import grid
from batten_tiles.por.blocks import bias_cell, logic_block_cell
from batten_tiles.por.schematic import PORTS, SIZES, load_sizes, schematic

SCHEMATIC = schematic(load_sizes())
CELLS = [bias_cell(load_sizes()), logic_block_cell(load_sizes())]

# drawn in the matched arrays, or XFALL in its own n-well on the reservoir
ELSEWHERE = re.compile(r"XPAIR\d|XMIRROR_|XINPUT_[PM]$|XLOAD_[PM]$|XFALL$")


def elements(text):
    """Each element of the schematic by name: (nets, model, sizes)."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (nets, fields[len(nets) + 1], {key: float(value) for key, value in sizes.items()})
    return found


def schematic_devices():
    """The schematic's MOS left to the two cells: (model, drain and source, gate, body, w, l)."""
    return {name: (model, tuple(sorted((nets[0], nets[2]))), nets[1], nets[3], sizes["w"], sizes["l"])
            for name, (nets, model, sizes) in elements(SCHEMATIC).items() if "w" in sizes and not ELSEWHERE.match(name)}


def cell_devices(cell):
    """The cell's devices one subcircuit down, with the cell's nets, as schematic_devices gives them."""
    blocks = {name: (ports.split(), body.splitlines())
              for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends$", cell.spice(),
                                                  re.M | re.S)}
    found = {}
    for line in blocks[cell.name][1]:
        fields = line.split()
        ports, body = blocks[fields[-1]]
        nets = dict(zip(ports, fields[1:-1]))
        (element,) = body
        _, d, g, s, b, model, *sizes = element.split()
        sizes = {key: float(value) for key, value in (size.split("=") for size in sizes)}
        found[fields[0]] = (model, tuple(sorted((nets[d], nets[s]))), nets[g], nets[b], sizes["w"], sizes["l"])
    return found


def test_the_cells_hold_the_schematics_devices_once():
    drawn = [cell_devices(cell) for cell in CELLS]
    assert not set(drawn[0]) & set(drawn[1])
    assert drawn[0] | drawn[1] == schematic_devices()


def test_only_the_arrays_and_xfall_are_left_out():
    mos = {name for name, (_, _, sizes) in elements(SCHEMATIC).items() if "w" in sizes}
    left = mos - set(cell_devices(CELLS[0])) - set(cell_devices(CELLS[1]))
    assert left == {name for name in mos if ELSEWHERE.match(name)}
    assert {"XPAIR1", "XPAIR2_1", "XMIRROR_A1_1", "XINPUT_P", "XINPUT_M", "XLOAD_P", "XLOAD_M", "XFALL"} < left


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_ports_are_the_nets_that_leave(cell):
    inside = cell_devices(cell)
    nets = {net for _, pair, gate, body, _, _ in inside.values() for net in (*pair, gate, body)}
    outside = {net for name, (nodes, _, _) in elements(SCHEMATIC).items() if name not in inside for net in nodes}
    assert set(cell.ports) == {net for net in nets if net in outside or net in PORTS} | {"vdd", "vss"}


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_port_has_a_met3_pin_at_the_top_edge(cell):
    x0, _, x1, top = cell.bbox()
    pins = {}
    for port in cell.ports:
        (box,) = [box for layer, box in cell.pins[port] if layer == "met3" and box[3] == top]
        assert box[2] - box[0] >= grid(0.38) and box[3] - box[1] >= grid(0.8), port
        assert x0 <= box[0] and box[2] <= x1, port
        pins[port] = box
    edges = sorted(pins.values())
    for left, right in zip(edges, edges[1:]):
        assert right[0] + right[2] - left[0] - left[2] >= 2 * grid(0.68)
        assert right[0] - left[2] >= grid(0.3)


def test_sizes_are_read_when_the_cells_are_built(tmp_path):
    text = re.sub(r"(\[hold\]\nw = )\S+", r"\g<1>3", SIZES.read_text())
    text = re.sub(r"(\[fall_sink\]\nw = \S+\nl = )\S+", r"\g<1>12", text)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    sizes = load_sizes(path)
    bias, logic = cell_devices(bias_cell(sizes)), cell_devices(logic_block_cell(sizes))
    assert logic["XHOLD_READY"][4:] == (3.0, 2.0)
    assert bias["XFALL_SINK1"][4:] == (0.42, 12.0)
    assert bias["XFALL_SINK1"][2] == "vdd"
