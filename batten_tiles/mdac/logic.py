"""One bit of the tap multiplier's sign logic, drawn from the same sizes as its schematic."""

from batten_tiles.primitives.logic import logic_cell

NAME = "tap_mdac_bit"
PORTS = ["x", "s", "sn", "gp", "gm", "vdd", "vss"]

# columns left to right, each an nfet above a pfet: (name, size, drain, gate, source). A drain meets
# the source of its right neighbour on the same net by a met1 strap, so each series node stays in its
# row. Every net is charged from vdd at every clock, so each gate sits near the gates it drives:
# the x inverter, the XOR, the two NAND gates of the latch and the inverter that makes bn from b
COLUMNS = [
    (("XNX", "xor_nfet", "xn", "x", "vss"), ("XPX", "xor_pfet", "xn", "x", "vdd")),
    (("XN1B", "xor_nfet", "n1a", "s", "vss"), ("XP1A", "xor_pfet", "p1", "x", "vdd")),
    (("XN1A", "xor_nfet", "b", "x", "n1a"), ("XP1C", "xor_pfet", "b", "xn", "p1")),
    (("XN1D", "xor_nfet", "n1c", "sn", "vss"), ("XP1B", "xor_pfet", "p1", "s", "vdd")),
    (("XN1C", "xor_nfet", "b", "xn", "n1c"), ("XP1D", "xor_pfet", "b", "sn", "p1")),
    (("XNP1", "driver_nfet", "np", "b", "vss"), ("XPP1", "driver_pfet", "gp", "b", "vdd")),
    (("XNP2", "driver_nfet", "gp", "gm", "np"), ("XPP2", "driver_pfet", "gp", "gm", "vdd")),
    (("XNM1", "driver_nfet", "nm", "gp", "vss"), ("XPM1", "driver_pfet", "gm", "gp", "vdd")),
    (("XNM2", "driver_nfet", "gm", "bn", "nm"), ("XPM2", "driver_pfet", "gm", "bn", "vdd")),
    (("XNB", "xor_nfet", "bn", "b", "vss"), ("XPB", "xor_pfet", "bn", "b", "vdd")),
]

# the nfet whose gate or drain carries each signal pin, at the top edge
PINS = {"x": "XNX", "s": "XN1B", "sn": "XN1D", "gp": "XNP2", "gm": "XNM2"}

# the sign inverter, one for all bits
SIGN_NAME = "tap_mdac_sign"
SIGN_PORTS = ["s", "sn", "vdd", "vss"]
SIGN_COLUMNS = [(("XSN", "xor_nfet", "sn", "s", "vss"), ("XSP", "xor_pfet", "sn", "s", "vdd"))]
SIGN_PINS = {"s": "XSN", "sn": "XSN"}


def bit_slice_cell(logic):
    """One bit of the sign logic: input inverter, b = x XOR s and bn = x XNOR s, and the drivers
    gp = not b and gm = not bn. Ports x s sn gp gm vdd vss."""
    return logic_cell(NAME, PORTS, COLUMNS, PINS, logic)


def sign_cell(logic):
    """The inverter that makes sn from s for every bit. Ports s sn vdd vss."""
    return logic_cell(SIGN_NAME, SIGN_PORTS, SIGN_COLUMNS, SIGN_PINS, logic)
