"""Two rows of blocks joined over one channel of met3 tracks, each block pinned on met3 along the edge
that faces the channel."""

from batten_tiles import rules
from batten_tiles.component import centred, grid
from batten_tiles.primitives.mirror import PAD, TRACK, VIA2, VIA3
from batten_tiles.primitives.mos import VIA

TRACK_SPACE = grid(rules.MET3_SPACE.value, rules.MET3_SPACE.name)
TRACK_PITCH = TRACK + TRACK_SPACE

# the lower row reaches the tracks on met4 and the upper row on met2, so their wires never meet
STUB_PITCH = TRACK + grid(0.3, "m4.2")
CLEARANCE = grid(0.5, "block clearance")
GAP = grid(3.0, "block gap")

# a track of one stub still keeps the met3 minimum area
SHORTEST = grid(0.5, "m3.6")


def edge_pins(block, layers=("met3", "met4")):
    """(net, x centre, layer, box) of every pin on one of layers that touches the block's top edge."""
    top = block.bbox()[3]
    found = []
    for net, shapes in block.pins.items():
        for layer, box in shapes:
            if layer in layers and box[3] == top:
                found.append((net, (box[0] + box[2]) // 2, layer, box))
    return sorted(found, key=lambda pin: pin[1])


class Channel:
    """Blocks are added left to right to the lower row, pins up, and to the upper row, drawn upside
    down so that their pins face down; route() draws both rows, the stubs and the tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.lower, self.upper = [], []

    def add(self, row, block, nets, name, gap=GAP):
        placed = self.lower if row == "lower" else self.upper
        x = 0 if not placed else placed[-1]["right"] + gap
        x0, _, x1, _ = block.bbox()
        placed.append({"block": block, "nets": nets, "name": name, "x": x - x0, "right": x + x1 - x0})

    def _stubs(self, row, layers):
        """(net, x) of every pin of a row."""
        stubs = []
        for entry in row:
            block, nets = entry["block"], entry["nets"]
            for port, centre, _, _ in edge_pins(block, layers):
                stubs.append((nets[port], entry["x"] + centre))
        stubs.sort(key=lambda stub: stub[1])
        for (net, x), (other, there) in zip(stubs, stubs[1:]):
            if there - x < STUB_PITCH and net != other:
                raise ValueError(f"pins of {net} and {other} are {(there - x) * rules.GRID.value:g} um apart, "
                                 f"under the {STUB_PITCH * rules.GRID.value:g} um pitch of the stubs (m4.2)")
        return stubs

    def _tracks(self, stubs):
        """Bottom-up track index of every net: the left-edge packing of the nets' spans."""
        spans = {}
        for net, x in stubs:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        ends = []
        index = {}
        for net in sorted(spans, key=lambda net: (spans[net][0], net)):
            left, right = spans[net]
            right = max(right, left + SHORTEST)
            spans[net] = (left, right)
            for track, end in enumerate(ends):
                if end + TRACK_PITCH <= left:
                    ends[track] = right
                    index[net] = track
                    break
            else:
                index[net] = len(ends)
                ends.append(right)
        return spans, index, len(ends)

    def route(self, ports=()):
        """Places both rows about one channel and draws it. Returns the y of every net's track. Each pin is
        carried on met3 past its block's edge by CLEARANCE, where the via down to met2 or up to met4 lands,
        so that no wire of the channel comes near a block's own shapes."""
        cell = self.cell
        lower_top = max(entry["block"].bbox()[3] - entry["block"].bbox()[1] for entry in self.lower)
        stubs_low = self._stubs(self.lower, ("met3", "met4"))
        stubs_high = self._stubs(self.upper, ("met3",))
        spans, index, count = self._tracks(stubs_low + stubs_high)
        landing = lower_top + CLEARANCE
        bottom = landing + TRACK + TRACK_SPACE
        track_y = {net: bottom + TRACK // 2 + track * TRACK_PITCH for net, track in index.items()}
        top = bottom + count * TRACK_PITCH + TRACK
        edge = top + CLEARANCE

        # lower row, top edges level
        for entry in self.lower:
            block = entry["block"]
            _, y0, _, y1 = block.bbox()
            cell.place(block, entry["x"], lower_top - y1, entry["nets"], name=entry["name"], labels=False)
            for port, centre, layer, box in edge_pins(block):
                x = entry["x"] + centre
                net = entry["nets"][port]
                if layer == "met3":
                    cell.rect("met3", box[0] + entry["x"], lower_top - TRACK, box[2] + entry["x"], landing + TRACK)
                    cell.rect("via3", *centred(x, landing + TRACK // 2, VIA3))
                    low = landing
                else:
                    low = lower_top - TRACK
                cell.rect("met4", x - TRACK // 2, low, x - TRACK // 2 + TRACK, track_y[net] + TRACK // 2)
                cell.rect("via3", *centred(x, track_y[net], VIA3))

        # upper row, upside down, pin edges level
        for entry in self.upper:
            block = entry["block"]
            _, _, _, y1 = block.bbox()
            cell.place(block, entry["x"], edge + y1, entry["nets"], name=entry["name"], labels=False, mirrored=True)
            for port, centre, _, box in edge_pins(block, ("met3",)):
                x = entry["x"] + centre
                net = entry["nets"][port]
                cell.rect("met3", entry["x"] + box[0], top - TRACK, entry["x"] + box[2], edge + TRACK)
                cell.rect("met2", x - TRACK // 2, track_y[net] - TRACK // 2, x - TRACK // 2 + TRACK, top)
                cell.rect("via2", *centred(x, top - TRACK // 2, VIA2))
                cell.rect("via2", *centred(x, track_y[net], VIA2))

        # tracks, the block's ports labelled on theirs
        for net, (left, right) in spans.items():
            y = track_y[net]
            box = (left - TRACK // 2, y - TRACK // 2, right + TRACK // 2, y - TRACK // 2 + TRACK)
            if net in ports:
                cell.pin(net, "met3", *box)
            else:
                cell.rect("met3", *box)
        return track_y


def via_stack(cell, x, y, bottom, top):
    """Vias and landing pads at (x, y) from one metal to a higher one."""
    metals = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via", VIA, PAD), "met2": ("via2", VIA2, TRACK), "met3": ("via3", VIA3, TRACK)}
    for lower, upper in zip(metals[metals.index(bottom):metals.index(top)], metals[metals.index(bottom) + 1:]):
        cut, size, pad = cuts[lower]
        cell.rect(cut, *centred(x, y, size))
        cell.rect(lower, *centred(x, y, pad))
        cell.rect(upper, *centred(x, y, pad if upper != "met3" else 2 * TRACK, TRACK))
