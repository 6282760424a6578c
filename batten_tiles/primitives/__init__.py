from batten_tiles.primitives.array import common_centroid, place_units
from batten_tiles.primitives.mirror import current_mirror
from batten_tiles.primitives.mos import mos, mos_devices
from batten_tiles.primitives.pair import diff_pair, pair_devices
from batten_tiles.primitives.resistor import resistor, resistor_devices
from batten_tiles.primitives.rings import nwell_ring, ptap_ring
from batten_tiles.primitives.unit_array import unit_array

__all__ = ["common_centroid", "current_mirror", "diff_pair", "mos", "mos_devices", "nwell_ring", "pair_devices",
           "place_units", "ptap_ring", "resistor", "resistor_devices", "unit_array"]
