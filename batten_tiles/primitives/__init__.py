from batten_tiles.primitives.mos import mos, mos_devices
from batten_tiles.primitives.rings import nwell_ring, ptap_ring

__all__ = ["mos", "mos_devices", "nwell_ring", "ptap_ring"]
