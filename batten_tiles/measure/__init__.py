"""Figures of the block benches, computed from the points that the ngspice decks write."""
