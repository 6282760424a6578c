"""Common-centroid array of single thick-oxide units, each group with its own drain, gate and source."""

from batten_tiles import rules
from batten_tiles.component import Component, centred, grid, name_part
from batten_tiles.primitives.array import DUMMY, NAME, common_centroid, place_units
from batten_tiles.primitives.mirror import (
    PAD, RAILS, RING_CLEARANCE, RING_WIDTH, TRACK, TRACK_PITCH, TRACK_SPACE, VIA2, VIA3, _stack)
from batten_tiles.primitives.mos import VIA, mos, mos_devices
from batten_tiles.primitives.rings import nwell_ring, ptap_ring

TERMINALS = ("d", "g", "s")
M2_SPACE = grid(rules.MET2_SPACE.value, rules.MET2_SPACE.name)
PIN_LENGTH = grid(0.8, "pin length")
TRUNK_MARGIN = grid(0.5, "trunk margin")


def unit_array_name(kind, w, l, groups, rows, dummies=True):
    parts = "_".join(f"{name}x{group['units']}" for name, group in groups.items())
    suffix = "" if dummies else "_nodummy"
    return f"{kind}_units_w{name_part(w)}_l{name_part(l)}_{parts}_rows{rows}{suffix}"


def _check(kind, groups):
    if kind not in RAILS:
        raise ValueError(f"unknown device type {kind!r}: a unit array is drawn of {' or '.join(RAILS)} units")
    if not isinstance(groups, dict) or not groups:
        raise ValueError(f"groups = {groups!r} must be a non-empty mapping of group name to units, d, g and s")
    rail = RAILS[kind]
    drains = {}
    for name, group in groups.items():
        if not isinstance(group, dict) or set(group) != {"units", *TERMINALS}:
            raise ValueError(f"group {name!r}: {group!r} must give units, d, g and s, and nothing else")
        for terminal in TERMINALS:
            net = group[terminal]
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"group {name}: {terminal} = {net!r} must be a net name of lower case letters, "
                                 f"digits and _")
        drain, gate, source = (group[terminal] for terminal in TERMINALS)
        if drain == rail:
            raise ValueError(f"group {name}: drain on the rail {rail}, which holds every dummy's drain; the layout "
                             f"check wants each group's drain net apart from the dummies'")
        if gate == rail:
            raise ValueError(f"group {name}: gate on the rail {rail} holds every unit off, as a dummy")
        if drain == source:
            raise ValueError(f"group {name}: drain and source on one net, {drain}, short every unit")
        if gate == source:
            raise ValueError(f"group {name}: gate and source on one net, {gate}, hold every unit off")
        if drain in drains:
            raise ValueError(f"groups {drains[drain]} and {name} share the drain net {drain}; the layout check "
                             f"wants one drain net a group and a different one for every group")
        drains[drain] = name
    return {name: group["units"] for name, group in groups.items()}


def _nets(groups, rail):
    """Every net the groups name but the rail, in the order given."""
    nets = []
    for group in groups.values():
        for terminal in TERMINALS:
            if group[terminal] not in nets + [rail]:
                nets.append(group[terminal])
    return nets


def _track_order(groups, rail):
    """Nets bottom to top, sources low and gates high. A unit's gate and source stubs stand closer than
    m2.2 across, so each source track must lie below the gate track of its units."""
    nets = _nets(groups, rail)
    sources = {group["s"] for group in groups.values()}
    gates = {group["g"] for group in groups.values()}
    below = {net: {group["s"] for group in groups.values() if group["g"] == net and group["s"] != rail}
             for net in nets}
    rank = {net: 1 + (net in gates) - (net in sources) for net in nets}
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            waiting = [net for net in nets if net not in order]
            raise ValueError(f"nets {', '.join(waiting)} are gates of units whose sources lie among them: a unit's "
                             f"gate and source stubs stand closer than {rules.MET2_SPACE}, so its source track is "
                             f"drawn below its gate track, which no order of these nets allows")
        order.append(min(ready, key=lambda net: (rank[net], nets.index(net))))
    return order


def _unit_geometry(unit):
    """Where the array reaches the unit: a via on a met1 landing at the gate pad, the drain and source
    buses, the source column above the body strip, and the columns that a dummy straps down."""
    (_, gate), = unit.pins["g"]
    (_, drain), = unit.pins["d"]
    (_, source), = unit.pins["s"]
    (_, body), = unit.pins["b"]
    (x0, y0, x1, y1), = unit.boxes("diff")
    columns = [box for box in unit.boxes("met1") if box[0] < x1 and x0 < box[2] and box[1] < y1 and y0 < box[3]]
    source_x = (source[0] + source[2]) // 2
    (source_column,) = [box for box in columns if box[0] < source_x < box[2]]
    return {
        "g": (gate[0] + PAD // 2, (gate[1] + gate[3]) // 2),
        "d": ((drain[0] + drain[2]) // 2, (drain[1] + drain[3]) // 2),
        "s": (source_x, (source[1] + source[3]) // 2),
        "s_top": source[3],
        "gate": gate,
        "source_column": source_column,
        "columns": columns,
        "body": body,
    }


def _stub(component, x, terminal, track):
    """met2 from a terminal's via to a via2 on its met3 track."""
    low = min(terminal - PAD // 2, track - TRACK // 2)
    high = max(terminal + PAD // 2, track + TRACK // 2)
    component.rect("met2", x - TRACK // 2, low, x - TRACK // 2 + TRACK, high)
    component.rect("via2", *centred(x, track, VIA2))


def _dummy_ties(component, x, y, geometry):
    """Gate pad and every diffusion column of a dummy strapped down to its body strip on met1."""
    _, _, _, body_top = geometry["body"]
    gate = geometry["gate"]
    component.rect("met1", x + gate[0], y + body_top, x + gate[2], y + gate[1])
    for x0, y0, x1, _ in geometry["columns"]:
        component.rect("met1", x + x0, y + body_top, x + x1, y + y0)


def _clear_stubs(groups, rail, offsets, geometry):
    """Refuses a track band that brings a unit's gate stub within m2.2 of its source stub or bus."""
    _, source_y = geometry["s"]
    _, gate_y = geometry["g"]
    for name, group in groups.items():
        source_top = geometry["s_top"]
        if group["s"] != rail:
            source_top = max(source_y + PAD // 2, offsets[group["s"]] + TRACK // 2)
        gate_bottom = min(gate_y - PAD // 2, offsets[group["g"]] - TRACK // 2)
        if gate_bottom - source_top < M2_SPACE:
            raise ValueError(f"group {name}: the gate stub to {group['g']} comes within {rules.MET2_SPACE} of the "
                             f"source stub to {group['s']}; give fewer nets or a wider unit")


def unit_array(kind="nfet", w=3.0, l=8.0, groups=None, rows=2, name=None, dummies=True):
    """Parallel identical single units in one common-centroid array, each group with its own drain,
    gate and source nets. Ports: every net the groups name, then the rail, vss for nfet units in a
    p-tap ring and vdd for pfet units in one n-well inside an n-well ring. A source on the rail is
    strapped to the body rails; every other net runs on met3 tracks, one a row, joined by met4 trunks
    whose tops reach met3 pins on the top edge. With dummies=False the array has no ring of dummy
    units, and the trunks and the guard ring follow its outer units."""
    groups = {"a": {"units": 2, "d": "da", "g": "g", "s": "s"},
              "b": {"units": 2, "d": "db", "g": "g", "s": "s"}} if groups is None else groups
    counts = _check(kind, groups)
    rail = RAILS[kind]
    unit = mos(kind=kind, w=w, l=l)
    order = common_centroid(counts, rows)
    nets = _track_order(groups, rail)
    array = Component(name or unit_array_name(kind, w, l, groups, rows, dummies), _nets(groups, rail) + [rail])
    geometry = _unit_geometry(unit)

    # site pitch: units abut at their hvi edge, and rows grow where the tracks need room
    ux0, uy0, ux1, uy1 = unit.bbox()
    pitch_x = ux1 - ux0
    pitch_y = max(uy1 - uy0, len(nets) * TRACK_PITCH)
    border = 1 if dummies else 0
    columns = len(order[0]) + 2 * border
    placed_rows = len(order) + 2 * border
    left, right = 0, columns * pitch_x
    trunk_first = TRUNK_MARGIN + TRACK // 2
    if 2 * trunk_first + (2 * len(nets) + 1) * TRACK_PITCH > right:
        raise ValueError(f"{len(nets)} nets and the rail need {len(nets) + 1} trunks and pins a side at "
                         f"{rules.MET3_SPACE.name} pitch, more than fit across {columns} columns of {unit.name}")
    sites = place_units(array, unit, order, (pitch_x, pitch_y), (-ux0, -uy0), dummies)

    # one met3 track a net in every active row, centred between the source bus and the gate pad
    _, source_y = geometry["s"]
    _, gate_y = geometry["g"]
    span = (len(nets) - 1) * TRACK_PITCH
    first = max(uy0 + TRACK_SPACE // 2 + TRACK // 2, min((source_y + gate_y - span) // 2,
                uy0 + pitch_y - TRACK_SPACE // 2 - TRACK // 2 - span))
    offsets = {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}
    _clear_stubs(groups, rail, offsets, geometry)

    # implants and body rails a row, over units and dummies alike
    implants = {layer_name: list(unit.boxes(layer_name)) for layer_name in ("nsdm", "hvntm", "psdm")}
    _, body_bottom, _, body_top = geometry["body"]
    for row in range(placed_rows):
        y = row * pitch_y - uy0
        for layer_name, boxes in implants.items():
            for x0, y0, x1, y1 in boxes:
                array.rect(layer_name, left + x0 - ux0, y + y0, right + x1 - ux1, y + y1)
        array.rect("met1", left, y + body_bottom, right, y + body_top)

    # ties, straps and stubs of every unit
    column_left, column_bottom, column_right, _ = geometry["source_column"]
    gate_x, _ = geometry["g"]
    drain_x, drain_y = geometry["d"]
    source_x, _ = geometry["s"]
    stubs = []
    for (row, column), (x, y, group) in sites.items():
        if group == DUMMY:
            _dummy_ties(array, x, y, geometry)
            for index, (_, model, _, width, length) in enumerate(mos_devices(kind, w, l)):
                array.device(f"XD{row}_{column}_{index + 1}", model, (rail,) * 4, width, length)
            continue
        connections = {terminal: groups[group][terminal] for terminal in TERMINALS}
        array.instances.append((f"XU{row}_{column}", unit, connections | {"b": rail}))
        _stack(array, x + gate_x, y + gate_y, with_mcon=False)
        _stub(array, x + gate_x, y + gate_y, y + offsets[connections["g"]])
        _stub(array, x + drain_x, y + drain_y, y + offsets[connections["d"]])
        stubs += [x + gate_x, x + drain_x]
        if connections["s"] == rail:
            array.rect("met1", x + column_left, y + body_top, x + column_right, y + column_bottom)
        else:
            _stub(array, x + source_x, y + source_y, y + offsets[connections["s"]])
            stubs.append(x + source_x)

    # without dummies the top row is active, so the top edge rises until the pins keep m3.2 to its tracks
    active_rows = range(border, placed_rows - border)
    highest = active_rows[-1] * pitch_y - uy0 + max(offsets.values()) + TRACK // 2
    top = max(placed_rows * pitch_y, highest + TRACK_SPACE + TRACK)

    # tracks across the array and trunks on met4 over both outer columns, the rail's place outermost
    trunks = {rail: (left + trunk_first, right - trunk_first)}
    for index, net in enumerate(nets):
        offset = trunk_first + (index + 1) * TRACK_PITCH
        trunks[net] = (left + offset, right - offset)

    # without dummies the outer units' stubs stand beyond the outer trunks, and the tracks reach them
    track_left = min(left + trunk_first, min(stubs)) - TRACK // 2
    track_right = max(right - trunk_first, max(stubs)) + TRACK // 2
    for net in nets:
        for row in active_rows:
            y = row * pitch_y - uy0 + offsets[net]
            array.rect("met3", track_left, y - TRACK // 2, track_right, y - TRACK // 2 + TRACK)
        for trunk_x in trunks[net]:
            bottom = border * pitch_y - uy0 + offsets[net] - TRACK // 2
            array.rect("met4", trunk_x - TRACK // 2, bottom, trunk_x - TRACK // 2 + TRACK, top)
            for row in active_rows:
                array.rect("via3", *centred(trunk_x, row * pitch_y - uy0 + offsets[net], VIA3))
            array.rect("via3", *centred(trunk_x, top - TRACK // 2, VIA3))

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

    # pins on met3 at the top edge: each trunk's top through via3, the rail from the ring's top side
    edge = array.bbox()[3]
    ring_y = top + clearance + thickness // 2
    for trunk_x in trunks[rail]:
        array.rect("via", *centred(trunk_x, ring_y, VIA))
        array.rect("met2", *centred(trunk_x, ring_y, TRACK))
        array.rect("via2", *centred(trunk_x, ring_y, VIA2))
        bottom = min(edge - PIN_LENGTH, ring_y - TRACK // 2)
        array.pin(rail, "met3", trunk_x - TRACK // 2, bottom, trunk_x - TRACK // 2 + TRACK, edge)
    for net in nets:
        for trunk_x in trunks[net]:
            bottom = min(edge - PIN_LENGTH, top - TRACK)
            array.pin(net, "met3", trunk_x - TRACK // 2, bottom, trunk_x - TRACK // 2 + TRACK, edge)
    array.boundary()
    array.order = order
    return array
