"""Guard rings: p+ tap on the substrate, and n+ tap in an n-well loop."""

from batten_tiles import rules
from batten_tiles.component import RING_PROPERTY, Component, grid, name_part
from batten_tiles.primitives.mos import HVI, IMPLANT, LICON, LICON_PITCH, MCON, MCON_PITCH, NWELL_NTAP

TAP_MIN = rules.LICON.value + 2 * rules.TAP_CONTACT_ENCLOSURE.value
IMPLANT_SPACE = rules.Rule("psd.1", 0.38, "implant spacing")
END = grid(rules.TAP_CONTACT_END.value)

# content to inner edge: the ring's implant reaches 0.125 um into the box, and the content's own
# implant and hvi stand 0.18 um out of its taps, so psd.1 needs 0.45 um; the n-well ring's well
# reaches 0.33 um in, and thick-oxide n+ diffusion keeps 0.43 um from it
CLEARANCE = {"ptap": 0.5, "nwell": 1.0}


def ring_name(kind, box, width, content=None):
    name = f"{kind}_ring_{name_part(box[0])}x{name_part(box[1])}_t{name_part(width)}"
    return f"{name}_{content.name}" if content is not None else name


def _check(box, width, smallest, rule):
    if not isinstance(box, (tuple, list)) or len(box) != 2:
        raise ValueError(f"box = {box!r} must be (width, height) in um")
    inner = [grid(side, "box") for side in box]
    thickness = grid(width, "width")
    if width < TAP_MIN - 1e-9:
        raise ValueError(f"width = {width:g} um is below {TAP_MIN:g} um, the narrowest tap that holds a "
                         f"contact ({rules.LICON.name} and {rules.TAP_CONTACT_ENCLOSURE.name})")
    for side in box:
        if side < smallest - 1e-9:
            raise ValueError(f"box side {side:g} um is below {smallest:g} um ({rule})")
    return inner, thickness


def _loop(unit, layer, x0, y0, x1, y1, thickness, kind=None):
    """A closed loop of the given thickness whose inner edge is the box (x0, y0, x1, y1). With kind,
    its shapes carry the ring property that the layout check reads."""
    sides = [
        unit.rect(layer, x0 - thickness, y0 - thickness, x1 + thickness, y0),
        unit.rect(layer, x0 - thickness, y1, x1 + thickness, y1 + thickness),
        unit.rect(layer, x0 - thickness, y0, x0, y1),
        unit.rect(layer, x1, y0, x1 + thickness, y1),
    ]
    if kind is not None:
        for side in sides:
            side.set_gds_property(RING_PROPERTY, kind)


def _row(start, stop, size, pitch):
    """Cut positions along a run from start to stop, centred, END from either end."""
    count = (stop - start - 2 * END - size) // pitch + 1
    if count < 1:
        return []
    first = start + (stop - start - (count - 1) * pitch - size) // 2
    return [first + index * pitch for index in range(count)]


def _cuts(unit, layer, width, height, thickness, size, pitch):
    offset = (thickness - size) // 2
    for x in _row(-thickness, width + thickness, size, pitch):
        unit.rect(layer, x, -thickness + offset, x + size, -thickness + offset + size)
        unit.rect(layer, x, height + offset, x + size, height + offset + size)
    space = pitch - size
    for y in _row(offset + space - END, height - offset - space + END, size, pitch):
        unit.rect(layer, -thickness + offset, y, -thickness + offset + size, y + size)
        unit.rect(layer, width + offset, y, width + offset + size, y + size)


def _tap_loop(unit, kind, width, height, thickness):
    _loop(unit, "tap", 0, 0, width, height, thickness, kind)
    _cuts(unit, "licon", width, height, thickness, LICON, LICON_PITCH)
    _loop(unit, "li", 0, 0, width, height, thickness)
    _cuts(unit, "mcon", width, height, thickness, MCON, MCON_PITCH)
    _loop(unit, "met1", 0, 0, width, height, thickness, kind)


def _enclose(ring, kind, content, width, height):
    """Centres content in the box. An nfet's body pin b is the substrate, the p-tap ring's net. A pfet's
    body is its n-well: inside an n-well ring the wells are one, on the ring's net vdd, and inside a
    p-tap ring it keeps a port b of its own."""
    x0, y0, x1, y1 = content.bbox()
    clearance = grid(CLEARANCE[kind])
    if x1 - x0 + 2 * clearance > width or y1 - y0 + 2 * clearance > height:
        raise ValueError(f"{content.name} does not fit in the box with {CLEARANCE[kind]:g} um to the ring")
    body = "vss"
    if holds_pfet(content):
        body = "vdd" if kind == "nwell" else "b"
    nets = {port: port for port in content.ports} | {"b": body}
    ring.ports += [nets[port] for port in content.ports if nets[port] not in ring.ports]
    ring.place(content, (width - (x1 - x0)) // 2 - x0, (height - (y1 - y0)) // 2 - y0, nets)


def holds_pfet(content):
    """Whether the content draws an n-well of its own, as a pfet does."""
    return any(True for _ in content.boxes("nwell"))


def _ring(kind, box, width, content, name):
    port, implant, smallest, rule = {
        "ptap": ("vss", "psdm", IMPLANT_SPACE.value + 2 * rules.IMPLANT_ENCLOSURE.value, IMPLANT_SPACE),
        "nwell": ("vdd", "nsdm", rules.NWELL_SPACE.value + 2 * rules.NWELL_NTAP_ENCLOSURE.value, rules.NWELL_SPACE),
    }[kind]
    (inner_w, inner_h), thickness = _check(box, width, smallest, rule)
    ring = Component(name or ring_name(kind, box, width, content), [port])
    if content is not None:
        _enclose(ring, kind, content, inner_w, inner_h)
    _tap_loop(ring, kind, inner_w, inner_h, thickness)
    ring.rings = 1
    _loop(ring, implant, IMPLANT, IMPLANT, inner_w - IMPLANT, inner_h - IMPLANT, thickness + 2 * IMPLANT)
    outer = thickness + HVI
    if kind == "nwell":
        _loop(ring, "nwell", NWELL_NTAP, NWELL_NTAP, inner_w - NWELL_NTAP, inner_h - NWELL_NTAP,
              thickness + 2 * NWELL_NTAP, kind)
        outer = thickness + NWELL_NTAP

        # a pfet's well and the ring's are one well, since two apart must keep nwell.8
        if content is not None and holds_pfet(content):
            ring.rect("nwell", 0, 0, inner_w, inner_h)
    ring.rect("hvi", -outer, -outer, inner_w + outer, inner_h + outer)
    ring.pin(port, "met1", -thickness, -thickness, inner_w + thickness, 0)
    ring.boundary()
    return ring


def ptap_ring(box=(10.0, 10.0), width=0.29, content=None, name=None):
    """A closed p+ tap loop around box, contacted to a met1 loop; port vss."""
    return _ring("ptap", box, width, content, name)


def nwell_ring(box=(10.0, 10.0), width=0.29, content=None, name=None):
    """A closed n+ tap loop in a closed n-well loop around box, contacted to a met1 loop; port vdd."""
    return _ring("nwell", box, width, content, name)
