"""Settling of the tap multiplier's output after each edge of s at full scale and the major carry both ways,
and the overlap of the switch gates."""

import argparse
import sys
from pathlib import Path

import numpy as np

from batten_tiles.measure.codes import COMMENT, LSB, MeasureError, finite_figures, parse_number, read_text, report

BAND = LSB / 2
NS = 1e9
BITS = 7

# the settling rows' limit; a window must be longer, so that an event printed with its window's length as
# a lower bound fails its row
LIMIT = 20e-9

# each window ends where the next input starts to move, half an edge before its 50% point, so that the
# next event's feedthrough stays out of the band check
EDGE = 100e-12

INPUTS = ("x0", "x6", "s")
VECTORS = ("y",) + INPUTS + tuple(f"gp{bit}" for bit in range(BITS)) + tuple(f"gm{bit}" for bit in range(BITS))
COLUMNS = tuple(column for name in VECTORS for column in ("t", name))

# the input edge that starts each event, and the (s, code) whose operating point is its final value
EVENTS = {
    "sign_rise": ("s", "rising", (1, 0)),
    "sign_fall": ("s", "falling", (0, 0)),
    "carry_up": ("x6", "rising", (0, 64)),
    "carry_down": ("x6", "falling", (0, 63)),
}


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
    """Time and {name: samples} of y, the inputs and the switch gates from the wrdata file of the step
    bench, with every time column held equal."""
    places, rows = read_rows(path, COLUMNS)
    times = rows[:, 0::2]
    for where, row in zip(places, times):
        differs = np.flatnonzero(row != row[0])
        if differs.size:
            raise MeasureError(f"{where}: the time columns differ ({float(row[0])!r} and {float(row[differs[0]])!r}); "
                               f"the vectors are not from one transient")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def read_finals(path):
    """{(s, code): y} from the operating points that the step bench writes, one line 's code y' each."""
    places, rows = read_rows(path, ("s", "code", "y"))
    finals = {}
    for where, (sign, code, y) in zip(places, rows):
        if sign not in (0, 1) or not code.is_integer() or not 0 <= code < 128:
            raise MeasureError(f"{where}: s {sign:g} and code {code:g} name no input of the multiplier")
        key = (int(sign), int(code))
        if key in finals:
            raise MeasureError(f"{where}: code {key[1]} with s = {key[0]} appears twice")
        finals[key] = float(y)
    return finals


# edges

def crossings(t, v):
    """Times of the rising and of the falling crossings of v midway between its least and greatest value."""
    middle = (v.min() + v.max()) / 2
    high = v >= middle
    k = np.flatnonzero(high[1:] != high[:-1])
    times = t[k] + (middle - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    rising = high[k + 1]
    return times[rising], times[~rising]


def event_edges(t, inputs):
    """50% time of the edge that starts each event, each found exactly once and in the order of EVENTS,
    and the sorted 50% times of every edge of every input."""
    found, every = {}, []
    for name, (source, direction, _) in EVENTS.items():
        rising, falling = crossings(t, inputs[source])
        times = rising if direction == "rising" else falling
        if len(times) != 1:
            at = f" at {', '.join(f'{time * NS:.3f}' for time in times)} ns" if len(times) else ""
            raise MeasureError(f"{source} has {len(times)} {direction} edges{at}; the sequence has one, for {name}")
        found[name] = times[0]
    for source in INPUTS:
        every.extend(np.concatenate(crossings(t, inputs[source])))
    order = sorted(found, key=found.get)
    if order != list(EVENTS):
        listed = ", ".join(f"{name} at {found[name] * NS:.3f} ns" for name in order)
        raise MeasureError(f"the events are out of order: {listed}; the sequence is {', '.join(EVENTS)}")
    return found, np.sort(every)


def window_end(t, every, edge):
    """Where an event's window ends: half an edge before the next input edge, or at the end of the run.
    Edges within one edge time of the event's own belong to it (the carry moves x6 and x0 together)."""
    later = every[every > edge + EDGE]
    return later[0] - EDGE / 2 if later.size else t[-1]


# settling

def settling_time(t, y, edge, end, final):
    """Time from edge until y stays within 0.5 LSB of final up to end, in s, or None where y is outside
    the band at the end of the window."""
    inside = (t >= edge) & (t <= end)
    times = t[inside]
    if times.size < 2:
        raise MeasureError(f"fewer than two samples between {edge * NS:.3f} ns and {end * NS:.3f} ns")
    error = y[inside] - final
    outside = np.flatnonzero(np.abs(error) > BAND)
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k == times.size - 1:
        return None

    # back into the band on the side that y left it
    bound = BAND if error[k] > 0 else -BAND
    settled = times[k] + (bound - error[k]) / (error[k + 1] - error[k]) * (times[k + 1] - times[k])
    return float(settled - edge)


def overlap(gates):
    """The lowest value that the higher gate of any pair reaches, over the whole run and every bit."""
    return float(min(np.maximum(gates[f"gp{bit}"], gates[f"gm{bit}"]).min() for bit in range(BITS)))


# figures

def step_figures(t, vectors, finals):
    t = np.asarray(t, float)
    vectors = {name: np.asarray(values, float) for name, values in vectors.items()}
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the waveform")
    lengths = {len(values) for values in vectors.values()} | {len(t)}
    if len(lengths) != 1:
        raise MeasureError(f"the vectors hold {', '.join(str(length) for length in sorted(lengths))} samples")
    if len(t) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase after {t[k] * NS:.6f} ns")

    edges, every = event_edges(t, vectors)
    times = {}
    for name, (_, _, point) in EVENTS.items():
        if point not in finals:
            raise MeasureError(f"{name}: no operating point of code {point[1]} with s = {point[0]}, its final value")
        end = window_end(t, every, edges[name])
        if end - edges[name] <= LIMIT:
            raise MeasureError(f"{name}: its window is {(end - edges[name]) * NS:.3f} ns, not longer than the "
                               f"{LIMIT * NS:g} ns limit, so an event that does not settle could pass")
        settled = settling_time(t, vectors["y"], edges[name], end, finals[point])
        if settled is None:
            settled = end - edges[name]
            print(f"step: {name} does not settle within its window; its length, {settled * NS:.3f} ns, is given "
                  f"as a lower bound", file=sys.stderr)
        times[name] = settled * NS
    return finite_figures({
        "settle_ns": max(times["carry_up"], times["carry_down"]),
        "sign_settle_ns": max(times["sign_rise"], times["sign_fall"]),
    } | {f"{name}_ns": value for name, value in times.items()} | {"overlap_v": overlap(vectors)})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.step")
    parser.add_argument("waveform")
    parser.add_argument("finals")
    arguments = parser.parse_args(argv)
    return report("step", lambda: step_figures(*read_waveform(arguments.waveform), read_finals(arguments.finals)))


if __name__ == "__main__":
    sys.exit(main())
