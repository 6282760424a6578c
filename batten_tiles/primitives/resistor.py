"""String of res_xhigh_po segments in series, joined on li, with a dummy segment at each end."""

import math

from batten_tiles import rules
from batten_tiles.component import Component, grid, microns, name_part
from batten_tiles.primitives.mos import IMPLANT, M1_END, MCON, MCON_PITCH, TAP, body_tap


def _g(rule):
    return grid(rule.value, rule.name)


CONTACT = _g(rules.RESISTOR_CONTACT)
CONTACT_LENGTH = _g(rules.RESISTOR_CONTACT_LENGTH)
CONTACT_PITCH = CONTACT + _g(rules.RESISTOR_CONTACT_SPACE)
POLY_ENC = _g(rules.LICON_POLY_ENCLOSURE)
LI_END = _g(rules.LI_ENCLOSURE)
HEAD = CONTACT_LENGTH + POLY_ENC
SPACE = _g(rules.RESISTOR_SPACE)
PSDM = _g(rules.RESISTOR_PSDM)
NPC = _g(rules.RESISTOR_NPC)
URPM = _g(rules.RESISTOR_URPM)


def resistor_model(w):
    return f"sky130_fd_pr__res_xhigh_po_{name_part(w)}"


def _check(w, squares, segments):
    width = grid(w, "w")
    if w < rules.RESISTOR_WIDTH.value - 1e-9:
        raise ValueError(f"w = {w:g} um is below {rules.RESISTOR_WIDTH.value:g} um ({rules.RESISTOR_WIDTH})")
    if not any(math.isclose(w, allowed, abs_tol=1e-9) for allowed in rules.RESISTOR_WIDTHS):
        widths = ", ".join(f"{allowed:g}" for allowed in rules.RESISTOR_WIDTHS)
        raise ValueError(f"w = {w:g} um is not a width of the kit's res_xhigh_po models ({widths} um, model bin)")
    if isinstance(squares, bool) or not isinstance(squares, (int, float)) or not math.isfinite(squares):
        raise ValueError(f"squares = {squares!r} is not a number of squares")
    length = grid(w * squares, f"l = w x squares = {w:g} x {squares:g}")
    if microns(length) < rules.RESISTOR_LENGTH.value - 1e-9:
        raise ValueError(f"l = w x squares = {microns(length):g} um is below {rules.RESISTOR_LENGTH.value:g} um "
                         f"({rules.RESISTOR_LENGTH})")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"segments = {segments!r} must be a whole number of segments, 1 or more")
    return width, length


def resistor_name(w, squares, segments, taps=False):
    name = f"xhigh_po_w{name_part(w)}_sq{name_part(squares)}_seg{segments}"
    return f"{name}_taps" if taps else name


def resistor_ports(segments, taps=False):
    return ["r0"] + ([f"t{index}" for index in range(1, segments)] if taps else []) + ["r1", "b"]


def resistor_devices(w=0.35, squares=143, segments=9):
    """The devices of the string, from its parameters alone: (name, model, (r0, r1, b), None, l).
    The binned models take no w. Both dummies are written with every terminal on b."""
    _, length = _check(w, squares, segments)
    nets = ["r0"] + [f"t{index}" for index in range(1, segments)] + ["r1"]
    l = microns(length)
    devices = [(f"XR{index + 1}", resistor_model(w), (nets[index], nets[index + 1], "b"), None, l)
               for index in range(segments)]
    devices += [(f"XD{index + 1}", resistor_model(w), ("b", "b", "b"), None, l) for index in range(2)]
    return devices


def _contacts(component, x, width, y):
    """The contact slots of one head whose slots start at y, and the head's li."""
    count = max(1, (width - 2 * POLY_ENC - CONTACT) // CONTACT_PITCH + 1)
    first = x + (width - (count - 1) * CONTACT_PITCH - CONTACT) // 2
    for index in range(count):
        cx = first + index * CONTACT_PITCH
        component.rect("licon", cx, y, cx + CONTACT, y + CONTACT_LENGTH)
    component.rect("li", x, y - LI_END, x + width, y + CONTACT_LENGTH + LI_END)


def _column(component, centre, y):
    """A column of mcons centred on x = centre over the li of a head whose slots start at y, and
    the box of the met1 strip that covers them."""
    bottom, top = y - LI_END, y + CONTACT_LENGTH + LI_END
    count = (top - bottom - MCON) // MCON_PITCH + 1
    first = bottom + (top - bottom - (count - 1) * MCON_PITCH - MCON) // 2
    cx = centre - MCON // 2
    for index in range(count):
        component.rect("mcon", cx, first + index * MCON_PITCH, cx + MCON, first + index * MCON_PITCH + MCON)
    return cx - M1_END, first - M1_END, cx + MCON + M1_END, first + (count - 1) * MCON_PITCH + MCON + M1_END


def resistor(w=0.35, squares=143, segments=9, taps=False, name=None):
    """segments identical res_xhigh_po bodies of width w and squares squares, side by side and
    joined in series at alternate ends, between a dummy segment at each end; ports r0, r1 and b.
    With taps, every joint is a port as well, t1 next to r0."""
    width, length = _check(w, squares, segments)
    if not isinstance(taps, bool):
        raise ValueError(f"taps = {taps!r} must be True or False")
    string = Component(name or resistor_name(w, squares, segments, taps), resistor_ports(segments, taps))
    pitch = width + SPACE
    count = segments + 2
    lower, upper = -CONTACT_LENGTH, length

    # bodies, heads and head contacts; segment k = 1 .. segments is active, 0 and the last are dummies
    for k in range(count):
        x = k * pitch
        string.rect("poly", x, -HEAD, x + width, length + HEAD)
        string.rect("poly_res", x, 0, x + width, length)
        for y in (lower, upper):
            _contacts(string, x, width, y)

    # series joints, top after an odd active segment and bottom after an even one
    for k in range(1, segments):
        y = upper if k % 2 else lower
        string.rect("li", k * pitch, y - LI_END, (k + 1) * pitch + width, y + CONTACT_LENGTH + LI_END)
        if taps:
            string.pin(f"t{k}", "met1", *_column(string, k * pitch + (pitch + width) // 2, y))

    # substrate tap below, keeping poly.9 from the heads
    right = (count - 1) * pitch + width
    tap_top = -HEAD - SPACE
    tap_bottom = body_tap(string, 0, right, tap_top)

    # ends of the string
    last_y = lower if segments % 2 == 0 else upper
    for port, (k, y) in (("r0", (1, lower)), ("r1", (segments, last_y))):
        string.pin(port, "met1", *_column(string, k * pitch + width // 2, y))

    # dummies on b: both heads strapped down to the tap on met1
    for k in (0, count - 1):
        centre = k * pitch + width // 2
        x0, _, x1, _ = _column(string, centre, lower)
        _, _, _, top = _column(string, centre, upper)
        string.rect("met1", x0, tap_top - TAP // 2, x1, top)

    # implants and markers
    string.rect("psdm", -IMPLANT, tap_bottom - IMPLANT, right + IMPLANT, length + HEAD + PSDM)
    string.rect("npc", -NPC, -HEAD - NPC, right + NPC, length + HEAD + NPC)
    string.rect("urpm", -URPM, -HEAD - URPM, right + URPM, length + HEAD + URPM)
    string.boundary()

    string.devices = resistor_devices(w, squares, segments)
    return string
