"""The power-on reset's devices outside its matched arrays, drawn as two cells by the logic column
generator from the schematic's names, nets and sizes."""

from batten_tiles.por.schematic import MODELS, schematic
from batten_tiles.primitives.logic import RAILS, logic_cell

BIAS_NAME = "tile_por_bias"
BIAS_PORTS = ["top", "mirror", "tail", "below", "stage", "pair_gate", "timer", "fall", "reservoir", "rst", "rst_n",
              "vdd", "vss"]

# columns left to right, each an nfet above a pfet. Each series stack runs left to right from its rail
# to its output, and the long nfets share their columns with the long pfets. The capacitors on rst and
# rst_n stand here, since at their width they would set the height of the logic cell
BIAS_COLUMNS = [
    ("XTAIL2", None),
    ("XTAIL1", None),
    ("XSINK2", None),
    ("XSINK1", "XSTAGE"),
    ("XSENSE2", "XLEAK2"),
    ("XSENSE1", "XLEAK1"),
    ("XKICK", "XHOLD_START"),
    ("XCLEAR_START", None),
    ("XTIMER", "XCHARGE"),
    ("XCLEAR_SUPPLY", None),
    ("XCLEAR_FALL", None),
    ("XSUPPLY_SENSE2", "XDIODE"),
    ("XSUPPLY_SENSE1", "XSUPPLY_LOAD"),
    ("XFALL_SINK2", "XFOLLOW_TOP"),
    ("XFALL_SINK1", None),
    ("XRESERVOIR1", "XHOLD_RST"),
    ("XRESERVOIR2", None),
    ("XHOLD_RST_N", None),
]

LOGIC_NAME = "tile_por_logic"
LOGIC_PORTS = ["top", "tap", "input", "below", "timer", "rst", "rst_n", "vdd", "vss"]

# the timer's Schmitt inverter and ready, then the comparator's inverters and the select switches, and the
# release NAND that drives the outputs, each hold capacitor near its node
LOGIC_COLUMNS = [
    ("XTIMER_NB", "XTIMER_PA"),
    ("XTIMER_NA", "XTIMER_PB"),
    ("XTIMER_NF", "XTIMER_PF"),
    ("XREADYN", "XREADYP"),
    ("XHOLD_READY", "XHOLD_TIMER_N"),
    (None, "XHOLD_BELOW"),
    ("XABOVEN", "XABOVEP"),
    ("XHOLD_ABOVE", "XHOLD_ABOVE_N"),
    ("XABOVE_NN", "XABOVE_NP"),
    ("XSELECT_TOP_N", "XSELECT_TOP_P"),
    ("XSELECT_TAP_N", "XSELECT_TAP_P"),
    ("XRELEASE_NB", "XRELEASE_PB"),
    ("XRELEASE_NA", "XRELEASE_PA"),
    ("XRST_NN", "XRST_NP"),
    ("XRSTN", "XRSTP"),
    (None, "XHOLD_RELEASE_N"),
]

# drawn with drain and source exchanged, so that input is the drain that the tap's switches take as
# their source
REVERSED = {"XSELECT_TOP_N", "XSELECT_TOP_P"}


def devices(sizes):
    """Every MOS of the schematic by name: (type, drain, gate, source, body, w, l)."""
    kinds = {model: kind for kind, model in MODELS.items()}
    found = {}
    for line in schematic(sizes).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[5] in kinds:
            values = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (kinds[fields[5]], *fields[1:5], float(values["w"]), float(values["l"]))
    return found


def _cell(name, ports, columns, sizes):
    found = devices(sizes)
    drawn, logic = [], {}
    for column in columns:
        places = []
        for row, device in zip(RAILS, column):
            if device is None:
                places.append(None)
                continue
            kind, drain, gate, source, body, w, l = found[device]
            if (kind, body) != (row, RAILS[row]):
                raise ValueError(f"{device}: a {kind} on {body} has no place in the {row} row on {RAILS[row]}")
            if device in REVERSED:
                drain, source = source, drain
            places.append((device, device, drain, gate, source))
            logic[device] = {"w": w, "l": l}
        drawn.append(tuple(places))
    return logic_cell(name, ports, drawn, {port: None for port in ports}, logic)


def bias_cell(sizes):
    """The divider's diode, the start-up leak and its sense, the comparator's tail and second stage, the
    timer with its clears, the supply and fall sensing, and the gate capacitors on top, start, the
    reservoir, rst and rst_n."""
    return _cell(BIAS_NAME, BIAS_PORTS, BIAS_COLUMNS, sizes)


def logic_block_cell(sizes):
    """The select switches, the comparator's output inverters, the timer's Schmitt inverter, the clear
    NOR, the ready latch, the release NAND, the output inverters and the hold capacitors on their
    nodes."""
    return _cell(LOGIC_NAME, LOGIC_PORTS, LOGIC_COLUMNS, sizes)
