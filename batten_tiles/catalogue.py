"""Parameter sets of every primitive that is signed off as a cell of its own."""

from batten_tiles.primitives import mos, nwell_ring, ptap_ring


def components():
    small = mos(kind="nfet", w=0.42, l=0.5)
    fingers = mos(kind="nfet", w=2.0, l=1.0, nf=4)
    unit = mos(kind="nfet", w=3.0, l=8.0, lc=1.0)
    return [
        small,
        mos(kind="pfet", w=0.42, l=0.5),
        unit,
        fingers,
        mos(kind="pfet", w=1.5, l=0.5, nf=3),
        mos(kind="pfet", w=1.0, l=2.0, lc=0.5, nf=2),
        ptap_ring(box=(3.0, 3.1), width=0.29, content=small),
        ptap_ring(box=(10.0, 10.0), width=0.29, content=fingers),
        ptap_ring(box=(12.0, 6.5), width=0.5, content=unit),
        ptap_ring(box=(4.0, 25.0), width=1.0, content=small),
        nwell_ring(box=(4.0, 4.1), width=0.29, content=small),
        nwell_ring(box=(10.0, 10.0), width=0.29, content=fingers),
        nwell_ring(box=(13.0, 7.5), width=0.5, content=unit),
        nwell_ring(box=(6.0, 25.0), width=1.0, content=small),
    ]
