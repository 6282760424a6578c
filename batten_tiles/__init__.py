"""gdstk layout primitives for SKY130 thick-oxide devices, and the blocks of an equaliser-tile tap."""

__version__ = "0.1.0"
