"""Supply current of the tap multiplier at the 200 MHz clock, every bit toggling every period:
python3 -m batten_tiles.measure.clocked WAVEFORM FINALS"""

import argparse
import sys

import numpy as np

from batten_tiles.measure.codes import MeasureError, finite_figures, report
from batten_tiles.measure.step import crossings, read_rows

PERIOD = 5e-9
PERIODS = 8
CODES = (63, 64)
COLUMNS = ("t", "i_vss", "t", "clock")
NS = 1e9

# an edge may sit this far from the 200 MHz grid, which covers the deck's own 100 ps edges
JITTER = 1e-12


def read_waveform(path):
    """Time, the current returning through vss and a wave that changes once a period (x6 where the
    codes alternate), from the wrdata file of a clocked bench."""
    places, rows = read_rows(path, COLUMNS)
    for where, row in zip(places, rows):
        if row[0] != row[2]:
            raise MeasureError(f"{where}: the time columns differ ({row[0]!r} and {row[2]!r}); "
                               f"the vectors are not from one transient")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def read_static(path):
    """{code: current returning through vss} from the operating points, one line 'code i_vss' each."""
    places, rows = read_rows(path, ("code", "i_vss"))
    found = {}
    for where, (code, current) in zip(places, rows):
        if code not in CODES:
            raise MeasureError(f"{where}: code {code:g} is neither 63 nor 64")
        if int(code) in found:
            raise MeasureError(f"{where}: code {int(code)} appears twice")
        found[int(code)] = float(current)
    missing = [str(code) for code in CODES if code not in found]
    if missing:
        raise MeasureError(f"{path}: no operating point of code {' or '.join(missing)}")
    return found


def window(t, clock, periods=PERIODS):
    """Start and end of the whole periods averaged. The code changes in the middle of every period,
    once in the period that starts the pattern and once in each period after it."""
    edges = np.sort(np.concatenate(crossings(t, clock)))
    if len(edges) != periods + 1:
        raise MeasureError(f"the clock has {len(edges)} edges; the pattern has {periods + 1}, one a period")
    spacing = np.diff(edges)
    off = np.flatnonzero(np.abs(spacing - PERIOD) > JITTER)
    if off.size:
        k = off[0]
        raise MeasureError(f"the clock changes at {edges[k] * NS:.4f} ns and {edges[k + 1] * NS:.4f} ns, "
                           f"not one 5 ns period of 200 MHz apart")
    start = edges[0] + PERIOD / 2
    end = start + periods * PERIOD
    if t[-1] < end:
        raise MeasureError(f"the run ends at {t[-1] * NS:.4f} ns, inside the periods averaged, which end at "
                           f"{end * NS:.4f} ns")
    return start, end


def average(t, values, start, end):
    """Time average of the piecewise-linear waveform between start and end."""
    inner = (t > start) & (t < end)
    times = np.concatenate([[start], t[inner], [end]])
    points = np.concatenate([[np.interp(start, t, values)], values[inner], [np.interp(end, t, values)]])
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)) / (end - start))


def clocked_figures(t, current, clock, static, periods=PERIODS):
    t, current, clock = (np.asarray(values, float) for values in (t, current, clock))
    if not len(t) == len(current) == len(clock):
        raise MeasureError(f"t, i_vss and the clock hold {len(t)}, {len(current)} and {len(clock)} samples")
    if len(t) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase after {t[k] * NS:.6f} ns")
    start, end = window(t, clock, periods)
    mean = average(t, current, start, end)

    # half the transitions go each way, so the switching charge of one is taken against the mean of
    # the two static currents
    charge = (mean - (static[63] + static[64]) / 2) * PERIOD
    return finite_figures({"idd_ua": mean * 1e6, "charge_pc": charge * 1e12})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.clocked")
    parser.add_argument("waveform")
    parser.add_argument("static")
    parser.add_argument("--periods", type=int, default=PERIODS, help="whole periods averaged, 8 unless given")
    arguments = parser.parse_args(argv)
    if arguments.periods < 1:
        parser.error(f"--periods {arguments.periods} must be 1 or more")
    return report("clocked", lambda: clocked_figures(*read_waveform(arguments.waveform),
                                                     read_static(arguments.static), arguments.periods))


if __name__ == "__main__":
    sys.exit(main())
