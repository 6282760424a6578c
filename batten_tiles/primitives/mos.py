"""Unit thick-oxide MOS, single or stacked with a cascode on one diffusion strip."""

import math

from batten_tiles import rules
from batten_tiles.component import Component, grid, microns, name_part

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}


def _g(rule):
    return grid(rule.value, rule.name)


LICON = _g(rules.LICON)
LICON_PITCH = LICON + _g(rules.LICON_SPACE)
MCON = _g(rules.MCON)
MCON_PITCH = MCON + _g(rules.MCON_SPACE)
VIA = _g(rules.VIA)
DIFF_ENC = _g(rules.LICON_DIFF_ENCLOSURE)
GATE_SPACE = max(_g(rules.LICON_GATE_SPACE), DIFF_ENC)
COLUMN = DIFF_ENC + LICON + GATE_SPACE
LI_END = _g(rules.LI_ENCLOSURE)
M1_END = _g(rules.MET1_MCON_END)
M1_COLUMN = VIA + 2 * _g(rules.MET1_VIA_ENCLOSURE)
M1_SPACE = _g(rules.MET1_SPACE)
VIA_END = _g(rules.MET1_VIA_END)
M2_END = _g(rules.MET2_VIA_END)
M2_BUS = VIA + 2 * _g(rules.MET2_VIA_ENCLOSURE)
POLY_ENC = _g(rules.LICON_POLY_ENCLOSURE)
BAR = LICON + 2 * POLY_ENC
CONTACT_DIFF = _g(rules.POLY_CONTACT_DIFF_SPACE)
NPC = _g(rules.NPC_ENCLOSURE)
ENDCAP = _g(rules.POLY_ENDCAP)
POLY_SPACE = _g(rules.POLY_SPACE)
PAD = MCON + 2 * M1_END
TAP = LICON + 2 * _g(rules.TAP_CONTACT_ENCLOSURE)
TAP_END = _g(rules.TAP_CONTACT_END)
IMPLANT = _g(rules.IMPLANT_ENCLOSURE)
HVI = _g(rules.HVI_ENCLOSURE)
HVNTM = _g(rules.HVNTM_ENCLOSURE)
NWELL_PDIFF = _g(rules.NWELL_PDIFF_ENCLOSURE)
NWELL_NTAP = _g(rules.NWELL_NTAP_ENCLOSURE)
DIFF_TAP = _g(rules.DIFF_TAP_SPACE)


def _check(kind, w, l, nf, lc):
    if kind not in MODELS:
        raise ValueError(f"unknown device type {kind!r}: the kit's thick-oxide devices here are "
                         f"{' and '.join(MODELS)} (g5v0d10v5)")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of fingers, 1 or more")
    lengths = {"w": w, "l": l} | ({"lc": lc} if lc is not None else {})
    steps = {name: grid(value, name) for name, value in lengths.items()}
    if w < rules.MODEL_W.value:
        raise ValueError(f"w = {w:g} um is below {rules.MODEL_W.value:g} um ({rules.MODEL_W})")
    if w > rules.MODEL_W_MAX.value:
        raise ValueError(f"w = {w:g} um is above {rules.MODEL_W_MAX.value:g} um ({rules.MODEL_W_MAX})")
    for name in ("l", "lc"):
        if name in lengths:
            if lengths[name] < rules.GATE_LENGTH.value:
                raise ValueError(f"{name} = {lengths[name]:g} um is below {rules.GATE_LENGTH.value:g} um "
                                 f"({rules.GATE_LENGTH})")
            if lengths[name] > rules.MODEL_L_MAX.value:
                raise ValueError(f"{name} = {lengths[name]:g} um is above {rules.MODEL_L_MAX.value:g} um "
                                 f"({rules.MODEL_L_MAX})")
    return steps


def mos_name(kind, w, l, nf=1, lc=None):
    name = f"{kind}_w{name_part(w)}_l{name_part(l)}"
    if lc is not None:
        name += f"_lc{name_part(lc)}"
    if nf > 1:
        name += f"_nf{nf}"
    return name


def _columns(nf, stacked):
    """Diffusion columns left to right: 's', 'd' or 'm'; the gate between two columns is 'g' or 'gc'."""
    if not stacked:
        columns = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
        gates = ["g"] * nf
    else:
        columns = []
        for index in range(2 * nf + 1):
            columns.append("m" if index % 2 else ("s" if index % 4 == 0 else "d"))
        gates = []
        for index in range(2 * nf):
            outer = columns[index] if index % 2 == 0 else columns[index + 1]
            gates.append("g" if outer == "s" else "gc")
    return columns, gates


def mos_devices(kind="nfet", w=3.0, l=8.0, nf=1, lc=None):
    """The devices of the unit, from its parameters alone: (name, model, (d, g, s, b), w, l)."""
    _check(kind, w, l, nf, lc)
    model = MODELS[kind]
    columns, gates = _columns(nf, lc is not None)
    devices = []
    middles = {}
    for index, gate in enumerate(gates):
        left, right = columns[index], columns[index + 1]
        nets = []
        for column, where in ((left, index), (right, index + 1)):
            if column == "m":
                nets.append(middles.setdefault(where, f"m{len(middles) + 1}"))
            else:
                nets.append(column)
        if lc is None:
            drain, source = (nets[0], nets[1]) if left == "d" else (nets[1], nets[0])
            devices.append((f"XM{index + 1}", model, (drain, "g", source, "b"), w, l))
        elif gate == "g":
            middle = nets[1] if left == "s" else nets[0]
            devices.append((f"XM{len(devices) // 2 + 1}", model, (middle, "g", "s", "b"), w, l))
        else:
            middle = nets[0] if right == "d" else nets[1]
            devices.append((f"XC{len(devices) // 2 + 1}", model, ("d", "gc", middle, "b"), w, lc))
    return devices


def draw_strip(component, width, lengths):
    """A diffusion strip of the given width with a gate of each length between contact columns.
    Returns the left edge of every column, the span of every gate and the right edge."""
    x = 0
    column_x = []
    gate_spans = []
    for length in lengths:
        column_x.append(x)
        x += COLUMN
        gate_spans.append((x, x + length))
        x += length
    column_x.append(x)
    x += COLUMN
    component.rect("diff", 0, 0, x, width)
    return column_x, gate_spans, x


def column_contacts(component, column_x, width):
    """licon, li and mcon of every column. Returns the column centres and the met1 span."""
    contacts = max(1, (width - 2 * DIFF_ENC - LICON) // LICON_PITCH + 1)
    span = (contacts - 1) * LICON_PITCH + LICON
    first = (width - span) // 2
    li_bottom, li_top = first - LI_END, first + span + LI_END
    mcons = max(1, (li_top - li_bottom - MCON) // MCON_PITCH + 1)
    mcon_span = (mcons - 1) * MCON_PITCH + MCON
    mcon_first = li_bottom + (li_top - li_bottom - mcon_span) // 2
    centres = []
    for x0 in column_x:
        cx = x0 + DIFF_ENC
        centres.append(cx + LICON // 2)
        for row in range(contacts):
            y = first + row * LICON_PITCH
            component.rect("licon", cx, y, cx + LICON, y + LICON)
        component.rect("li", cx, li_bottom, cx + LICON, li_top)
        for row in range(mcons):
            y = mcon_first + row * MCON_PITCH
            component.rect("mcon", cx, y, cx + MCON, y + MCON)
    return centres, mcon_first - M1_END, mcon_first + mcon_span + M1_END


def body_tap(component, left, right, top):
    """A contacted tap strip from left to right below top, with its met1 as pin b. Returns its bottom."""
    bottom = top - TAP
    component.rect("tap", left, bottom, right, top)
    cy = bottom + (TAP - LICON) // 2
    for cx in _row(left, right, LICON, LICON_PITCH):
        component.rect("licon", cx, cy, cx + LICON, cy + LICON)
    component.rect("li", left, cy, right, cy + LICON)
    for cx in _row(left, right, MCON, MCON_PITCH):
        component.rect("mcon", cx, cy, cx + MCON, cy + MCON)
    component.pin("b", "met1", left, bottom, right, top)
    return bottom


def _row(left, right, size, pitch):
    count = (right - left - 2 * TAP_END - size) // pitch + 1
    first = left + (right - left - (count - 1) * pitch - size) // 2
    return [first + index * pitch for index in range(count)]


def mos(kind="nfet", w=3.0, l=8.0, nf=1, lc=None, name=None):
    """A thick-oxide MOS of nf fingers of width w. With lc, each finger is a device of length l
    in series with a cascode of length lc on the same diffusion, middle node contacted."""
    steps = _check(kind, w, l, nf, lc)
    stacked = lc is not None
    ports = ["d", "gc", "g", "s", "b"] if stacked else ["d", "g", "s", "b"]
    unit = Component(name or mos_name(kind, w, l, nf, lc), ports)
    width = steps["w"]
    columns, gates = _columns(nf, stacked)

    # diffusion columns and gates, left to right
    lengths = [steps["lc"] if gate == "gc" else steps["l"] for gate in gates]
    column_x, gate_spans, diff_right = draw_strip(unit, width, lengths)
    gate_x = {"g": [], "gc": []}
    for gate, span in zip(gates, gate_spans):
        gate_x[gate].append(span)
    centres, m1_bottom, m1_top = column_contacts(unit, column_x, width)
    shortest = math.ceil(rules.MET1_AREA.value / (microns(M1_COLUMN) * rules.GRID.value) - 1e-9)
    if m1_top - m1_bottom < shortest:
        grow = -(-(shortest - (m1_top - m1_bottom)) // 2)
        m1_bottom, m1_top = m1_bottom - grow, m1_top + grow

    # gate bars: upper for g (single) or gc (stacked), lower for g (stacked)
    gap = CONTACT_DIFF - POLY_ENC
    if stacked:
        gap = max(gap, ENDCAP + POLY_SPACE)
    upper = (width + gap, width + gap + BAR)
    lower = (-gap - BAR, -gap)
    bars = {"gc": upper, "g": lower} if stacked else {"g": upper}
    pad_right = centres[0] - M1_COLUMN // 2 - M1_SPACE
    pad_left = pad_right - PAD
    bar_left = pad_left + M1_END - POLY_ENC
    for gate, (y0, y1) in bars.items():
        for x0, x1 in gate_x[gate]:
            if y0 > 0:
                unit.rect("poly", x0, -ENDCAP, x1, y1)
            else:
                unit.rect("poly", x0, y0, x1, width + ENDCAP)
        bar_right = gate_x[gate][-1][1]
        unit.rect("poly", bar_left, y0, bar_right, y1)
        contact_y = y0 + POLY_ENC
        places = [pad_left + M1_END] + [(x0 + x1 - LICON) // 2 for x0, x1 in gate_x[gate]]
        for cx in places:
            unit.rect("licon", cx, contact_y, cx + LICON, contact_y + LICON)
        unit.rect("npc", places[0] - NPC, contact_y - NPC, places[-1] + LICON + NPC, contact_y + LICON + NPC)
        unit.rect("li", places[0] - LI_END, contact_y, places[-1] + LICON + LI_END, contact_y + LICON)
        unit.rect("mcon", places[0], contact_y, places[0] + MCON, contact_y + MCON)
        pad_y = contact_y - M1_END
        unit.pin(gate, "met1", pad_left, pad_y, pad_right, pad_y + PAD)

    # met1 columns and met2 buses: d above, s below
    via_y = {"d": upper[0] + (BAR - VIA) // 2, "s": lower[0] + (BAR - VIA) // 2}
    bus_ends = {}
    for column, centre in zip(columns, centres):
        x0 = centre - M1_COLUMN // 2
        if column == "m":
            unit.rect("met1", x0, m1_bottom, x0 + M1_COLUMN, m1_top)
            continue
        vy = via_y[column]
        y0, y1 = (m1_bottom, vy + VIA + VIA_END) if column == "d" else (vy - VIA_END, m1_top)
        unit.rect("met1", x0, y0, x0 + M1_COLUMN, y1)
        vx = centre - VIA // 2
        unit.rect("via", vx, vy, vx + VIA, vy + VIA)
        left, right = bus_ends.get(column, (vx, vx + VIA))
        bus_ends[column] = (min(left, vx), max(right, vx + VIA))
    for column, (left, right) in bus_ends.items():
        vy = via_y[column]
        margin = (M2_BUS - VIA) // 2
        unit.pin(column, "met2", left - M2_END, vy - margin, right + M2_END, vy + VIA + margin)

    # body tap strip below everything
    tap_top = min(via_y["s"] - VIA_END - M1_SPACE, -DIFF_TAP, -ENDCAP - M1_SPACE)
    if stacked:
        tap_top = min(tap_top, lower[0] + POLY_ENC - max(M1_END + M1_SPACE, CONTACT_DIFF))
    tap_left, tap_right = pad_left, diff_right
    tap_bottom = body_tap(unit, tap_left, tap_right, tap_top)

    # implants, thick-oxide markers and well
    if kind == "nfet":
        unit.rect("nsdm", -IMPLANT, -IMPLANT, diff_right + IMPLANT, width + IMPLANT)
        unit.rect("hvntm", -HVNTM, -HVNTM, diff_right + HVNTM, width + HVNTM)
        unit.rect("psdm", tap_left - IMPLANT, tap_bottom - IMPLANT, tap_right + IMPLANT, tap_top + IMPLANT)
        x0, y0, x1, y1 = unit.bbox()
        unit.rect("hvi", min(x0, tap_left - HVI), tap_bottom - HVI, max(x1, diff_right + HVI), max(y1, width + HVI))
    else:
        unit.rect("psdm", -IMPLANT, -IMPLANT, diff_right + IMPLANT, width + IMPLANT)
        unit.rect("nsdm", tap_left - IMPLANT, tap_bottom - IMPLANT, tap_right + IMPLANT, tap_top + IMPLANT)
        well = (tap_left - NWELL_NTAP, tap_bottom - NWELL_NTAP,
                diff_right + NWELL_PDIFF, width + NWELL_PDIFF)
        unit.rect("nwell", *well)
        unit.rect("hvi", *well)
    unit.boundary()

    unit.devices = mos_devices(kind, w, l, nf, lc)
    return unit
