"""Layout of the tap multiplier's cells, drawn from the same parameters as its schematic."""

from batten_tiles.component import Component, centred, grid
from batten_tiles.mdac.logic import bit_slice_cell, sign_cell
from batten_tiles.mdac.sizing import SEGMENT_1, SEGMENT_2
from batten_tiles.primitives import current_mirror, diff_pair, mos
from batten_tiles.primitives.channel import via_stack
from batten_tiles.primitives.mirror import PAD, RING_CLEARANCE, RING_WIDTH, TRACK, VIA2, VIA3
from batten_tiles.primitives.mos import M1_SPACE, VIA

SEGMENTS = {1: SEGMENT_1, 2: SEGMENT_2}
ROWS = {1: 3, 2: 4}

# cascode bias of each segment: the weight current enters at the cascode gate and crosses a pfet
# (gate on vss, well on its source) to the mirror gate, so the mirror drains sit one drop above the
# gate voltage less the cascode's VGS. The pfet is in triode at all corners but sf, -40 C, where
# segment 1's is just saturated. The widths keep every mirror and cascode device
# 130 mV or more out of triode at all five corners, -40 C to 125 C, at 3.0 V
SHIFT = {1: (0.84, 0.5), 2: (0.42, 0.5)}

# the bias pfet's well keeps this far from the guard ring's tap
WELL_CLEARANCE = grid(1.5, "well clearance")


def segment_name(index):
    return f"tap_mdac_segment{index}"


def _trunk(mirror, net):
    """The leftmost met4 pin of a mirror port: its centre x and its top."""
    x0, _, x1, y1 = min(box for layer, box in mirror.pins[net] if layer == "met4")
    return (x0 + x1) // 2, y1


def _drop(cell, x, y):
    """met4 down to a met2 pad at (x, y), for a trunk that ends there. The met3 pad is two tracks
    long to meet the met3 minimum area."""
    cell.rect("via3", *centred(x, y, VIA3))
    cell.rect("met3", *centred(x, y, 2 * TRACK, TRACK))
    cell.rect("via2", *centred(x, y, VIA2))
    cell.rect("met2", *centred(x, y, TRACK))


def segment(index, unit):
    """One segment's mirror array in its guard ring, with the pfet of its cascode bias above the
    ring. Ports: iw (the weight current, at the cascode gate), one per bit, vss."""
    specification = SEGMENTS[index]
    outputs = {f"b{bit}": count for bit, count in specification.bits.items()}
    mirror = current_mirror(w=unit["w"], l=unit["l"], lc=unit["lc"], reference=specification.reference,
                            outputs=outputs, rows=ROWS[index])
    w, l = SHIFT[index]
    shift = mos(kind="pfet", w=w, l=l)
    cell = Component(segment_name(index), ["iw"] + list(outputs) + ["vss"])
    cell.place(mirror, 0, 0, {"ref": "g", "gc": "iw"} | {name: name for name in outputs} | {"vss": "vss"},
               name="XMIRROR")

    # the pfet above the ring, right of the ref and gc trunks
    ref_x, core_top = _trunk(mirror, "ref")
    gc_x, _ = _trunk(mirror, "gc")
    ring_inner_top = core_top + grid(RING_CLEARANCE, "ring clearance")
    ring_top = ring_inner_top + grid(RING_WIDTH, "ring width")
    sx0, sy0, sx1, sy1 = shift.bbox()
    (well,) = shift.boxes("nwell")
    x = gc_x + TRACK + M1_SPACE + PAD - sx0
    y = ring_top + WELL_CLEARANCE - well[1]
    cell.place(shift, x, y, {"d": "g", "g": "vss", "s": "iw", "b": "iw"}, name="XSHIFT")

    # source and well tied on met1
    (_, body), = shift.pins["b"]
    (_, source), = shift.pins["s"]
    (_, drain), = shift.pins["d"]
    (_, gate), = shift.pins["g"]
    column = min(box for box in shift.boxes("met1") if box[1] > body[3] and box[0] > gate[2] - 1)
    cell.rect("met1", x + column[0], y + body[3], x + column[2], y + column[1])

    # ref trunk up to the drain, gc trunk up to the source, each over the ring on met4
    for trunk_x, pin in ((ref_x, drain), (gc_x, source)):
        pin_y = y + (pin[1] + pin[3]) // 2
        cell.rect("met4", trunk_x - TRACK // 2, core_top - TRACK, trunk_x - TRACK // 2 + TRACK, pin_y + TRACK // 2)
        _drop(cell, trunk_x, pin_y)
        cell.rect("met2", trunk_x, pin_y - TRACK // 2, x + pin[2], pin_y - TRACK // 2 + TRACK)

    # gate to the ring on met1, left of the pfet
    strap = x + body[0] - M1_SPACE
    cell.rect("met1", strap - PAD, ring_inner_top, strap, y + gate[3])
    cell.rect("met1", strap - PAD, y + gate[1], x + gate[0], y + gate[3])
    cell.boundary()
    return cell


# top level: rail and track widths, and the gaps between the rows
RAIL = grid(1.0, "rail width")
ROW_GAP = grid(1.0, "row gap")
SEGMENT_GAP = grid(2.0, "segment gap")
SIGN_GAP = grid(2.5, "sign gap")
EDGE = grid(1.5, "edge column")
PITCH = TRACK + grid(0.3, "m3.2")
NAME = "tap_mdac"
PORTS = [f"x{bit}" for bit in range(7)] + ["s", "iw1", "iw2", "ip", "im", "vdd", "vss"]


def _pad(cell, x, y):
    """A via1 landing on met1 at (x, y), the met1 pad grown to hold it."""
    cell.rect("via", *centred(x, y, VIA))
    cell.rect("met1", *centred(x, y, PAD))
    cell.rect("met2", *centred(x, y, PAD))


def tap_mdac_cell(sizes):
    """The whole multiplier: both segments at the bottom, the rail channel with the bit tracks, the
    sign logic, the steering pairs and the output rails. Its subcircuit is the block's schematic."""
    unit, switch, logic = sizes["unit"], sizes["switch"], sizes["logic"]
    cell = Component(NAME, PORTS)
    space3 = grid(0.3, "m3.2")
    half = TRACK // 2

    # segments side by side
    segments = {index: segment(index, unit) for index in SEGMENTS}
    x = 0
    trunks = {}
    rings = {}
    for index, seg in segments.items():
        x0, y0, x1, y1 = seg.bbox()
        dx, dy = x - x0, -y0
        nets = {"iw": f"iw{index}", "vss": "vss"} | {f"b{bit}": f"t{bit}" for bit in SEGMENTS[index].bits}
        cell.place(seg, dx, dy, nets, name=f"XSEG{index}")
        for bit in SEGMENTS[index].bits:
            bx0, _, bx1, by1 = max(box for layer, box in seg.pins[f"b{bit}"] if layer == "met4")
            trunks[bit] = ((bx0 + bx1) // 2 + dx, by1 + dy)
        ref_x, core_top = _trunk(mirror_of(seg), "ref")
        inner = core_top + grid(RING_CLEARANCE, "ring clearance") + dy
        rings[index] = (x + (x1 - x0) // 2, x1 + dx - grid(6.0, "ring stack"), inner,
                        inner + grid(RING_WIDTH, "ring width"))
        x += x1 - x0 + SEGMENT_GAP
    width = x - SEGMENT_GAP
    seg_top = max(seg.bbox()[3] - seg.bbox()[1] for seg in segments.values())

    # rail channel: vss, the seven bit tracks, vdd
    vss_rail = seg_top + ROW_GAP
    track_y = {bit: vss_rail + RAIL + space3 + half + bit * PITCH for bit in range(7)}
    vdd_rail = track_y[6] + half + space3
    channel_top = vdd_rail + RAIL
    cell.pin("vss", "met3", 0, vss_rail, width, vss_rail + RAIL)
    cell.pin("vdd", "met3", 0, vdd_rail, width, vdd_rail + RAIL)

    # rings to the vss rail, two stacks a segment
    for index, (first, second, inner, outer) in rings.items():
        for stack_x in (first, second):
            cell.rect("met1", stack_x - PAD // 2, inner, stack_x + PAD // 2, vss_rail + RAIL // 2 + PAD // 2)
            via_stack(cell, stack_x, vss_rail + RAIL // 2, "met1", "met3")

    # logic row: the sign inverter, then the seven bits, clear of the edge column
    logic_y = channel_top + ROW_GAP
    sign = sign_cell(logic)
    sign_right = EDGE + sign.bbox()[2]
    cell.place(sign, EDGE, logic_y, {"s": "s", "sn": "sn", "vdd": "vdd", "vss": "vss"}, name="XSIGN", labels=False)
    bit_cell = bit_slice_cell(logic)
    bit_width = bit_cell.bbox()[2]
    bit_x = {bit: sign_right + SIGN_GAP + bit * bit_width for bit in range(7)}
    for bit in range(7):
        nets = {"x": f"x{bit}", "s": "s", "sn": "sn", "gp": f"gp{bit}", "gm": f"gm{bit}", "vdd": "vdd", "vss": "vss"}
        cell.place(bit_cell, bit_x[bit], logic_y, nets, name=f"XBIT{bit}", labels=False)
        (_, x_pin), = bit_cell.pins["x"]
        cell.pin(f"x{bit}", "met3", *_moved(x_pin, bit_x[bit], logic_y))
    logic_top = logic_y + bit_cell.bbox()[3]
    logic_right = bit_x[6] + bit_width

    # sign cell rails joined to the bits' across the gap
    (_, sign_vdd), = sign.pins["vdd"]
    (_, sign_vss), = sign.pins["vss"]
    (_, bit_vss), = bit_cell.pins["vss"]
    gap_x = sign_right + SIGN_GAP // 2
    cell.rect("met1", sign_right, logic_y + sign_vdd[1], bit_x[0], logic_y + sign_vdd[3])
    cell.rect("met1", sign_right, logic_y + sign_vss[1], gap_x + PAD // 2, logic_y + sign_vss[3])
    cell.rect("met1", gap_x - PAD // 2, logic_y + sign_vss[1], gap_x + PAD // 2, logic_y + bit_vss[3])
    cell.rect("met1", gap_x - PAD // 2, logic_y + bit_vss[1], bit_x[0], logic_y + bit_vss[3])

    # s and sn buses on met2 above the logic, then the gate jogs of each bit. gp's bus lies below gm's,
    # so gp climbs to its pair left of the whole of gm's run
    bus_y = {"sn": logic_top + PITCH, "s": logic_top + 2 * PITCH, "gp": logic_top + 3 * PITCH,
             "gm": logic_top + 4 * PITCH}
    for net in ("s", "sn"):
        pins = [_moved(box, EDGE, logic_y) for _, box in sign.pins[net]]
        pins += [_moved(box, bit_x[bit], logic_y) for bit in range(7) for _, box in bit_cell.pins[net]]
        for x0, _, x1, y1 in pins:
            centre = (x0 + x1) // 2
            cell.rect("met3", x0, y1 - TRACK, x1, bus_y[net] + half)
            cell.rect("via2", *centred(centre, bus_y[net], VIA2))
            cell.rect("met3", *centred(centre, bus_y[net], TRACK))
        left = 0 if net == "s" else min(box[0] for box in pins) - half
        right = max(box[2] for box in pins) + half
        cell.rect("met2", left, bus_y[net] - half, right, bus_y[net] + half)
    cell.pin("s", "met2", 0, bus_y["s"] - half, TRACK, bus_y["s"] + half)

    # steering pairs: centred on their bits, the widest one after the others
    pairs = {bit: diff_pair(kind="nfet", w=switch[f"bit{bit}"]["w"], l=switch["l"], nf=switch[f"bit{bit}"]["nf"])
             for bit in range(7)}
    lowest = min(pair.bbox()[1] for pair in pairs.values())
    pair_y = max(bus_y.values()) + half + grid(0.5, "pair clearance") - lowest
    pair_x = {}
    for bit, pair in pairs.items():
        x0, _, x1, _ = pair.bbox()
        pair_x[bit] = bit_x[bit] + bit_width // 2 - (x0 + x1) // 2
    x0, _, x1, _ = pairs[5].bbox()
    pair_x[6] = max(pair_x[6], pair_x[5] + x1 + grid(1.0, "pair gap") - pairs[6].bbox()[0])
    for bit, pair in pairs.items():
        nets = {"da": "ip", "db": "im", "ga": f"gp{bit}", "gb": f"gm{bit}", "s": f"t{bit}", "b": "vss"}
        cell.place(pair, pair_x[bit], pair_y, nets, name=f"XPAIR{bit}", labels=False)
    pairs_right = max(pair_x[bit] + pair.bbox()[2] for bit, pair in pairs.items())

    # gates: met3 up from the bit's pin, met2 across and up to a via on the pair's gate strip
    for bit, pair in pairs.items():
        (_, ga), = pair.pins["ga"]
        (_, gb), = pair.pins["gb"]
        (_, body), = pair.pins["b"]
        px = pair_x[bit]
        targets = {
            "gp": (px + ga[0] + PAD // 2, pair_y + ga[3] - PAD // 2),
            "gm": (px + gb[2] - PAD // 2, pair_y + body[3] + grid(0.14, "m1.2") + PAD // 2),
        }
        for net, (target_x, target_y) in targets.items():
            (_, pin), = bit_cell.pins[net]
            x0, _, x1, y1 = _moved(pin, bit_x[bit], logic_y)
            centre = (x0 + x1) // 2
            cell.rect("met3", x0, y1 - TRACK, x1, bus_y[net] + half)
            cell.rect("via2", *centred(centre, bus_y[net], VIA2))
            cell.rect("met3", *centred(centre, bus_y[net], TRACK))
            cell.rect("met2", min(centre, target_x) - half, bus_y[net] - half, max(centre, target_x) + half,
                      bus_y[net] + half)
            cell.rect("met2", target_x - PAD // 2, bus_y[net] - half, target_x + PAD // 2, target_y)
            _pad(cell, target_x, target_y)

    # bit tracks: from the array's trunk, over the logic on met4, down onto the pair's source bus
    for bit, pair in pairs.items():
        (_, source), = pair.pins["s"]
        (_, db), = pair.pins["db"]
        trunk_x, trunk_top = trunks[bit]
        up_x = pair_x[bit] + source[0] + half
        source_y = pair_y + (source[1] + source[3]) // 2
        cell.rect("met4", trunk_x - half, trunk_top - TRACK, trunk_x + half, track_y[bit] + half)
        cell.rect("via3", *centred(trunk_x, track_y[bit], VIA3))
        cell.rect("met3", min(trunk_x, up_x) - half, track_y[bit] - half, max(trunk_x, up_x) + half,
                  track_y[bit] + half)
        cell.rect("via3", *centred(up_x, track_y[bit], VIA3))
        cell.rect("met4", up_x - half, track_y[bit] - half, up_x + half, source_y + half)
        cell.rect("via3", *centred(up_x, source_y, VIA3))
        cell.rect("met3", *centred(up_x, source_y, TRACK, 2 * TRACK))
        cell.rect("via2", *centred(up_x, source_y, VIA2))

    # output rails over the pairs: da up on met3 to ip, db up on met4 over ip to im
    pairs_top = pair_y + max(pair.bbox()[3] for pair in pairs.values())
    ip_rail = pairs_top + ROW_GAP
    im_rail = ip_rail + RAIL + grid(0.4, "m3.3cd")
    cell.pin("ip", "met3", 0, ip_rail, width, ip_rail + RAIL)
    cell.pin("im", "met3", 0, im_rail, width, im_rail + RAIL)
    for bit, pair in pairs.items():
        (_, da), = pair.pins["da"]
        (_, db), = pair.pins["db"]
        px = pair_x[bit]
        db_x = px + (db[0] + db[2]) // 2
        db_y = pair_y + (db[1] + db[3]) // 2
        cell.rect("via2", *centred(db_x, db_y, VIA2))
        cell.rect("met3", *centred(db_x, db_y, TRACK, 2 * TRACK))
        cell.rect("via3", *centred(db_x, db_y, VIA3))
        cell.rect("met4", db_x - half, db_y - half, db_x + half, im_rail + RAIL // 2 + half)
        cell.rect("via3", *centred(db_x, im_rail + RAIL // 2, VIA3))
        da_x = px + da[2] - half
        da_y = pair_y + (da[1] + da[3]) // 2
        cell.rect("via2", *centred(da_x, da_y, VIA2))
        cell.rect("met3", da_x - half, da_y - half, da_x + half, ip_rail + RAIL // 2)

    # vdd at the right end of the logic row
    (_, bit_vdd), = bit_cell.pins["vdd"]
    power_x = max(logic_right, pairs_right) + grid(1.0, "power clearance")
    vdd_x, vss_x = power_x, power_x + grid(1.0, "power pitch")
    cell.rect("met1", logic_right, logic_y + bit_vdd[1], vdd_x + PAD // 2, logic_y + bit_vdd[3])
    cell.rect("met1", vdd_x - PAD // 2, vdd_rail + RAIL // 2 - PAD // 2, vdd_x + PAD // 2, logic_y + bit_vdd[3])
    via_stack(cell, vdd_x, vdd_rail + RAIL // 2, "met1", "met3")

    # the logic and the pairs' bodies return on their own met1 rail, which meets the vss rail only in
    # the edge columns, so that the drivers' switching current never flows past the mirror sources
    (_, pair_body), = pairs[6].pins["b"]
    body_y = pair_y + pair_body[1], pair_y + pair_body[3]
    first_pair = pair_x[0] + pairs[0].pins["b"][0][1][0]
    right_x = width - EDGE // 2
    cell.rect("met1", first_pair, body_y[0], vss_x + PAD // 2, body_y[1])
    cell.rect("met1", vss_x - PAD // 2, logic_y + bit_vss[1], vss_x + PAD // 2, body_y[1])
    cell.rect("met1", logic_right, logic_y + bit_vss[1], right_x + PAD // 2, logic_y + bit_vss[3])
    for edge_x, top in ((EDGE // 2, logic_y + sign_vss[3]), (right_x, logic_y + bit_vss[3])):
        cell.rect("met1", edge_x - PAD // 2, vss_rail + RAIL // 2 - PAD // 2, edge_x + PAD // 2, top)
        via_stack(cell, edge_x, vss_rail + RAIL // 2, "met1", "met3")
    cell.rect("met1", EDGE // 2, logic_y + sign_vss[1], EDGE + sign_vss[0] + PAD, logic_y + sign_vss[3])
    cell.boundary()
    return cell


def mirror_of(seg):
    (mirror,) = [child for name, child, _ in seg.instances if name == "XMIRROR"]
    return mirror


def _moved(box, x, y):
    x0, y0, x1, y1 = box
    return x0 + x, y0 + y, x1 + x, y1 + y
