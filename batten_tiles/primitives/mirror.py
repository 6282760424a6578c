"""Cascoded current mirror on the unit-array placer."""

from batten_tiles import rules
from batten_tiles.component import Component, centred, grid, name_part
from batten_tiles.primitives.array import DUMMY, common_centroid, place_units
from batten_tiles.primitives.mos import LI_END, LICON, MCON, NPC, POLY_ENC, VIA, mos, mos_devices
from batten_tiles.primitives.rings import nwell_ring, ptap_ring

RING_WIDTH = 0.5
RING_CLEARANCE = 0.5
RESERVED = ("ref", "gc", "vss", "vdd")
RAILS = {"nfet": "vss", "pfet": "vdd"}

VIA2 = grid(rules.VIA2.value, rules.VIA2.name)
VIA3 = grid(rules.VIA3.value, rules.VIA3.name)

# one width for met3 tracks, met4 trunks and met2 stubs, which holds every via2 and via3 enclosure
TRACK = VIA3 + 2 * grid(rules.MET3_VIA3_END.value, rules.MET3_VIA3_END.name)
TRACK_SPACE = grid(rules.MET3_SPACE.value, rules.MET3_SPACE.name)
TRACK_PITCH = TRACK + TRACK_SPACE
PAD = VIA + 2 * grid(rules.MET1_VIA_END.value, rules.MET1_VIA_END.name)
PIN_LENGTH = grid(1.0, "pin length")


def mirror_name(w, l, lc, reference, outputs, rows, kind="nfet", dummies=True):
    parts = [f"ref{reference}"] + [f"{name}x{count}" for name, count in outputs.items()]
    prefix = "mirror" if kind == "nfet" else f"{kind}_mirror"
    suffix = "" if dummies else "_nodummy"
    return f"{prefix}_w{name_part(w)}_l{name_part(l)}_lc{name_part(lc)}_{'_'.join(parts)}_rows{rows}{suffix}"


def _check(reference, outputs, lc, kind):
    if kind not in RAILS:
        raise ValueError(f"unknown device type {kind!r}: a mirror is drawn of {' or '.join(RAILS)} units")
    if lc is None:
        raise ValueError("a cascoded mirror needs the stacked unit: give lc")
    if not isinstance(outputs, dict) or not outputs:
        raise ValueError(f"outputs = {outputs!r} must be a non-empty mapping of group name to unit count")
    for name in outputs:
        if name in RESERVED:
            raise ValueError(f"output group name {name!r} is taken by a port ({', '.join(RESERVED)})")
    return {"ref": reference} | dict(outputs)


def _centre(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) // 2, (y0 + y1) // 2


def _unit_geometry(unit):
    """Where the array reaches the unit: a gate contact on the mirror gate bar under the middle
    column, the cascode gate pad, the last drain via and the source column above the body strip.
    The contact sits under the middle column, clear of the source column's met1, which reaches down
    to the bar however short the mirror gate is."""
    (_, g_pad), = unit.pins["g"]
    (_, gc_pad), = unit.pins["gc"]
    (_, drain), = unit.pins["d"]
    (_, body), = unit.pins["b"]
    bar = [box for box in unit.boxes("licon") if g_pad[1] <= box[1] and box[3] <= g_pad[3]]
    contact = max(bar)
    middle = sorted(_columns(unit, {"body": body}))[1]
    sources = [box for box in unit.boxes("met1") if box[1] > body[3] and box[1] < g_pad[3]
               and box[0] > g_pad[2]]
    return {
        "g": ((middle[0] + middle[2]) // 2, (contact[1] + contact[3]) // 2),
        "bar": [box for box in unit.boxes("poly") if box[1] <= contact[1] and contact[3] <= box[3] < 0],
        "bar_li": [box for box in unit.boxes("li") if box[1] == contact[1]],
        "bar_npc": [box for box in unit.boxes("npc") if box[1] < contact[1] < box[3]],
        "gc": _centre(gc_pad),
        "d": drain[2] - grid(rules.MET2_VIA_END.value) - VIA // 2,
        "d_top": drain[3],
        "sources": sources,
        "body": body,
    }


def _gate_contact(component, x, y, geometry):
    """The mirror gate bar carried right to a poly contact under the middle column."""
    cx, cy = geometry["g"]
    (bar,) = geometry["bar"]
    (li,) = geometry["bar_li"]
    (npc,) = geometry["bar_npc"]
    contact = (cx - LICON // 2, cy - LICON // 2, cx - LICON // 2 + LICON, cy - LICON // 2 + LICON)
    component.rect("poly", x + bar[2] - 1, y + bar[1], x + contact[2] + POLY_ENC, y + bar[3])
    component.rect("licon", x + contact[0], y + contact[1], x + contact[2], y + contact[3])
    component.rect("li", x + li[2] - 1, y + li[1], x + contact[2] + LI_END, y + li[3])
    component.rect("npc", x + npc[2] - 1, y + npc[1], x + contact[2] + NPC, y + npc[3])


def _stack(component, x, y, with_mcon):
    """li or met1 at (x, y) up to a met2 landing pad."""
    if with_mcon:
        component.rect("mcon", *centred(x, y, MCON))
    component.rect("met1", *centred(x, y, PAD))
    component.rect("via", *centred(x, y, VIA))
    component.rect("met2", *centred(x, y, PAD))


def _stub(component, x, y_from, y_to):
    """met2 from a landing pad at y_from to a via2 on the met3 track at y_to."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    component.rect("met2", x - TRACK // 2, low - TRACK // 2, x - TRACK // 2 + TRACK, high + TRACK // 2)
    component.rect("via2", *centred(x, y_to, VIA2))


def _dummy_ties(component, x, y, unit, geometry):
    """Every terminal of a dummy on its body strip: gate pad, source, middle and drain columns
    strapped down on met1, and the cascode gate bar joined to the mirror gate bar in poly."""
    _, _, _, body_top = geometry["body"]
    (_, g_pad), = unit.pins["g"]
    (_, gc_pad), = unit.pins["gc"]
    component.rect("met1", x + g_pad[0], y + body_top, x + g_pad[2], y + g_pad[1])
    for x0, y0, x1, _ in _columns(unit, geometry):
        component.rect("met1", x + x0, y + body_top, x + x1, y + y0)
    poly_left = min(box[0] for box in unit.boxes("poly"))
    component.rect("poly", x + poly_left, y + g_pad[1], x + g_pad[0] + (g_pad[2] - g_pad[0]) // 2,
                   y + gc_pad[3])


def _columns(unit, geometry):
    """met1 columns of every diffusion column, source, middle and drain alike: the met1 that crosses
    the diffusion strip, however short a narrow unit's middle column is."""
    (x0, y0, x1, y1), = unit.boxes("diff")
    return [box for box in unit.boxes("met1") if box[0] < x1 and x0 < box[2] and box[1] < y1 and y0 < box[3]]


def current_mirror(w=3.0, l=8.0, lc=1.0, reference=8, outputs=None, rows=4, name=None, kind="nfet", dummies=True):
    """A cascoded mirror of parallel identical units in one common-centroid array. The reference
    group is cascoded like the outputs and diode-connected at its cascode drain, so its mirror devices
    sit at the same drain voltage as those of every output. Ports: ref (input and mirror gate), gc
    (cascode gate), one per output group, and the rail of sources, body and dummies: vss for nfet
    units in a p-tap ring, vdd for pfet units in one n-well inside an n-well ring. With dummies=False
    the array has no ring of dummy units, and the trunks and the guard ring follow its outer units."""
    outputs = {"out": 8} if outputs is None else outputs
    groups = _check(reference, outputs, lc, kind)
    rail = RAILS[kind]
    unit = mos(kind=kind, w=w, l=l, lc=lc)
    order = common_centroid(groups, rows)
    nets = ["ref", "gc"] + list(outputs)
    array = Component(name or mirror_name(w, l, lc, reference, outputs, rows, kind, dummies), nets + [rail])
    geometry = _unit_geometry(unit)

    # site pitch: units abut at their hvi edge, and rows grow where the tracks need room
    ux0, uy0, ux1, uy1 = unit.bbox()
    g_x, g_y = geometry["g"]
    gc_x, gc_y = geometry["gc"]
    pitch_x = ux1 - ux0
    pitch_y = max(uy1 - uy0, len(nets) * TRACK_PITCH)
    sites = place_units(array, unit, order, (pitch_x, pitch_y), (-ux0, -uy0), dummies)

    # one met3 track a net in every active row, g lowest and gc highest, inside the row
    span = (len(nets) - 1) * TRACK_PITCH
    first = max(uy0 + TRACK_SPACE // 2 + TRACK // 2, min((g_y + gc_y - span) // 2,
                uy0 + pitch_y - TRACK_SPACE // 2 - TRACK // 2 - span))
    offsets = {net: first + index * TRACK_PITCH for index, net in enumerate(["ref"] + list(outputs) + ["gc"])}

    # implants and body rails a row, over units and dummies alike
    border = 1 if dummies else 0
    columns = len(order[0]) + 2 * border
    placed_rows = len(order) + 2 * border
    active_rows = range(border, placed_rows - border)
    left, right = 0, columns * pitch_x
    implants = {name: list(unit.boxes(name)) for name in ("nsdm", "hvntm", "psdm")}
    _, body_bottom, _, body_top = geometry["body"]
    for row in range(placed_rows):
        y = row * pitch_y - uy0
        for layer_name, boxes in implants.items():
            for x0, y0, x1, y1 in boxes:
                array.rect(layer_name, left + x0 - ux0, y + y0, right + x1 - ux1, y + y1)
        array.rect("met1", left, y + body_bottom, right, y + body_top)

    # ties and taps of every unit
    stubs = []
    for (row, column), (x, y, group) in sites.items():
        for x0, y0, x1, _ in geometry["sources"]:
            array.rect("met1", x + x0, y + body_top, x + x1, y + y0)
        if group == DUMMY:
            _dummy_ties(array, x, y, unit, geometry)
            for index, (_, model, _, width, length) in enumerate(mos_devices(kind, w, l, 1, lc)):
                array.device(f"XD{row}_{column}_{index + 1}", model, (rail,) * 4, width, length)
            continue
        array.instances.append((f"XU{row}_{column}", unit,
                                {"d": group, "gc": "gc", "g": "ref", "s": rail, "b": rail}))
        _gate_contact(array, x, y, geometry)
        _stack(array, x + g_x, y + g_y, with_mcon=True)
        _stub(array, x + g_x, y + g_y, y + offsets["ref"])
        _stack(array, x + gc_x, y + gc_y, with_mcon=False)
        _stub(array, x + gc_x, y + gc_y, y + offsets["gc"])
        _stub(array, x + geometry["d"], y + geometry["d_top"] - TRACK // 2, y + offsets[group])
        stubs += [x + g_x, x + gc_x, x + geometry["d"]]

    # tracks across the array, trunks on met4 over both outer columns, pins at the top
    top = placed_rows * pitch_y
    trunk_first = grid(0.5, "trunk") + TRACK // 2
    if 2 * (trunk_first + len(nets) * TRACK_PITCH) > right:
        raise ValueError(f"{len(nets)} nets need more trunks at {rules.MET3_SPACE.name} pitch than fit beside "
                         f"{columns} columns of {unit.name}")

    # without dummies the outer units' stubs stand beyond the outer trunks, and the tracks reach them
    track_left = min(left + trunk_first - TRACK, min(stubs) - TRACK // 2)
    track_right = max(right - trunk_first + TRACK, max(stubs) + TRACK // 2)
    for index, net in enumerate(nets):
        for row in active_rows:
            y = row * pitch_y - uy0 + offsets[net]
            array.rect("met3", track_left, y - TRACK // 2, track_right, y - TRACK // 2 + TRACK)
        for trunk_x in (left + trunk_first + index * TRACK_PITCH, right - trunk_first - index * TRACK_PITCH):
            bottom = border * pitch_y - uy0 + offsets[net] - TRACK // 2
            array.rect("met4", trunk_x - TRACK // 2, bottom, trunk_x - TRACK // 2 + TRACK, top)
            for row in active_rows:
                array.rect("via3", *centred(trunk_x, row * pitch_y - uy0 + offsets[net], VIA3))
            array.pin(net, "met4", trunk_x - TRACK // 2, top - PIN_LENGTH, trunk_x - TRACK // 2 + TRACK, top)

    # guard ring, body rails strapped to it
    clearance = grid(RING_CLEARANCE, "ring clearance")
    thickness = grid(RING_WIDTH, "ring width")
    box = ((right - left + 2 * clearance) * rules.GRID.value, (top + 2 * clearance) * rules.GRID.value)
    ring = {"nfet": ptap_ring, "pfet": nwell_ring}[kind](box=box, width=RING_WIDTH, name=f"{array.name}_ring")
    array.reference(ring, left - clearance, -clearance)

    # pfet units and the ring share one n-well, since wells apart must keep nwell.8
    if kind == "pfet":
        for layer_name in ("nwell", "hvi"):
            array.rect(layer_name, left - clearance, -clearance, right + clearance, top + clearance)
    for row in range(placed_rows):
        y = row * pitch_y - uy0
        array.rect("met1", left - clearance, y + body_bottom, left, y + body_top)
        array.rect("met1", right, y + body_bottom, right + clearance, y + body_top)
    array.pin(rail, "met1", left - clearance - thickness, -clearance - thickness, right + clearance + thickness,
              -clearance)
    array.boundary()
    array.order = order
    return array
