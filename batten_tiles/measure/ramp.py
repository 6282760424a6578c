"""Rising and falling thresholds of the power-on reset, read from rst on a supply ramp."""

import argparse
import sys

import numpy as np

from batten_tiles.measure.codes import MeasureError, finite_figures, report
from batten_tiles.measure.step import read_rows

COLUMNS = ("t", "vdd", "t", "rst", "t", "rst_n")

# rst is judged from this supply up; below it the block need not hold any level
FLOOR_V = 1.0

# a supply that moves by less than this over a sample is taken as flat, and keeps the direction it had
FLAT_V_PER_S = 1.0
TOP_TOLERANCE_V = 1e-6
EDGE_START = 0.99
US = 1e6


def read_waveform(path):
    """Time, supply, rst and rst_n from the wrdata file of the ramp bench, with every time column equal."""
    places, rows = read_rows(path, COLUMNS)
    for where, row in zip(places, rows):
        if not row[0] == row[2] == row[4]:
            raise MeasureError(f"{where}: the time columns differ; the vectors are not from one transient")
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]


def directions(t, vdd):
    """+1 where the supply rises over a sample and -1 where it falls; a flat sample takes the direction
    of the one before, and a flat start counts as rising."""
    slope = np.diff(vdd) / np.diff(t)
    found = np.where(slope > FLAT_V_PER_S, 1, np.where(slope < -FLAT_V_PER_S, -1, 0))
    last = 1
    for index, value in enumerate(found):
        if value == 0:
            found[index] = last
        last = found[index]
    return found


def crossings(t, vdd, rst):
    """(time, supply, kind, direction) where rst crosses half the supply above the floor; kind is
    'release' where rst falls through it and 'assert' where it rises."""
    asserted = rst > vdd / 2
    steps = directions(t, vdd)
    found = []
    for k in np.flatnonzero(asserted[:-1] != asserted[1:]):
        if min(vdd[k], vdd[k + 1]) < FLOOR_V:
            continue
        before, after = rst[k] - vdd[k] / 2, rst[k + 1] - vdd[k + 1] / 2
        share = before / (before - after)
        time = t[k] + share * (t[k + 1] - t[k])
        supply = vdd[k] + share * (vdd[k + 1] - vdd[k])
        found.append((time, supply, "release" if asserted[k] else "assert", int(steps[k])))
    return found


def check_waveform(t, vdd, rst, rst_n):
    lengths = {len(t), len(vdd), len(rst), len(rst_n)}
    if len(lengths) != 1:
        raise MeasureError(f"the vectors hold {', '.join(str(length) for length in sorted(lengths))} samples")
    if len(t) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    if np.any(np.diff(t) <= 0):
        k = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(f"time does not increase after {t[k] * US:.6f} us")
    rising = directions(t, vdd) > 0
    if not (rising.any() and (~rising).any()):
        raise MeasureError("the supply does not both rise and fall, so there are not two thresholds to read")


def hold_error_pct(t, vdd, rst, rst_n, release):
    """Largest shortfall of rst below the supply, or of rst_n above ground, as a share of the supply, from
    the floor until rst leaves the top 1% of the supply for the last time before its release, so that the
    release edge is counted only down to 1%."""
    band = np.flatnonzero((t < release) & (rst >= EDGE_START * vdd))
    end = t[band[-1]] if band.size else release
    held = (vdd >= FLOOR_V) & (t <= end)
    if not held.any():
        return 0.0
    return float(100 * max(np.max((vdd - rst)[held] / vdd[held]), np.max(rst_n[held] / vdd[held])))


def ramp_figures(t, vdd, rst, rst_n):
    t, vdd, rst, rst_n = (np.asarray(values, float) for values in (t, vdd, rst, rst_n))
    check_waveform(t, vdd, rst, rst_n)
    found = crossings(t, vdd, rst)
    releases = [one for one in found if one[2] == "release" and one[3] > 0]
    assertions = [one for one in found if one[2] == "assert" and one[3] < 0]
    if not releases:
        raise MeasureError("rst is never released while the supply rises")
    if not assertions:
        raise MeasureError("rst is never asserted again while the supply falls")
    for name, events in (("released", releases), ("asserted", assertions)):
        if len(events) > 1:
            listed = ", ".join(f"{supply:.4f} V at {time * US:.3f} us" for time, supply, _, _ in events)
            raise MeasureError(f"rst is {name} {len(events)} times ({listed}); a threshold is one crossing")
    release_time, rise, _, _ = releases[0]
    _, fall, _, _ = assertions[0]
    top = np.flatnonzero(vdd >= vdd.max() - TOP_TOLERANCE_V)[0]
    return finite_figures({
        "vrise_v": float(rise),
        "vfall_v": float(fall),
        "hyst_mv": float(1e3 * (rise - fall)),
        "release_us": float((release_time - t[top]) * US),
        "hold_error_pct": hold_error_pct(t, vdd, rst, rst_n, release_time),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.ramp")
    parser.add_argument("waveform")
    arguments = parser.parse_args(argv)
    return report("ramp", lambda: ramp_figures(*read_waveform(arguments.waveform)))


if __name__ == "__main__":
    sys.exit(main())
