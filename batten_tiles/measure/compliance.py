"""Output compliance of the tap multiplier at full scale, from the sweep of both outputs down from 2.0 V."""

import argparse
import sys

import numpy as np

from batten_tiles.measure.codes import FULL_SCALE, LSB, MeasureError, finite_figures, report
from batten_tiles.measure.step import read_rows

BAND = LSB / 2
TOP = 2.0
STEP = 0.05
TOLERANCE = 1e-3
COLUMNS = ("vout", "y")


def read_sweep(path):
    _, rows = read_rows(path, COLUMNS)
    return rows[:, 0], rows[:, 1]


def check_sweep(vout, y):
    if len(vout) != len(y):
        raise MeasureError(f"vout holds {len(vout)} points and y {len(y)}")
    if len(vout) < 2:
        raise MeasureError(f"the sweep needs at least two points and holds {len(vout)}")
    volts = [float(value) for value in vout]
    if abs(volts[0] - TOP) > TOLERANCE:
        raise MeasureError(f"the sweep starts at {volts[0]!r} V, not at {TOP} V")
    for k in range(1, len(volts)):
        if abs(volts[k - 1] - volts[k] - STEP) > TOLERANCE:
            raise MeasureError(f"point {k + 1}: vout goes from {volts[k - 1]!r} V to {volts[k]!r} V, "
                               f"not down by {STEP * 1e3:g} mV")

    # a dead block or a deck at the wrong code holds its output flat and would pass to the bottom of the sweep
    if abs(y[0]) < FULL_SCALE / 2:
        raise MeasureError(f"Y at {TOP} V is {y[0] * 1e6:.3f} uA, under half of full scale "
                           f"({FULL_SCALE * 1e6:g} uA); the deck does not hold the full-scale code")


def lowest_in_band(y):
    """Index of the last point of the walk down from the first that stays within 0.5 LSB of Y at the first."""
    outside = np.flatnonzero(np.abs(np.asarray(y, float) - y[0]) > BAND)
    return int(outside[0]) - 1 if outside.size else len(y) - 1


def compliance_figures(vout, y):
    vout, y = np.asarray(vout, float), np.asarray(y, float)
    check_sweep(vout, y)
    k = lowest_in_band(y)
    return finite_figures({
        "vout_min_v": float(vout[k]),
        "fs_drop_lsb": float(abs(y[k] - y[0]) / LSB),
        "bottom_reached": int(k == len(y) - 1),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.compliance")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return report("compliance", lambda: compliance_figures(*read_sweep(arguments.file)))


if __name__ == "__main__":
    sys.exit(main())
