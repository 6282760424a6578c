"""Schematic of the power-on reset: python -m batten_tiles.por.schematic [FILE]. The subcircuit is written
from the sizes that python -m batten_tiles.por.sizing chose, so that the layout can be held to it."""

import math
import sys
import tomllib
from pathlib import Path

NAME = "tile_por"
PORTS = ("vdd", "vss", "rst", "rst_n")
SIZES = Path(__file__).with_name("sizes.toml")
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"

# every device group the writer reads, with the keys it needs
GROUPS = {
    "pair": ("w", "l", "units"),
    "mirror": ("w", "l", "series", "parallel"),
    "divider_diode": ("w", "l"),
    "segment": ("l",),
    "ptat_resistor": ("series", "parallel"),
    "pair_resistor": ("series", "parallel"),
    "divider": ("top", "bottom"),
    "comparator_pair": ("w", "l"),
    "comparator_load": ("w", "l"),
    "comparator_tail": ("w", "l", "series"),
    "comparator_stage": ("w", "l"),
    "switch": ("w", "l"),
    "leak": ("w", "l", "series"),
    "sense": ("w", "l", "series"),
    "kick": ("w", "l"),
    "timer_charge": ("w", "l"),
    "timer_capacitor": ("w", "l"),
    "timer_reset": ("w", "l"),
    "supply_load": ("w", "l"),
    "supply_sense": ("w", "l", "series"),
    "logic_nfet": ("w", "l"),
    "logic_pfet": ("w", "l"),
    "output_nfet": ("w", "l"),
    "output_pfet": ("w", "l"),
    "hold": ("w", "l"),
    "follow": ("w", "l"),
    "fall_sense": ("w", "l"),
    "fall_sink": ("w", "l", "series"),
    "reservoir": ("w", "l", "units"),
    "reservoir_resistor": ("series",),
    "start_hold": ("w", "l"),
    "rst_hold": ("w", "l"),
    "rst_n_hold": ("w", "l"),
}


# the longest bar a string is drawn with; a branch of units is drawn as the fewest equal bars no longer than
# this whose length lies on the 0.005 um grid, since every bar is a device whose model costs a simulation
# more than a transistor does
BAR_MAX_UM = 175.0
GRID_UM = 0.005


def bars(name, first, second, unit, series, parallel=1):
    """(bar length, the nets at the bars' ends in string order) of parallel branches of series units from
    first to second. Each branch is its fewest equal bars, and the branches follow one another along the
    string, each turned the other way, so that the joint between two branches falls on first or second."""
    series, parallel = int(series), int(parallel)
    steps = round(series * unit / GRID_UM)
    count = math.ceil(series * unit / BAR_MAX_UM - 1e-9)
    while steps % count:
        count += 1
    nets = [first]
    for branch in range(parallel):
        end = second if branch % 2 == 0 else first
        nets += [f"{name.lower()}_{branch + 1}_{index}" for index in range(1, count)] + [end]
    return steps // count * GRID_UM, nets


def load_sizes(path=SIZES):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the sizes {path}: {error}") from None
    for group, keys in GROUPS.items():
        table = sizes.get(group)
        if not isinstance(table, dict):
            raise ValueError(f"{path}: no [{group}]")
        for key in keys:
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{path}: [{group}] {key} = {value!r} is not a size above zero")
            if key in ("units", "series", "parallel", "top", "bottom") and not float(value).is_integer():
                raise ValueError(f"{path}: [{group}] {key} = {value!r} is not a whole count")
    return sizes


def number(value):
    return f"{value:.6g}"


class Netlist:
    def __init__(self):
        self.lines = []

    def mos(self, name, kind, drain, gate, source, body, size):
        self.lines.append(f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} "
                          f"w={number(size['w'])} l={number(size['l'])}")

    def stack(self, name, kind, drain, gate, source, body, size):
        """Units of one size in series, drain first, with a shared gate; with parallel, as many such
        stacks side by side, each named by its branch first."""
        count = int(size["series"])
        branches = int(size.get("parallel", 1))
        for branch in range(branches):
            prefix = name if branches == 1 else f"{name}{branch + 1}_"
            nodes = [drain] + [f"{prefix.lower().rstrip('_')}_{index}" for index in range(1, count)] + [source]
            for index in range(count):
                self.mos(f"{prefix}{index + 1}", kind, nodes[index], gate, nodes[index + 1], body, size)

    def resistor(self, name, first, second, length):
        """One res_xhigh_po bar 0.35 um wide, its body on vss."""
        self.lines.append(f"X{name} {first} {second} vss {RESISTOR} l={number(length)}")

    def string(self, name, first, second, unit, series, parallel=1):
        """A resistor of parallel branches, each of series units of the unit length, drawn as the bars of
        one string (see bars)."""
        length, nets = bars(name, first, second, unit, series, parallel)
        for index, (a, b) in enumerate(zip(nets, nets[1:])):
            self.resistor(f"{name}{index + 1}", a, b, length)

    def capacitor(self, name, node, rail, kind, size):
        """A gate capacitor to a rail: source, drain and body on the rail."""
        self.mos(name, kind, rail, node, rail, rail, size)

    def inverter(self, name, source, output, sizes, strength="logic"):
        self.mos(f"{name}P", "pfet", output, source, "vdd", "vdd", sizes[f"{strength}_pfet"])
        self.mos(f"{name}N", "nfet", output, source, "vss", "vss", sizes[f"{strength}_nfet"])


def resistor_strings(sizes):
    """(name, first, second, series, parallel) of every resistor of the block, in units of sizes' segment."""
    divider = sizes["divider"]
    return [
        ("RRESERVOIR", "vdd", "reservoir", sizes["reservoir_resistor"]["series"], 1),
        ("RPAIR", "vdd", "pair_source", sizes["pair_resistor"]["series"], sizes["pair_resistor"]["parallel"]),
        ("RPTAT", "reference", "mirror", sizes["ptat_resistor"]["series"], sizes["ptat_resistor"]["parallel"]),
        ("RTOP", "top", "tap", divider["top"], 1),
        ("RBOTTOM", "tap", "vss", divider["bottom"], 1),
    ]


def schematic(sizes):
    """The tile_por subcircuit as SPICE text."""
    net = Netlist()
    segment = sizes["segment"]["l"]

    # reference: pfet pair in weak inversion, nfet mirror, PTAT resistor in the degenerated branch
    pair = sizes["pair"]
    net.mos("PAIR1", "pfet", "pair_gate", "pair_gate", "vdd", "vdd", pair)
    for unit in range(int(pair["units"])):
        net.mos(f"PAIR2_{unit + 1}", "pfet", "reference", "pair_gate", "pair_source", "vdd", pair)
    strings = {name: (first, second, series, parallel)
               for name, first, second, series, parallel in resistor_strings(sizes)}

    def string(name):
        first, second, series, parallel = strings[name]
        net.string(name, first, second, segment, series, parallel)

    string("RPAIR")
    string("RPTAT")
    net.stack("MIRROR_A", "nfet", "mirror", "mirror", "vss", "vss", sizes["mirror"])
    net.stack("MIRROR_B", "nfet", "pair_gate", "mirror", "vss", "vss", sizes["mirror"])

    # divider, its pfet diode on top
    net.mos("DIODE", "pfet", "top", "top", "vdd", "vdd", sizes["divider_diode"])
    string("RTOP")
    string("RBOTTOM")

    # hysteresis: the comparator sees the tap while below, the top of the divider once above
    switch = sizes["switch"]
    net.mos("SELECT_TOP_N", "nfet", "top", "above", "input", "vss", switch)
    net.mos("SELECT_TOP_P", "pfet", "top", "above_n", "input", "vdd", switch)
    net.mos("SELECT_TAP_N", "nfet", "tap", "above_n", "input", "vss", switch)
    net.mos("SELECT_TAP_P", "pfet", "tap", "above", "input", "vdd", switch)

    # comparator, biased from the mirror
    net.stack("TAIL", "nfet", "tail", "mirror", "vss", "vss", sizes["comparator_tail"])
    net.mos("INPUT_P", "nfet", "load", "input", "tail", "vss", sizes["comparator_pair"])
    net.mos("INPUT_M", "nfet", "stage", "reference", "tail", "vss", sizes["comparator_pair"])
    net.mos("LOAD_P", "pfet", "load", "load", "vdd", "vdd", sizes["comparator_load"])
    net.mos("LOAD_M", "pfet", "stage", "load", "vdd", "vdd", sizes["comparator_load"])
    net.mos("STAGE", "pfet", "below", "stage", "vdd", "vdd", sizes["comparator_stage"])
    net.stack("SINK", "nfet", "below", "mirror", "vss", "vss", sizes["comparator_tail"])
    net.inverter("ABOVE", "below", "above", sizes)
    net.inverter("ABOVE_N", "above", "above_n", sizes)

    # start-up: a leak from the divider's diode raises start, the mirror's copy lowers it
    net.stack("LEAK", "pfet", "start", "top", "vdd", "vdd", sizes["leak"])
    net.stack("SENSE", "nfet", "start", "mirror", "vss", "vss", sizes["sense"])
    net.mos("KICK", "nfet", "pair_gate", "start", "vss", "vss", sizes["kick"])

    # fall detector: a reservoir charged from vdd through a long resistor keeps the level of the supply
    # before a fast fall, and a pfet fed from it raises fall once the supply has dropped a threshold
    # below that level; a slow fall leaves the reservoir with the supply and fall low
    string("RRESERVOIR")
    for unit in range(int(sizes["reservoir"]["units"])):
        net.capacitor(f"RESERVOIR{unit + 1}", "reservoir", "vss", "nfet", sizes["reservoir"])
    net.mos("FALL", "pfet", "fall", "vdd", "reservoir", "reservoir", sizes["fall_sense"])
    net.stack("FALL_SINK", "nfet", "fall", "vdd", "vss", "vss", sizes["fall_sink"])

    # ready: a timer charged by a copy of the pair current and discharged while starting, while the
    # supply is too low for the reference and after a fast fall. The timer's charge is the decision's
    # only state, so a clear that moves the timer part of the way either leaves ready set or clears it
    # until the timer has charged again
    net.mos("CHARGE", "pfet", "timer", "pair_gate", "vdd", "vdd", sizes["timer_charge"])
    net.capacitor("TIMER", "timer", "vss", "nfet", sizes["timer_capacitor"])
    net.mos("CLEAR_START", "nfet", "timer", "start", "vss", "vss", sizes["timer_reset"])
    net.mos("CLEAR_SUPPLY", "nfet", "timer", "supply_low", "vss", "vss", sizes["timer_reset"])
    net.mos("CLEAR_FALL", "nfet", "timer", "fall", "vss", "vss", sizes["timer_reset"])
    net.mos("SUPPLY_LOAD", "pfet", "supply_low", "top", "vdd", "vdd", sizes["supply_load"])
    net.stack("SUPPLY_SENSE", "nfet", "supply_low", "top", "vss", "vss", sizes["supply_sense"])

    # ready is the timer through a Schmitt inverter, whose hysteresis makes a timer that moves slowly
    # change ready once
    logic_p, logic_n = sizes["logic_pfet"], sizes["logic_nfet"]
    net.mos("TIMER_PA", "pfet", "timer_p", "timer", "vdd", "vdd", logic_p)
    net.mos("TIMER_PB", "pfet", "timer_n", "timer", "timer_p", "vdd", logic_p)
    net.mos("TIMER_NA", "nfet", "timer_n", "timer", "timer_x", "vss", logic_n)
    net.mos("TIMER_NB", "nfet", "timer_x", "timer", "vss", "vss", logic_n)
    net.mos("TIMER_PF", "pfet", "timer_p", "timer_n", "vss", "vdd", logic_p)
    net.mos("TIMER_NF", "nfet", "timer_x", "timer_n", "vdd", "vss", logic_n)
    net.inverter("READY", "timer_n", "ready", sizes)

    # output: rst asserted unless both above and ready
    net.mos("RELEASE_PA", "pfet", "release_n", "above", "vdd", "vdd", logic_p)
    net.mos("RELEASE_PB", "pfet", "release_n", "ready", "vdd", "vdd", logic_p)
    net.mos("RELEASE_NA", "nfet", "release_n", "above", "release_x", "vss", logic_n)
    net.mos("RELEASE_NB", "nfet", "release_x", "ready", "vss", "vss", logic_n)
    net.inverter("RST_N", "release_n", "rst_n", sizes, "output")
    net.inverter("RST", "rst_n", "rst", sizes, "output")

    # gate capacitors that hold every node of the reset path at its asserted level while the
    # supply rises faster than the devices, which sit below threshold near 1 V, can follow
    net.capacitor("HOLD_START", "start", "vdd", "pfet", sizes["start_hold"])
    net.capacitor("FOLLOW_TOP", "top", "vdd", "pfet", sizes["follow"])
    net.capacitor("HOLD_RST", "rst", "vdd", "pfet", sizes["rst_hold"])
    net.capacitor("HOLD_RST_N", "rst_n", "vss", "nfet", sizes["rst_n_hold"])
    for node in ("release_n", "timer_n", "below", "above_n"):
        net.capacitor(f"HOLD_{node.upper()}", node, "vdd", "pfet", sizes["hold"])
    for node in ("ready", "above"):
        net.capacitor(f"HOLD_{node.upper()}", node, "vss", "nfet", sizes["hold"])

    return "\n".join([f".subckt {NAME} {' '.join(PORTS)}", *net.lines, ".ends", ""])


def write(path, sizes_path=SIZES):
    text = f"* {NAME}, written by batten_tiles.por.schematic from {Path(sizes_path).name}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + schematic(load_sizes(sizes_path)))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else f"build/spice/{NAME}.spice")
