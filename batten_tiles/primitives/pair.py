"""Interdigitated thick-oxide differential pair on one diffusion strip, with a dummy gate at each end."""

from batten_tiles import rules
from batten_tiles.component import Component, grid, name_part
from batten_tiles.primitives.mos import (
    CONTACT_DIFF, ENDCAP, HVI, HVNTM, IMPLANT, LI_END, LICON, M1_COLUMN, M1_END, M1_SPACE, M2_BUS, M2_END,
    MCON, MODELS, NPC, NWELL_NTAP, NWELL_PDIFF, POLY_ENC, TAP, VIA, VIA_END, _check, body_tap,
    column_contacts, draw_strip)

# buses tall enough for a via2 with 0.085 um of met2 above and below (via2.5), so that the level above
# can land on them even where a bus is no wider than one via
BUS = max(M2_BUS, grid(rules.VIA2.value, rules.VIA2.name) + 2 * grid(0.085, "via2.5"))
TRACK_PITCH = BUS + grid(rules.MET2_SPACE.value, rules.MET2_SPACE.name)

# met2 tracks above the strip, nearest first
TRACKS = ("s", "db", "da")


def pair_name(kind, w, l, nf=2):
    return f"{kind}_pair_w{name_part(w)}_l{name_part(l)}_nf{nf}"


def _check_pair(kind, w, l, nf):
    steps = _check(kind, w, l, nf, None)
    if nf % 2:
        raise ValueError(f"nf = {nf!r} fingers per side cannot repeat the ABBA order: give an even number")
    return steps


def _strip(nf):
    """Diffusion columns left to right ('da', 'db' or 's') and the gate between each two ('a', 'b' or
    'dummy'). The outer columns belong to the dummies and are tied to the drain of A next to them."""
    columns = ["s" if index % 2 else ("da" if index % 4 == 0 else "db") for index in range(2 * nf + 1)]
    gates = ["a" if index % 4 in (0, 3) else "b" for index in range(2 * nf)]
    return ["da"] + columns + ["da"], ["dummy"] + gates + ["dummy"]


def pair_devices(kind="nfet", w=2.0, l=0.5, nf=2):
    """The devices of the pair, from its parameters alone: (name, model, (d, g, s, b), w, l)."""
    _check_pair(kind, w, l, nf)
    model = MODELS[kind]
    devices = [(f"XA{index + 1}", model, ("da", "ga", "s", "b"), w, l) for index in range(nf)]
    devices += [(f"XB{index + 1}", model, ("db", "gb", "s", "b"), w, l) for index in range(nf)]
    devices += [(f"XD{index + 1}", model, ("da", "b", "da", "b"), w, l) for index in range(2)]
    return devices


def diff_pair(kind="nfet", w=2.0, l=0.5, nf=2, name=None):
    """A pair of thick-oxide devices A and B with a common source, nf fingers each, gates in ABBA
    order so that both share one centroid. The end dummies have their gates on the body."""
    steps = _check_pair(kind, w, l, nf)
    pair = Component(name or pair_name(kind, w, l, nf), ["da", "db", "ga", "gb", "s", "b"])
    width, length = steps["w"], steps["l"]
    columns, gates = _strip(nf)

    # diffusion, gates and column contacts
    column_x, gate_x, diff_right = draw_strip(pair, width, [length] * len(gates))
    centres, m1_bottom, m1_top = column_contacts(pair, column_x, width)

    # met1 columns up to their met2 tracks
    via_y = {net: m1_top + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    track_ends = {}
    for column, centre in zip(columns, centres):
        x0 = centre - M1_COLUMN // 2
        pair.rect("met1", x0, m1_bottom, x0 + M1_COLUMN, via_y[column] + VIA + VIA_END)
        vx = centre - VIA // 2
        pair.rect("via", vx, via_y[column], vx + VIA, via_y[column] + VIA)
        left, right = track_ends.get(column, (vx, vx + VIA))
        track_ends[column] = (min(left, vx), max(right, vx + VIA))
    margin = (BUS - VIA) // 2
    for net in TRACKS:
        left, right = track_ends[net]
        pair.pin(net, "met2", left - M2_END, via_y[net] - margin, right + M2_END, via_y[net] + VIA + margin)

    # gate contact rows below the strip: ga nearer, gb and the dummies further down
    rows = {"a": min(-CONTACT_DIFF, m1_bottom - M1_SPACE - M1_END) - LICON}
    rows["b"] = rows["a"] - 2 * M1_END - M1_SPACE - LICON
    rows["dummy"] = rows["b"]
    places = {"a": [], "b": [], "dummy": []}
    for gate, (x0, x1) in zip(gates, gate_x):
        contact_y = rows[gate]
        cx = (x0 + x1 - LICON) // 2
        places[gate].append(cx)
        pair.rect("poly", x0, contact_y - POLY_ENC, x1, width + ENDCAP)
        pair.rect("licon", cx, contact_y, cx + LICON, contact_y + LICON)
    every = [cx for group in places.values() for cx in group]
    pair.rect("npc", min(every) - NPC, rows["b"] - NPC, max(every) + LICON + NPC, rows["a"] + LICON + NPC)

    # the li strip of each gate passes over the other gate's poly, which has no contact there
    for gate, port in (("a", "ga"), ("b", "gb")):
        contact_y = rows[gate]
        left, right = places[gate][0], places[gate][-1] + LICON
        pair.rect("li", left - LI_END, contact_y, right + LI_END, contact_y + LICON)
        for cx in places[gate]:
            pair.rect("mcon", cx, contact_y, cx + MCON, contact_y + MCON)
        pair.pin(port, "met1", left - M1_END, contact_y - M1_END, right + M1_END, contact_y + MCON + M1_END)

    # body tap strip, kept off the gate contacts by licon.9 for the p+ tap
    tap_top = rows["b"] - max(CONTACT_DIFF, M1_END + M1_SPACE)
    tap_bottom = body_tap(pair, 0, diff_right, tap_top)
    tap_contact_y = tap_bottom + (TAP - LICON) // 2

    # dummy gates down to the tap on li
    for cx in places["dummy"]:
        pair.rect("li", cx, tap_contact_y, cx + LICON, rows["dummy"] + LICON + LI_END)

    # implants, thick-oxide markers and well
    if kind == "nfet":
        pair.rect("nsdm", -IMPLANT, -IMPLANT, diff_right + IMPLANT, width + IMPLANT)
        pair.rect("hvntm", -HVNTM, -HVNTM, diff_right + HVNTM, width + HVNTM)
        pair.rect("psdm", -IMPLANT, tap_bottom - IMPLANT, diff_right + IMPLANT, tap_top + IMPLANT)
        x0, y0, x1, y1 = pair.bbox()
        pair.rect("hvi", min(x0, -HVI), tap_bottom - HVI, max(x1, diff_right + HVI), max(y1, width + HVI))
    else:
        pair.rect("psdm", -IMPLANT, -IMPLANT, diff_right + IMPLANT, width + IMPLANT)
        pair.rect("nsdm", -IMPLANT, tap_bottom - IMPLANT, diff_right + IMPLANT, tap_top + IMPLANT)
        side = max(NWELL_NTAP, NWELL_PDIFF)
        well = (-side, tap_bottom - NWELL_NTAP, diff_right + side, width + NWELL_PDIFF)
        pair.rect("nwell", *well)
        pair.rect("hvi", *well)
    pair.boundary()

    pair.devices = pair_devices(kind, w, l, nf)
    return pair
