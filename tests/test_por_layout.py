from collections import Counter

from batten_tiles.por import schematic
from batten_tiles.por.layout import RUN_PITCH, fall_block, mirror_block, reset_arrays, resistor_bank, tile_por_cell
from batten_tiles.primitives.channel import edge_pins

SIZES = schematic.load_sizes()


def pins_on_the_top_edge(block):
    found = edge_pins(block)
    centres = sorted(x for _, x, _, _ in found)
    assert all(there - here >= RUN_PITCH for here, there in zip(centres, centres[1:]))
    return {net for net, _, _, _ in found}


def flat_devices(component, prefix=""):
    """(model, nets, l) of every device under a component, its instances' nets mapped to its own."""
    found = []
    for name, model, nets, w, l in component.devices:
        found.append((model, tuple(nets), l))
    for name, child, nets in component.instances:
        for model, child_nets, l in flat_devices(child):
            found.append((model, tuple(nets.get(net, f"{name}.{net}") for net in child_nets), l))
    return found


def test_every_port_of_the_bank_has_a_pin_on_its_top_edge():
    bank = resistor_bank(SIZES)
    assert pins_on_the_top_edge(bank) == set(bank.ports)
    assert set(bank.ports) == {"vdd", "vss", "reservoir", "pair_source", "reference", "mirror", "top", "tap"}


def test_the_bank_draws_the_schematic_s_bars():
    bank = resistor_bank(SIZES)
    drawn = Counter((frozenset(nets[:2]), l) for model, nets, l in flat_devices(bank)
                    if model == schematic.RESISTOR and len(set(nets)) > 1)
    written = Counter((frozenset(fields[1:3]), float(fields[5].split("=")[1]))
                      for fields in (line.split() for line in schematic.schematic(SIZES).splitlines())
                      if schematic.RESISTOR in fields)
    assert drawn == written


def test_the_fall_block_and_the_mirror_meet_the_channel():
    assert pins_on_the_top_edge(fall_block(SIZES["fall_sense"])) == {"fall", "vdd", "reservoir"}
    mirror = reset_arrays(SIZES)[-1]
    assert pins_on_the_top_edge(mirror_block(mirror)) == {"ref", "gc", "b", "vss"}


def test_the_block_labels_its_ports_on_metal():
    cell = tile_por_cell(SIZES)
    assert set(cell.pins) == set(schematic.PORTS)
    assert all(layer == "met3" for shapes in cell.pins.values() for layer, _ in shapes)
