import pytest

from batten_tiles.primitives.pair import diff_pair

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def test_netlist():
    pair = diff_pair(kind="nfet", w=2.0, l=0.5, nf=2)
    assert pair.netlist == (
        ".subckt nfet_pair_w2_l0p5_nf2 da db ga gb s b\n"
        f"XA1 da ga s b {NFET} w=2 l=0.5\n"
        f"XA2 da ga s b {NFET} w=2 l=0.5\n"
        f"XB1 db gb s b {NFET} w=2 l=0.5\n"
        f"XB2 db gb s b {NFET} w=2 l=0.5\n"
        f"XD1 da b da b {NFET} w=2 l=0.5\n"
        f"XD2 da b da b {NFET} w=2 l=0.5\n"
        ".ends\n"
    )


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _gates(pair):
    """Gate rectangles (poly over diffusion) by the gate pin whose contact row reaches them."""
    (diff,) = pair.boxes("diff")
    contacts = list(pair.boxes("licon"))
    gates = {"ga": [], "gb": []}
    for x0, y0, x1, y1 in pair.boxes("poly"):
        if y0 >= diff[1] or y1 <= diff[3]:
            continue
        for port in gates:
            (_, pad), = pair.pins[port]
            if any(_inside(contact, pad) and x0 <= contact[0] and contact[2] <= x1 for contact in contacts):
                gates[port].append((x0, diff[1], x1, diff[3]))
    return gates


def _same_centroid(first, second):
    """Compares mean gate centres exactly, in grid steps."""
    return sum(x0 + x1 for x0, _, x1, _ in first) * len(second) == \
        sum(x0 + x1 for x0, _, x1, _ in second) * len(first)


@pytest.mark.parametrize("nf", [2, 4])
def test_common_centroid(nf):
    gates = _gates(diff_pair(kind="nfet", w=1.0, l=1.0, nf=nf))
    assert len(gates["ga"]) == len(gates["gb"]) == nf
    assert _same_centroid(gates["ga"], gates["gb"])

    x0, y0, x1, y1 = gates["ga"][0]
    shifted = [(x0 + 1, y0, x1 + 1, y1)] + gates["ga"][1:]
    assert not _same_centroid(shifted, gates["gb"])


@pytest.mark.parametrize("parameters, message", [
    (dict(w=2.0, l=0.5, nf=3), "nf = 3"),
    (dict(w=2.0, l=0.5, nf=0), "nf = 0"),
    (dict(w=2.0, l=0.5, nf=2.5), "nf = 2.5"),
    (dict(w="2", l=0.5, nf=2), "not a length"),
    (dict(w=2.0, l=0.495, nf=2), r"poly\.13"),
    (dict(kind="nokit", w=2.0, l=0.5, nf=2), "unknown device type"),
])
def test_refused(parameters, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(**({"kind": "nfet"} | parameters))
