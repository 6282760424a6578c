"""SKY130 layer map: GDS layer and datatype of every layer the generators draw."""

DRAWING = 20
PIN = 16
LABEL = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "boundary": (235, 4),
}

# layers that carry a pin shape and a label
CONDUCTORS = {
    "nwell": 64,
    "li": 67,
    "met1": 68,
    "met2": 69,
    "met3": 70,
    "met4": 71,
}


def layer(name):
    """(layer, datatype) of a drawn layer."""
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer '{name}'") from None


def pin_layer(name):
    return CONDUCTORS[name], PIN


def label_layer(name):
    return CONDUCTORS[name], LABEL
