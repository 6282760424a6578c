"""Layout of the power-on reset, drawn from the same sizes as its schematic: the resistor bank, the
matched arrays and the fall detector below one channel of tracks, and the bias and logic columns above
it."""

from batten_tiles.component import Component, centred, grid
from batten_tiles.primitives import current_mirror, mos, resistor, unit_array
from batten_tiles.primitives.channel import Channel
from batten_tiles.primitives.mirror import PAD, TRACK, VIA2
from batten_tiles.primitives.mos import M1_SPACE, VIA
from batten_tiles.por.blocks import bias_cell, logic_block_cell
from batten_tiles.por.schematic import NAME, PORTS, bars, resistor_strings

RESISTOR_WIDTH = 0.35
PIN_LENGTH = grid(0.8, "pin length")

# met3 runs from a string's terminals to its top edge clear the string's own met1 by this much
RISE = grid(0.5, "rise above the string")
BODY_REACH = grid(1.0, "body strip reach")

# the bank's strings, each set this much further right than the one below so that their ends lie apart,
# and the pitch of the runs up from their terminals
STAGGER = grid(4.0, "string stagger")
STRING_SPACE = grid(1.0, "string space")
RUN_PITCH = TRACK + grid(0.3, "m3.2")
LANDING = VIA // 2 + grid(0.055, "via.4a")


def _run(block, net, x, y, top, layer="met1"):
    """A terminal's met1 or met2 at (x, y) up to met3, and met3 from there to top, pinned at its end."""
    if layer == "met1":
        block.rect("via", *centred(x, y, VIA))
        block.rect("met1", *centred(x, y, PAD))
    block.rect("met2", *centred(x, y, TRACK))
    block.rect("via2", *centred(x, y, VIA2))
    block.rect("met3", x - TRACK // 2, y - TRACK // 2, x - TRACK // 2 + TRACK, top - PIN_LENGTH)
    block.pin(net, "met3", x - TRACK // 2, top - PIN_LENGTH, x - TRACK // 2 + TRACK, top)


def _centre(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) // 2, (y0 + y1) // 2


def turned(box, x, y):
    """A child's box after a quarter turn counterclockwise about its origin and a move to (x, y)."""
    x0, y0, x1, y1 = box
    return x - y1, y + x0, x - y0, y + x1


def resistor_bank(sizes):
    """Every resistor of the block as a string of bars turned on its side, the strings stacked and each one
    set further right, so that each terminal that leaves the bank, and each string's body tap, is run up to
    a met3 pin on the top edge at an x of its own."""
    unit = sizes["segment"]["l"]
    strings = []
    for name, first, second, series, parallel in resistor_strings(sizes):
        length, nets = bars(name, first, second, unit, series, parallel)
        string = resistor(w=RESISTOR_WIDTH, squares=length / RESISTOR_WIDTH, segments=len(nets) - 1,
                          taps=len(nets) > 2)
        terminals = ["r0"] + [f"t{index}" for index in range(1, len(nets) - 1)] + ["r1"]
        strings.append((name, string, dict(zip(terminals, nets))))
    external = sorted({net for _, _, nets in strings for net in nets.values() if "_" not in net or net in PORTS
                       or not net.startswith(tuple(f"{name.lower()}_" for name, _, _ in strings))})
    bank = Component("tile_por_resistors", external + (["vss"] if "vss" not in external else []))

    # strings bottom up, each turned and set right of the one below
    runs = []
    y = 0
    for index, (name, string, nets) in enumerate(strings):
        x0, y0, x1, y1 = string.bbox()
        x = index * STAGGER - y0
        y += -x0
        bank.place(string, x, y, nets | {"b": "vss"}, name=f"X{name}", labels=False, turns=1)
        for port, net in nets.items():
            if net in external:
                (_, box), = string.pins[port]
                runs.append((net, turned(box, x, y)))
        (_, strip), = string.pins["b"]
        runs.append(("vss", turned(strip, x, y)))
        y += x1 + STRING_SPACE

    # runs up to the top edge, each at the first x of its terminal that keeps the pitch to the others
    top = bank.bbox()[3] + RISE + PIN_LENGTH
    taken = []
    for net, (x0, y0, x1, y1) in runs:
        for x in range(x0 + LANDING, x1 - LANDING + 1):
            if all(abs(x - other) >= RUN_PITCH for other in taken):
                break
        else:
            raise ValueError(f"no room for the run of {net} from x = {x0} to {x1} in {bank.name}")
        taken.append(x)
        _run(bank, net, x, (y0 + y1) // 2, top)
    bank.boundary()
    return bank


def fall_block(size):
    """The fall detector's pfet in an n-well of its own on the reservoir: d fall, g vdd, s and body on
    the reservoir."""
    unit = mos(kind="pfet", w=size["w"], l=size["l"])
    block = Component("tile_por_fall", ["fall", "vdd", "reservoir"])
    block.place(unit, 0, 0, {"d": "fall", "g": "vdd", "s": "reservoir", "b": "reservoir"}, labels=False)
    top = unit.bbox()[3] + RISE + PIN_LENGTH

    # source column down to the body strip, so that one pin serves both
    (_, source), = unit.pins["s"]
    (_, body), = unit.pins["b"]
    (_, drain), = unit.pins["d"]
    (_, gate), = unit.pins["g"]
    column = min(box for box in unit.boxes("met1") if box[0] < (source[0] + source[2]) // 2 < box[2]
                 and box not in (body, gate))
    block.rect("met1", column[0], body[3] - 1, column[2], column[1] + 1)
    _run(block, "fall", drain[2] - TRACK // 2, (drain[1] + drain[3]) // 2, top, "met2")
    _run(block, "vdd", gate[0] + PAD // 2, (gate[1] + gate[3]) // 2, top)

    # the body strip carried left of the gate pad for the reservoir's pin
    reach = body[0] - BODY_REACH
    block.rect("met1", reach, body[1], body[0] + 1, body[3])
    _run(block, "reservoir", reach + TRACK // 2, (body[1] + body[3]) // 2, top)
    block.boundary()
    return block


def mirror_block(mirror):
    """The mirror array with its met4 pins carried over its guard ring to a new top edge, and a met3 pin
    there for the ring's vss, so that it meets the channel as the unit arrays do."""
    block = Component(f"{mirror.name}_pinned", list(mirror.ports))
    block.place(mirror, 0, 0, {port: port for port in mirror.ports}, labels=False)
    top = mirror.bbox()[3] + RISE + PIN_LENGTH
    for net, shapes in mirror.pins.items():
        for layer, (x0, _, x1, y1) in shapes:
            if layer == "met4":
                block.rect("met4", x0, y1 - PIN_LENGTH, x1, top - PIN_LENGTH)
                block.pin(net, "met4", x0, top - PIN_LENGTH, x1, top)

    # the ring's top side, beside the last trunk on the left
    trunks = [box for shapes in mirror.pins.values() for layer, box in shapes if layer == "met4"]
    inner = max(box[2] for box in trunks if box[0] < mirror.bbox()[2] // 2)
    (reference,) = [item for item in mirror.cell.references if item.cell.name.endswith("_ring")]
    (ring,) = [child for child in mirror.children if child.cell is reference.cell]
    x, y = (round(value) for value in reference.origin)
    _, y0, _, y1 = max(ring.boxes("met1"), key=lambda box: box[3])
    _run(block, "vss", inner + RUN_PITCH, y + (y0 + y1) // 2, top)
    block.boundary()
    return block


def reset_arrays(sizes):
    """The matched arrays: the reference pair with its single device at the centre, the comparator's input
    pair and its load, each side split into two units where the schematic has one device, and the mirror
    of two stacks a side. Only the pair array keeps its ring of dummies, which gives its centre unit the
    surroundings of the eight around it. In a 2 x 2 array every unit is an edge unit alike, so the others
    are drawn without one."""
    pair, mirror = sizes["pair"], sizes["mirror"]
    arrays = [unit_array(kind="pfet", w=pair["w"], l=pair["l"], rows=3, groups={
        "a": {"units": 1, "d": "pair_gate", "g": "pair_gate", "s": "vdd"},
        "b": {"units": int(pair["units"]), "d": "reference", "g": "pair_gate", "s": "pair_source"}})]
    for group, kind, nets in (("comparator_pair", "nfet", {"p": ("load", "input", "tail"),
                                                           "m": ("stage", "reference", "tail")}),
                              ("comparator_load", "pfet", {"p": ("load", "load", "vdd"), "m": ("stage", "load", "vdd")})):
        size = sizes[group]
        arrays.append(unit_array(kind=kind, w=size["w"] / 2, l=size["l"], rows=2, dummies=False, groups={
            side: {"units": 2, "d": d, "g": g, "s": source} for side, (d, g, source) in nets.items()}))
    arrays.append(current_mirror(w=mirror["w"], l=mirror["l"], lc=mirror["l"], reference=int(mirror["parallel"]),
                                 outputs={"b": int(mirror["parallel"])}, rows=2, dummies=False))
    return arrays


def tile_por_cell(sizes):
    """The whole power-on reset. Its schematic is written apart from it, by batten_tiles.por.schematic."""
    cell = Component(NAME, list(PORTS))
    channel = Channel(cell)

    # lower row: the resistors, the matched arrays and the fall detector; the mirror's cascode gate is its
    # own gate
    bank = resistor_bank(sizes)
    channel.add("lower", bank, {net: net for net in bank.ports}, "XRESISTORS")
    *units, mirror = reset_arrays(sizes)
    for index, array in enumerate(units):
        channel.add("lower", array, {net: net for net in array.ports}, f"XARRAY{index + 1}")
    channel.add("lower", mirror_block(mirror), {"ref": "mirror", "gc": "mirror", "b": "pair_gate", "vss": "vss"},
                "XMIRROR")
    fall = fall_block(sizes["fall_sense"])
    channel.add("lower", fall, {net: net for net in fall.ports}, "XFALL")

    # upper row: the bias and logic columns
    for block, name in ((bias_cell(sizes), "XBIAS"), (logic_block_cell(sizes), "XLOGIC")):
        channel.add("upper", block, {net: net for net in block.ports}, name)

    channel.route(ports=PORTS)
    cell.boundary()
    return cell
