"""Logic cells drawn as columns of an nfet above a pfet over a met1 channel."""

from batten_tiles import rules
from batten_tiles.component import Component, centred, grid, microns
from batten_tiles.primitives import mos
from batten_tiles.primitives.mirror import PAD, TRACK, VIA2
from batten_tiles.primitives.mos import M1_COLUMN, M1_SPACE, VIA, VIA_END

RAILS = {"nfet": "vss", "pfet": "vdd"}

ENCLOSURE = (M1_COLUMN - VIA) // 2
M2_SPACE = grid(rules.MET2_SPACE.value, rules.MET2_SPACE.name)
M3_SPACE = grid(rules.MET3_SPACE.value, rules.MET3_SPACE.name)
VIA_SPACE = grid(rules.VIA_SPACE.value, rules.VIA_SPACE.name)
LI_SPACE = grid(rules.LI_SPACE.value, rules.LI_SPACE.name)
CONTACT_DIFF_SPACE = grid(rules.POLY_CONTACT_DIFF_SPACE.value, rules.POLY_CONTACT_DIFF_SPACE.name)
FACING = (("li", "li", LI_SPACE), ("licon", "diff", CONTACT_DIFF_SPACE), ("diff", "licon", CONTACT_DIFF_SPACE))
TRACK_PITCH = M1_COLUMN + M1_SPACE
PIN_LENGTH = grid(0.8, "pin length")

# least rise from the track of a pfet wire to that of an nfet wire that passes it: the reach of both
# landings and met2 spacing between them
WIRE_GAP = VIA + 2 * VIA_END + M2_SPACE


def _pin(unit, port):
    (_, box), = unit.pins[port]
    return box


def _column(unit, port):
    """The met1 column under a unit's source or drain pin."""
    x0, _, x1, _ = _pin(unit, port)
    others = (_pin(unit, "g"), _pin(unit, "b"))
    (box,) = [box for box in unit.boxes("met1") if box[0] < (x0 + x1) // 2 < box[2] and box not in others]
    return box


def _reach(unit):
    """Left and right edge of a unit's met1, its body strip aside."""
    boxes = [box for box in unit.boxes("met1") if box != _pin(unit, "b")]
    return min(box[0] for box in boxes), max(box[2] for box in boxes)


def _offset(left, right):
    """Least distance from a unit's origin to that of the unit on its right: met1 clear of met1 over the
    whole height, and each of the other shapes clear of those that face it. A tall device beside a short
    one brings its drain's li and diffusion level with the short one's gate contact."""
    offset = _reach(left)[1] + M1_SPACE - _reach(right)[0]
    for left_layer, right_layer, space in FACING:
        for a in _device_boxes(left, left_layer):
            for b in _device_boxes(right, right_layer):
                if a[1] < b[3] + space and b[1] < a[3] + space:
                    offset = max(offset, a[2] + space - b[0])
    return offset


def _device_boxes(unit, layer):
    """A unit's shapes on a layer, less those on its body strip, which the row joins to its neighbours'."""
    strip = _pin(unit, "b")
    return [box for box in unit.boxes(layer) if not strip[1] <= (box[1] + box[3]) // 2 <= strip[3]]


def _band(unit):
    """Bottom of the met1 that carries a pfet's gate pad to the right, clear of its source column."""
    return max(_pin(unit, "g")[1], _column(unit, "s")[3] + M1_SPACE)


class Site:
    """A unit in its column, with the left edge of the via where the channel picks up each terminal.
    A pfet's gate via lies left of its own drain and of that of the nfet above it, which is the nearer
    of the two when the pfet is the longer."""

    def __init__(self, unit, kind, x, device, above=None):
        self.unit, self.kind, self.x, self.y = unit, kind, x, 0
        self.name, _, self.drain, self.gate, self.source = device
        self.nets = {"d": self.drain, "g": self.gate, "s": self.source, "b": RAILS[kind]}
        gate, drain = _pin(unit, "g"), _pin(unit, "d")
        if kind == "nfet":
            gate_via = gate[2] - ENCLOSURE - VIA
        else:
            right = drain[0] if above is None else min(drain[0], _pin(above.unit, "d")[0] + above.x - x)
            gate_via = (gate[2] + right) // 2 - VIA // 2
        self.via = {"g": x + gate_via, "d": x + (drain[0] + drain[2]) // 2 - VIA // 2}

        # a pfet's source wire climbs past its own gate wire, so it keeps left of it
        source = _pin(unit, "s")
        source_via = (source[0] + source[2]) // 2 - VIA // 2
        if kind == "pfet":
            source_via = min(source_via, gate_via - 2 * ENCLOSURE - M2_SPACE - VIA)
            if source_via + VIA + ENCLOSURE <= source[0]:
                raise ValueError(f"{self.name}: the source wire cannot reach the source pin clear of the gate "
                                 f"wire by {rules.MET2_SPACE}")
        self.via["s"] = x + source_via

    def box(self, box):
        x0, y0, x1, y1 = box
        return self.x + x0, self.y + y0, self.x + x1, self.y + y1

    def wire(self, port):
        """x span of the met2 wire from a terminal into the channel. An nfet gate wire is narrower than
        its vias' landings, to pass the source pin."""
        x0, x1 = self.via[port] - ENCLOSURE, self.via[port] + VIA + ENCLOSURE
        if self.kind == "nfet" and port == "g":
            x1 = self.x + _pin(self.unit, "s")[0] - M2_SPACE
        return x0, x1

    def end(self, port):
        """Where the wire meets the unit: below an nfet, above a pfet."""
        if port == "g":
            return self.y + (_pin(self.unit, "g")[1] if self.kind == "nfet" else _band(self.unit))
        pin = _pin(self.unit, port)
        return self.y + (pin[3] if self.kind == "nfet" else pin[1])


def _joined(row):
    """Indices of the units whose drain is strapped to the source of the unit on their right."""
    joined = set()
    for index, site in enumerate(row):
        if site.source == site.nets["b"]:
            continue
        if index > 0 and row[index - 1].drain == site.source:
            joined.add(index - 1)
    return joined


def _terminals(rows, pinned=()):
    """(net, site, port) of every terminal that the channel joins: each gate, each drain whose net
    goes further than the strap to its neighbour, and each source on neither its rail nor a strap.
    A drain on its own rail is strapped to the body strip instead."""
    uses = {net: 1 for net in pinned}
    for row in rows:
        for site in row:
            for port in ("d", "g", "s"):
                uses[site.nets[port]] = uses.get(site.nets[port], 0) + 1
    found = []
    for row in rows:
        joined = _joined(row)
        for index, site in enumerate(row):
            found.append((site.gate, site, "g"))
            if site.source != site.nets["b"] and index - 1 not in joined:
                found.append((site.source, site, "s"))
            if site.drain == site.nets["b"]:
                continue
            if index not in joined or uses[site.drain] > 2:
                found.append((site.drain, site, "d"))
    return found


def _tracks(spans, floors):
    """Packs met1 spans {net: (x0, x1)} into tracks, highest floor {net: y} first: a net joins the
    first track with room for it that is no lower than its floor. Returns the bottom of each net's
    track, the tracks stacked from their floors one pitch apart."""
    tracks = []
    for net in sorted(spans, key=lambda net: (-floors[net], spans[net])):
        x0, x1 = spans[net]
        for floor, members in tracks:
            clear = all(x1 + M1_SPACE <= spans[other][0] or spans[other][1] + M1_SPACE <= x0 for other in members)
            if floor >= floors[net] and clear:
                members.append(net)
                break
        else:
            tracks.append((floors[net], [net]))
    found, y = {}, None
    for floor, members in sorted(tracks, key=lambda track: track[0]):
        y = floor if y is None else max(floor, y + TRACK_PITCH)
        found.update({net: y for net in members})
    return found


def _straps(cell, row):
    joined = _joined(row)
    for index, site in enumerate(row):
        source = _column(site.unit, "s")
        body = _pin(site.unit, "b")
        if site.source == site.nets["b"]:
            cell.rect("met1", *site.box((source[0], body[3], source[2], source[1])))
        elif index - 1 in joined:
            left = row[index - 1]
            drain = _column(left.unit, "d")
            y0 = max(drain[1], source[1])
            cell.rect("met1", left.x + drain[0], site.y + y0, site.x + source[2], site.y + y0 + M1_COLUMN)
        if site.drain == site.nets["b"]:
            drain = _column(site.unit, "d")
            cell.rect("met1", *site.box((drain[0], body[3], drain[2], drain[1])))


def _gate_vias(cell, row):
    """nfet: a via on the gate pad, grown upwards to hold it. pfet: the pad carried right on met1 to a
    via between the nfet gate wire above and the drain pin."""
    for site in row:
        gate = _pin(site.unit, "g")
        via_x = site.via["g"] - site.x
        if site.kind == "nfet":
            cell.rect("met1", *site.box((gate[0], gate[1], gate[2], gate[1] + PAD)))
            cell.rect("met2", *site.box((via_x - ENCLOSURE, gate[1], gate[2], gate[1] + PAD)))
            bottom = gate[1]
        else:
            bottom = _band(site.unit)
            cell.rect("met1", *site.box((gate[0], bottom, via_x + VIA + ENCLOSURE, bottom + PAD)))
        cell.rect("via", *site.box((via_x, bottom + VIA_END, via_x + VIA, bottom + VIA_END + VIA)))


def _wire_x(site, port):
    """x span of a terminal's met2 wire and its landing on the track."""
    x0, x1 = site.wire(port)
    return min(x0, site.via[port] - ENCLOSURE), max(x1, site.via[port] + VIA + ENCLOSURE)


def _under(terminals):
    """{net: nets whose track must lie a wire gap below its own}, for each nfet wire that would pass
    a pfet wire of another net closer than met2 spacing."""
    under = {}
    for net, site, port in terminals:
        if site.kind != "nfet":
            continue
        x0, x1 = _wire_x(site, port)
        for other, below, side in terminals:
            if below.kind == "pfet" and other != net:
                a0, a1 = _wire_x(below, side)
                if x0 < a1 + M2_SPACE and a0 < x1 + M2_SPACE:
                    under.setdefault(net, set()).add(other)
    return under


def _layered(spans, floors, under):
    """Packs spans into tracks as _tracks does, with each net placed only after the nets that must lie
    below it, and at least a wire gap above them."""
    rows, found, waiting = [], {}, set(spans)
    while waiting:
        ready = [net for net in waiting if under.get(net, set()) <= found.keys()]
        if not ready:
            stuck = sorted(net for net in waiting if under.get(net, set()) & waiting)
            raise ValueError(f"the nfet and pfet wires of {' and '.join(stuck)} cross in a loop; no order of "
                             f"tracks keeps them {rules.MET2_SPACE} apart")
        net = min(ready, key=lambda net: (floors[net], spans[net]))
        least = max([floors[net]] + [found[lower] + WIRE_GAP for lower in under.get(net, ())])
        x0, x1 = spans[net]
        for y, members in rows:
            clear = all(x1 + M1_SPACE <= spans[other][0] or spans[other][1] + M1_SPACE <= x0 for other in members)
            if y >= least and clear:
                members.append(net)
                found[net] = y
                break
        else:
            found[net] = least if not rows else max(least, rows[-1][0] + TRACK_PITCH)
            rows.append((found[net], [net]))
        waiting.discard(net)
    return found


def _places(nets, terminals, rows, spans, width, taken):
    """The x of each net's pin, nearest the middle of its track. Its pads keep met2 spacing at any height
    of the channel from the wires and landings of other nets and from the pfets' drain pins, and on a
    rail from the source pins of that row. A pad of a signal may also sit on a wire or landing of its
    own, but not just beside one. Its run keeps met3 spacing from the other pins and from the x spans
    already taken."""
    half = TRACK // 2
    nrow, prow = rows

    def pins(row, port):
        return [(site.x + _pin(site.unit, port)[0], site.x + _pin(site.unit, port)[2]) for site in row]

    wires = [(net, x) for net, site, port in terminals
             for x in (site.wire(port), (site.via[port] - ENCLOSURE, site.via[port] + VIA + ENCLOSURE))]
    sources = {"vss": pins(nrow, "s"), "vdd": pins(prow, "s")}
    def length(net):
        x0, x1 = spans.get(net, (0, 0))
        return x1 - x0

    found = {}
    for net in sorted(nets, key=lambda net: (net not in RAILS.values(), length(net), net)):
        signal = net not in RAILS.values()
        whole = [x for other, x in wires if other != net or not signal] + pins(prow, "d") + sources.get(net, [])
        blocked = [(x0 - M2_SPACE - half, x1 + M2_SPACE + half) for x0, x1 in whole]
        blocked += [gap for other, (x0, x1) in wires if other == net and signal
                    for gap in ((x0 - M2_SPACE - half, x0 - half), (x1 + half, x1 + M2_SPACE + half))]
        blocked += [(x - TRACK - M3_SPACE, x + TRACK + M3_SPACE) for x in found.values()]
        blocked += [(x0 - M3_SPACE - half, x1 + M3_SPACE + half) for x0, x1 in taken]
        places = _outside([(half, width - half)], blocked)
        if not places:
            raise ValueError(f"{net}: no place for its pin {rules.MET2_SPACE} clear of every wire and "
                             f"{rules.MET3_SPACE} clear of the other pins")
        found[net] = _nearest(places, sum(spans[net]) // 2 if net in spans else width // 2)
    return found


def _plan(nrow, prow, pinned, width, taken):
    """The channel's terminals, the met1 span of each net, the bottom of its track and the x of each
    pinned net's pin, which its track reaches. A track is as low as the met1 of the pfets under it
    allows, and an nfet wire that passes a pfet wire of another net ends on a track above that net's."""
    terminals = _terminals([nrow, prow], [net for net in pinned if net not in RAILS.values()])
    spans = {}
    for net, site, port in terminals:
        x0, x1 = spans.get(net, (site.via[port], site.via[port]))
        spans[net] = min(x0, site.via[port]), max(x1, site.via[port])
    spans = {net: (x0 - VIA_END, x1 + VIA + VIA_END) for net, (x0, x1) in spans.items()}
    pinned = list(pinned) + [rail for rail in RAILS.values() if rail in spans and rail not in pinned]
    places = _places(pinned, terminals, [nrow, prow], spans, width, taken) if pinned else {}
    cover = VIA // 2 + VIA_END
    for net, x in places.items():
        if net in spans:
            spans[net] = min(spans[net][0], x - cover), max(spans[net][1], x + cover)
    tops = []
    for site in prow:
        left, right = _reach(site.unit)
        top = max(max(box[3] for box in site.unit.boxes("met1")), _band(site.unit) + PAD)
        tops.append((site.x + left - M1_SPACE, site.x + right + M1_SPACE, site.y + top + M1_SPACE))
    lowest = min(top for _, _, top in tops)
    floors = {net: max((top for left, right, top in tops if left < x1 and x0 < right), default=lowest)
              for net, (x0, x1) in spans.items()}
    track_y = _tracks(spans, floors)
    under = _under(terminals)
    if any(track_y[net] < track_y[lower] + WIRE_GAP for net, lowers in under.items() for lower in lowers):
        track_y = _layered(spans, floors, under)
    return terminals, spans, track_y, places


def _route(cell, terminals, spans, track_y, fixed):
    for net, (x0, x1) in spans.items():
        cell.rect("met1", x0, track_y[net], x1, track_y[net] + M1_COLUMN)
    shapes = []
    drawn = set()
    for net, site, port in terminals:
        via_x, via_y = site.via[port], track_y[net] + ENCLOSURE
        if (via_x, via_y) not in drawn:
            # two landings of a net nearer than met2 spacing become one, on one via if the two are too close
            near = [x for x, y in drawn if y == via_y and abs(x - via_x) < VIA + 2 * ENCLOSURE + M2_SPACE]
            drawn.add((via_x, via_y))
            if not any(abs(x - via_x) < VIA + VIA_SPACE for x in near):
                shapes.append((net, "via", (via_x, via_y, via_x + VIA, via_y + VIA)))
            x0, x1 = min([via_x] + near), max([via_x] + near)
            shapes.append((net, "met2", (x0 - ENCLOSURE, via_y - VIA_END, x1 + VIA + ENCLOSURE,
                                         via_y + VIA + VIA_END)))
        x0, x1 = site.wire(port)
        if site.kind == "nfet":
            shapes.append((net, "met2", (x0, via_y - VIA_END, x1, site.end(port))))
        else:
            shapes.append((net, "met2", (x0, site.end(port), x1, via_y + VIA + VIA_END)))
    _apart([(net, box) for net, layer, box in shapes if layer == "met2"], fixed)
    for _, layer, box in shapes:
        cell.rect(layer, *box)


def _apart(wires, fixed):
    """Refuses met2 wires of two nets closer than met2 spacing, to each other or to the units' met2,
    as where a long unit's gate wire would meet the drain wire of a short one in the same column."""
    for index, (net, (x0, y0, x1, y1)) in enumerate(wires):
        for other, (a0, b0, a1, b1) in wires[index + 1:] + fixed:
            near = x0 < a1 + M2_SPACE and a0 < x1 + M2_SPACE and y0 < b1 + M2_SPACE and b0 < y1 + M2_SPACE
            if near and net != other:
                raise ValueError(f"met2 wires of {net} and {other} meet near x = {max(x0, a0)}, closer than "
                                 f"{rules.MET2_SPACE}")


def _fixed(rows):
    """The units' met2 pins and the nfet gate pads, each with its net."""
    found = []
    for row in rows:
        for site in row:
            for port, shapes in site.unit.pins.items():
                found.extend((site.nets[port], site.box(box)) for layer, box in shapes if layer == "met2")
            if site.kind == "nfet":
                gate = _pin(site.unit, "g")
                via_x = site.via["g"] - site.x
                found.append((site.gate, site.box((via_x - ENCLOSURE, gate[1], gate[2], gate[1] + PAD))))
    return found


def _pads(nrow, pins):
    by_name = {site.name: site for site in nrow}
    pads = {}
    for port, name in pins.items():
        site = by_name[name]
        if site.gate == port:
            x0, y0 = site.via["g"] - ENCLOSURE, site.end("g")
            pads[port] = (x0, y0, x0 + TRACK, y0 + TRACK)
        else:
            x0, y0, x1, y1 = site.box(_pin(site.unit, "d"))
            pads[port] = (x1 - TRACK, (y0 + y1 - TRACK) // 2, x1, (y0 + y1 + TRACK) // 2)
    return pads


def _pins(cell, nrow, pins):
    """A via2 pad on the gate via's landing or on the drain pin of each pin's nfet, widened away from
    the neighbour's met2 on the other side, and met3 from the pad to the top edge. Returns the top."""
    pads = _pads(nrow, pins)
    edges = sorted((x0, x1, port) for port, (x0, _, x1, _) in pads.items())
    for (_, right, port), (left, _, other) in zip(edges, edges[1:]):
        if left - right < M3_SPACE:
            raise ValueError(f"pins {port} and {other} are closer than {rules.MET3_SPACE}")
    top = max([box[3] for box in pads.values()] + [site.y + site.unit.bbox()[3] for site in nrow])
    for port, (x0, y0, x1, y1) in pads.items():
        cell.rect("met2", x0, y0, x1, y1)
        cell.rect("via2", *centred((x0 + x1) // 2, (y0 + y1) // 2, VIA2))
        cell.pin(port, "met3", x0, top - PIN_LENGTH, x1, top)
    return top


def _outside(intervals, blocked):
    """The parts of closed integer intervals outside each open interval of blocked."""
    for a, b in blocked:
        intervals = [part for x0, x1 in intervals
                     for part in ((x0, min(x1, a)), (max(x0, b), x1)) if part[0] <= part[1]]
    return intervals


def _near(box, other, space):
    x0, y0, x1, y1 = box
    a0, b0, a1, b1 = other
    return x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space


def _close(box, other, space):
    """Whether two boxes come closer than space without touching."""
    return _near(box, other, space) and not _near(box, other, 1)


def _nearest(intervals, x):
    return min((min(max(x, x0), x1) for x0, x1 in intervals), key=lambda place: (abs(place - x), place))


def _stacks(cell, places, track_y, rails, top):
    """A via stack on the track, on the rail strip or on both of each pinned net, and met3 from the
    lowest to the top edge."""
    half = TRACK // 2
    metal = list(cell.boxes("met2"))
    vias = list(cell.boxes("via"))
    for net, x in places.items():
        heights = [track_y[net] + M1_COLUMN // 2] if net in track_y else []
        heights += [sum(rails[net]) // 2] if net in rails else []
        if not heights:
            raise ValueError(f"{net}: no track or rail carries it to a pin")
        pads = [centred(x, y, TRACK) for y in heights]
        if len(pads) == 2 and _near(*pads, M2_SPACE):
            pads = [(x - half, min(heights) - half, x + half, max(heights) + half)]
        for pad in pads:
            if any(_close(pad, box, M2_SPACE) for box in metal):
                raise ValueError(f"{net}: the pad of its pin at x = {x} comes closer than {rules.MET2_SPACE}")
            cell.rect("met2", *pad)

        # a pad on a landing of its own net takes the track through that landing's via
        for y in heights:
            via = centred(x, y, VIA)
            if not any(_near(via, box, VIA_SPACE) for box in vias):
                cell.rect("via", *via)
            cell.rect("via2", *centred(x, y, VIA2))
        cell.rect("met3", x - half, min(heights) - half, x + half, top)
        cell.pin(net, "met3", x - half, top - PIN_LENGTH, x + half, top)


def _fill(cell, row, layer, x0, x1, keep=lambda site, box: True):
    """One shape on a layer along the row, as high as the lowest of the units' shapes there, and one
    across each gap between neighbours as high as the lower of the two, so that two tall units leave
    no notch between them."""
    boxes = [[site.box(box) for box in site.unit.boxes(layer) if keep(site, box)] for site in row]
    every = [box for found in boxes for box in found]
    if every:
        cell.rect(layer, x0, max(box[1] for box in every), x1, min(box[3] for box in every))
    for left, right in zip(boxes, boxes[1:]):
        if left and right:
            pair = left + right
            cell.rect(layer, min(box[0] for box in pair), max(box[1] for box in pair),
                      max(box[2] for box in pair), min(box[3] for box in pair))


def _at_body(site, box):
    body = _pin(site.unit, "b")
    return body[1] <= (box[1] + box[3]) // 2 <= body[3]


def _reached(unit, kind):
    """Refuses a unit whose diffusion lies farther from the contacts of its body tap than Magic's
    latch-up check reaches."""
    body = _pin(unit, "b")
    contacts = [box[3] for box in unit.boxes("licon") if body[1] <= box[1] and box[3] <= body[3]]
    reach = max(box[3] for box in unit.boxes("diff")) - max(contacts)
    if reach > grid(rules.TAP_REACH[kind].value, rules.TAP_REACH[kind].name):
        raise ValueError(f"{unit.name}: its diffusion reaches {microns(reach):g} um from the contacts of its body "
                         f"tap ({rules.TAP_REACH[kind]})")
    return unit


def _check_columns(columns):
    names = set()
    for column in columns:
        if len(column) != 2 or all(device is None for device in column):
            raise ValueError(f"column {column!r} must be an nfet and a pfet, one of them None at most")
        for device in column:
            if device is None:
                continue
            if len(device) != 5:
                raise ValueError(f"device {device!r} must be (name, size, drain, gate, source)")
            if device[0] in names:
                raise ValueError(f"device {device[0]} is drawn twice")
            names.add(device[0])


def logic_cell(name, ports, columns, pins, logic):
    """Columns of an nfet above a pfet over a met1 channel, the signal pins on met3 at the top edge,
    vss and vdd on met1 along the nfet and the pfet body strips. Either device of a column may be
    None, which leaves its place in that row empty. pins names the nfet that carries each signal pin;
    a port named with None is pinned from its channel track instead, and vdd or vss from its rail."""
    cell = Component(name, ports)
    units = {}

    def unit(kind, size):
        w, l = logic[size]["w"], logic[size]["l"]
        if (kind, w, l) not in units:
            units[kind, w, l] = _reached(mos(kind=kind, w=w, l=l), kind)
        return units[kind, w, l]

    # column pitch: met1 of one unit to that of the next in each row, over an empty place if need be
    _check_columns(columns)
    stacks = [[None if device is None else unit(kind, device[1]) for kind, device in zip(("nfet", "pfet"), column)]
              for column in columns]
    origins = [-min(member.bbox()[0] for member in stacks[0] if member is not None)]
    last = [(0, member) for member in stacks[0]]
    for there in stacks[1:]:
        origin = origins[-1]
        for (index, left), right in zip(last, there):
            if left is not None and right is not None:
                origin = max(origin, origins[index] + _offset(left, right))
        origins.append(origin)
        last = [previous if right is None else (len(origins) - 1, right) for previous, right in zip(last, there)]
    nfets = [None if n is None else Site(nfet, "nfet", x, n) for x, (nfet, _), (n, _) in zip(origins, stacks, columns)]
    nrow = [site for site in nfets if site is not None]
    prow = [Site(pfet, "pfet", x, p, above) for x, (_, pfet), (_, p), above in zip(origins, stacks, columns, nfets)
            if p is not None]
    width = max(site.x + site.unit.bbox()[2] for site in nrow + prow)

    # pfets on the bottom edge, the channel, and the nfets on its highest track
    p_y = -min(site.unit.bbox()[1] for site in prow)
    for site in prow:
        site.y = p_y
    stacked = [port for port, name in pins.items() if name is None]
    pads = _pads(nrow, {port: name for port, name in pins.items() if name is not None})
    terminals, spans, track_y, places = _plan(nrow, prow, stacked, width, [box[::2] for box in pads.values()])
    n_y = max(track_y.values()) + TRACK_PITCH - min(_pin(site.unit, "b")[1] for site in nrow)
    for row, y in ((prow, p_y), (nrow, n_y)):
        for site in row:
            site.y = y
            cell.place(site.unit, site.x, y, site.nets, name=site.name, labels=False)
        _straps(cell, row)
        _gate_vias(cell, row)
    _route(cell, terminals, spans, track_y, _fixed([nrow, prow]))
    top = _pins(cell, nrow, {port: name for port, name in pins.items() if name is not None})

    # met3 pins from the channel and the rails; a rail that the channel carries is joined to it there
    rails = {rail: row[0].box(_pin(row[0].unit, "b"))[1::2] for row, rail in ((nrow, "vss"), (prow, "vdd"))}
    _stacks(cell, places, track_y, rails, top)

    # rails on the body strips, and taps and implants joined along each row
    for row, rail in ((nrow, "vss"), (prow, "vdd")):
        first, last = row[0].box(_pin(row[0].unit, "b")), row[-1].box(_pin(row[-1].unit, "b"))
        cell.pin(rail, "met1", 0, first[1], width, first[3])
        _fill(cell, row, "tap", first[0], last[2])
        _fill(cell, row, "li", first[0], last[2], _at_body)
        for layer in ("nsdm", "psdm"):
            _fill(cell, row, layer, 0, width, _at_body)
            _fill(cell, row, layer, 0, width, lambda site, box: not _at_body(site, box))
    _fill(cell, nrow, "hvntm", 0, width)

    # one n-well over the pfet row, and the thick-oxide marker over all
    wells = [site.box(box) for site in prow for box in site.unit.boxes("nwell")]
    cell.rect("nwell", 0, min(box[1] for box in wells), width, max(box[3] for box in wells))
    cell.rect("hvi", 0, 0, width, top)
    cell.boundary()
    return cell
