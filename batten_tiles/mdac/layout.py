"""Layout of the tap multiplier's cells, drawn from the same parameters as its schematic."""

from batten_tiles.component import Component, centred, grid
from batten_tiles.mdac.sizing import SEGMENT_1, SEGMENT_2
from batten_tiles.primitives import current_mirror, mos
from batten_tiles.primitives.mirror import PAD, RING_CLEARANCE, RING_WIDTH, TRACK, VIA2, VIA3
from batten_tiles.primitives.mos import M1_SPACE, VIA

SEGMENTS = {1: SEGMENT_1, 2: SEGMENT_2}
ROWS = {1: 3, 2: 4}

# cascode bias of each segment: the weight current enters at the cascode gate and crosses a pfet in
# triode (gate on vss, well on its source) to the mirror gate, so the mirror drains sit one IR drop
# above the gate voltage less the cascode's VGS. The widths keep every mirror and cascode device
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
