"""Settling of the tap multiplier's output after the major carry, both ways, and after a sign toggle."""

import argparse
import sys
from pathlib import Path

import numpy as np

from batten_tiles.measure.codes import COMMENT, LSB, MeasureError, finite_figures, parse_number, read_text, report

BAND = LSB / 2
FINAL_SPAN = 2e-9
SHORTEST_WINDOW = 4e-9
COLUMNS = ("t", "y", "t", "x6", "t", "s")
NS = 1e9

# each window ends where the next input starts to move, half an edge before its 50% point, so that the
# next event's feedthrough stays out of the final value and out of the band check
EDGE = 100e-12


# reading

def read_rows(path, columns):
    """Places (file:line) and a float array of the rows of a file whose lines each hold the columns given, after
    an optional first comment line."""
    path = Path(path)
    text = read_text(path)

    # both writers end every line, so a missing last line end means the file was cut while being written
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line has no line end; the file is cut short")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if lines and lines[0][1].lstrip().startswith(COMMENT):
        lines = lines[1:]
    places, rows = [], []
    for number, line in lines:
        where = f"{path}:{number}"
        if line.lstrip().startswith(COMMENT):
            raise MeasureError(f"{where}: a comment is allowed only on the first line")
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: expected {len(columns)} fields '{' '.join(columns)}', found {len(fields)}")
        places.append(where)
        rows.append([parse_number(token, where) for token in fields])
    if not rows:
        raise MeasureError(f"{path}: holds no point")
    return places, np.array(rows, float)


def read_waveform(path):
    """Time, y, x6 and s from the wrdata file of the step bench, with the three time columns held equal."""
    places, rows = read_rows(path, COLUMNS)
    for where, row in zip(places, rows):
        if not row[0] == row[2] == row[4]:
            listed = ", ".join(repr(float(value)) for value in row[[0, 2, 4]])
            raise MeasureError(f"{where}: the time columns differ ({listed}); the vectors are not from one transient")
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]


# edges

def crossings(t, v):
    """Times of the rising and of the falling crossings of v midway between its least and greatest value."""
    middle = (v.min() + v.max()) / 2
    high = v >= middle
    k = np.flatnonzero(high[1:] != high[:-1])
    times = t[k] + (middle - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    rising = high[k + 1]
    return times[rising], times[~rising]


def _one(times, input_name, direction):
    if len(times) == 0:
        raise MeasureError(f"{input_name} has no {direction} edge")
    if len(times) > 1:
        listed = ", ".join(f"{time * NS:.3f}" for time in times)
        raise MeasureError(f"{input_name} has {len(times)} {direction} edges, at {listed} ns; the sequence has one")
    return times[0]


def edges(t, x6, s):
    """50% times of x6 rising, x6 falling and s rising, each found exactly once and in that order."""
    x6_rising, x6_falling = crossings(t, x6)
    s_rising, s_falling = crossings(t, s)
    up = _one(x6_rising, "x6", "rising")
    down = _one(x6_falling, "x6", "falling")
    sign = _one(s_rising, "s", "rising")
    if len(s_falling):
        raise MeasureError(f"s falls at {s_falling[0] * NS:.3f} ns; the sequence has s rising once")
    if not up < down < sign:
        raise MeasureError(f"the edges are out of order: x6 rises at {up * NS:.3f} ns, falls at {down * NS:.3f} ns "
                           f"and s rises at {sign * NS:.3f} ns; the sequence is x6 rising, x6 falling, s rising")
    return up, down, sign


# settling

def mean(t, y, start, end):
    """Time average of the piecewise-linear waveform between start and end."""
    inner = (t > start) & (t < end)
    times = np.concatenate([[start], t[inner], [end]])
    values = np.interp(times, t, y)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (end - start))


def settling_time(t, y, edge, end, name="the event"):
    """Time from edge until y stays within 0.5 LSB of its mean over the last 2 ns before end, in s."""
    if end - edge < SHORTEST_WINDOW:
        raise MeasureError(f"{name} does not settle within its window: the window is {(end - edge) * NS:.3f} ns, "
                           f"shorter than {SHORTEST_WINDOW * NS:g} ns")
    span = end - FINAL_SPAN
    if np.count_nonzero((t >= span) & (t <= end)) < 2:
        raise MeasureError(f"{name}: fewer than two samples in the last {FINAL_SPAN * NS:g} ns of its window")
    final = mean(t, y, span, end)

    inside = (t >= edge) & (t <= end)
    times = t[inside]
    error = y[inside] - final
    outside = np.flatnonzero(np.abs(error) > BAND)
    if not outside.size:
        return 0.0

    # back into the band on the side that y left it
    k = outside[-1]
    if k == len(times) - 1:
        settled = times[k]
    else:
        bound = BAND if error[k] > 0 else -BAND
        settled = times[k] + (bound - error[k]) / (error[k + 1] - error[k]) * (times[k + 1] - times[k])
    if settled > span:
        raise MeasureError(f"{name} does not settle within its window: y is {abs(error[k]) / LSB:.3f} LSB from its "
                           f"final value at {times[k] * NS:.3f} ns, within the last {FINAL_SPAN * NS:g} ns "
                           f"before {end * NS:.3f} ns")
    return float(settled - edge)


# figures

def step_figures(t, y, x6, s):
    t, y, x6, s = (np.asarray(values, float) for values in (t, y, x6, s))
    if not len(t) == len(y) == len(x6) == len(s):
        raise MeasureError(f"t, y, x6 and s hold {len(t)}, {len(y)}, {len(x6)} and {len(s)} samples")
    if len(t) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase after {t[k] * NS:.6f} ns")
    up, down, sign = edges(t, x6, s)
    carry_up = settling_time(t, y, up, down - EDGE / 2, "carry up")
    carry_down = settling_time(t, y, down, sign - EDGE / 2, "carry down")
    sign_toggle = settling_time(t, y, sign, t[-1], "sign toggle")
    return finite_figures({
        "settle_ns": max(carry_up, carry_down) * NS,
        "sign_settle_ns": sign_toggle * NS,
        "carry_up_ns": carry_up * NS,
        "carry_down_ns": carry_down * NS,
    })


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.step")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return report("step", lambda: step_figures(*read_waveform(arguments.file)))


if __name__ == "__main__":
    sys.exit(main())
