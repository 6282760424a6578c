"""Every cell signed off on its own: parameter sets of the primitives, the multiplier's arrays, the
tile's latches, and the power-on reset's arrays and blocks."""

from batten_tiles.mdac.layout import segment
from batten_tiles.mdac.logic import bit_slice_cell, sign_cell
from batten_tiles.mdac.schematic import load_sizes
from batten_tiles.por import schematic as por
from batten_tiles.por.blocks import bias_cell, logic_block_cell
from batten_tiles.por.layout import reset_arrays
from batten_tiles.primitives import current_mirror, diff_pair, mos, nwell_ring, ptap_ring, resistor, unit_array
from batten_tiles.tile.latches import register_bit_cell, sign_latch_cell


def components():
    small = mos(kind="nfet", w=0.42, l=0.5)
    small_pfet = mos(kind="pfet", w=0.42, l=0.5)
    fingers = mos(kind="nfet", w=2.0, l=1.0, nf=4)
    unit = mos(kind="nfet", w=3.0, l=8.0, lc=1.0)
    reset = por.load_sizes()
    return [
        small,
        small_pfet,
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
        ptap_ring(box=(5.0, 5.0), width=0.29, content=small_pfet),
        nwell_ring(box=(6.0, 6.0), width=0.29, content=small_pfet),
        current_mirror(reference=8, outputs={"b0": 1, "b1": 2, "b2": 4}, rows=3),
        current_mirror(reference=2, outputs={"b3": 2, "b4": 4, "b5": 8, "b6": 16}, rows=4),
        current_mirror(reference=2, outputs={"out": 2}, rows=2),
        current_mirror(w=1.5, l=2.0, lc=0.5, reference=4, outputs={"a": 2, "b": 2}, rows=2),
        current_mirror(w=0.42, l=2.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2),
        current_mirror(w=1.0, l=0.5, lc=1.0, reference=2, outputs={"o": 2}, rows=2),
        current_mirror(w=0.42, l=0.5, lc=0.5, reference=2, outputs={"o": 2}, rows=2),
        current_mirror(kind="pfet", w=2.0, l=4.0, lc=1.0, reference=2, outputs={"o": 2}, rows=2),
        current_mirror(kind="pfet", w=1.0, l=2.0, lc=0.5, reference=4, outputs={"a": 2, "b": 2}, rows=2),
        current_mirror(kind="pfet", w=0.42, l=0.5, lc=0.5, reference=2, outputs={"o": 2}, rows=2),
        current_mirror(kind="pfet", w=3.0, l=8.0, lc=1.0, reference=8, outputs={"b0": 1, "b1": 2, "b2": 4}, rows=3),
        diff_pair(kind="nfet", w=2.0, l=0.5, nf=2),
        diff_pair(kind="nfet", w=1.0, l=1.0, nf=4),
        diff_pair(kind="nfet", w=4.0, l=0.5, nf=4),
        diff_pair(kind="pfet", w=2.0, l=1.0, nf=2),
        diff_pair(kind="pfet", w=0.42, l=0.5, nf=2),
        resistor(w=0.35, squares=143, segments=9),
        resistor(w=0.35, squares=143, segments=9, taps=True),
        resistor(w=0.35, squares=2, segments=1),
        resistor(w=1.41, squares=10, segments=2, taps=True),
        resistor(w=1.41, squares=4, segments=4),
        segment(1, load_sizes()["unit"]),
        segment(2, load_sizes()["unit"]),
        bit_slice_cell(load_sizes()["logic"]),
        sign_cell(load_sizes()["logic"]),
        sign_latch_cell(),
        register_bit_cell(),
        *reset_arrays(reset),
        unit_array(kind="nfet", w=2.0, l=1.0, rows=2, groups={
            "a": {"units": 2, "d": "bias", "g": "bias", "s": "vss"},
            "b": {"units": 2, "d": "out_b", "g": "bias", "s": "vss"},
            "c": {"units": 4, "d": "out_c", "g": "bias", "s": "vss"}}),
        unit_array(kind="pfet", w=0.42, l=0.5, rows=2, groups={
            "p": {"units": 2, "d": "da", "g": "da", "s": "tail"},
            "m": {"units": 2, "d": "db", "g": "da", "s": "tail"}}),
        unit_array(kind="nfet", w=0.42, l=0.5, rows=2, groups={
            "p": {"units": 2, "d": "da", "g": "da", "s": "tail"},
            "m": {"units": 2, "d": "db", "g": "da", "s": "tail"}}),

        # arrays without dummies
        unit_array(kind="nfet", w=2.0, l=1.0, rows=2, dummies=False, groups={
            "a": {"units": 2, "d": "bias", "g": "bias", "s": "vss"},
            "b": {"units": 2, "d": "out_b", "g": "bias", "s": "vss"},
            "c": {"units": 4, "d": "out_c", "g": "bias", "s": "vss"}}),
        unit_array(kind="pfet", w=1.0, l=2.0, rows=2, dummies=False, groups={
            "p": {"units": 2, "d": "da", "g": "da", "s": "tail"},
            "m": {"units": 2, "d": "db", "g": "da", "s": "tail"}}),
        unit_array(kind="pfet", w=0.42, l=0.5, rows=3, dummies=False, groups={
            "a": {"units": 1, "d": "x", "g": "x", "s": "vdd"},
            "b": {"units": 8, "d": "y", "g": "x", "s": "z"}}),
        current_mirror(reference=2, outputs={"out": 2}, rows=2, dummies=False),
        current_mirror(w=1.5, l=2.0, lc=0.5, reference=4, outputs={"a": 2, "b": 2}, rows=2, dummies=False),
        current_mirror(kind="pfet", w=0.42, l=0.5, lc=0.5, reference=2, outputs={"o": 2}, rows=2, dummies=False),

        bias_cell(reset),
        logic_block_cell(reset),
    ]
