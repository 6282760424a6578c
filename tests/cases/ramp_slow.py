"""A synthetic ramp bench waveform on the 1 ms rise in the columns of the deck's wrdata line, which the
tests write where they need it."""

import numpy as np

HEADER = "# synthetic ramp bench waveform on the 1 ms rise, written by tests.cases.ramp_slow with no simulation run"

US = 1e-6
TRISE = 1000 * US
STEP = TRISE / 1000
EDGE = 2 * US
WRITE = 0.1 * US

# the 50% points of rst's releases, on the rise and on each recovery, and of its assertions on each fall
RELEASES = (912.3 * US, 1633.0 * US, 3020.0 * US)
ASSERTIONS = (1142.0 * US, 1860.0 * US)


def breakpoints():
    top1 = TRISE
    dip1 = top1 + 30 * US
    bottom1 = dip1 + TRISE / 3
    rise1 = bottom1 + 20 * US
    top2 = rise1 + TRISE / 3
    dip2 = top2 + 30 * US
    bottom2 = dip2 + 2 * TRISE / 3
    rise2 = bottom2 + 20 * US
    top3 = rise2 + 2 * TRISE / 3
    stop = top3 + 30 * US
    supply = ([0, top1, dip1, bottom1, rise1, top2, dip2, bottom2, rise2, top3, stop],
              [0, 3.0, 3.0, 2.0, 2.0, 3.0, 3.0, 1.0, 1.0, 3.0, 3.0])
    return supply, (dip1 - 8 * US, dip2 - 8 * US)


def pulse(sets, start, end):
    points = [(0.0, 0.0)]
    for at in sets:
        points += [(at + start, 0.0), (at + start + 0.1 * US, 3.0), (at + end, 3.0), (at + end + 0.1 * US, 0.0)]
    return points


def steps(start, changes, edge=EDGE):
    """(time, level) points of a level that starts at start and moves to each new level through a straight edge
    centred on its time."""
    points = [(0.0, start)]
    for centre, level in sorted(changes):
        before = points[-1][1]
        points += [(centre - edge, before), (centre, (before + level) / 2), (centre + edge, level)]
    return points


def waveform():
    supply, sets = breakpoints()
    stop = supply[0][-1]
    writes = {"load": pulse(sets, 1 * US, 3 * US), "clk": pulse(sets, 2 * US, 4 * US)}
    cleared = [(at + EDGE + WRITE, 0.0) for at in ASSERTIONS]
    levels = {
        "rst": steps(1.0, [(at, 0.0) for at in RELEASES] + [(at, 1.0) for at in ASSERTIONS]),
        "latch_q": steps(0.0, [(at + 2 * US, 1.0) for at in sets] + cleared, WRITE),
        "biased_q": steps(1.0, [(300 * US, 0.0)]),
        "bit_q": steps(0.0, [(at + 3 * US, 1.0) for at in sets] + cleared, WRITE),
    }

    # times on the deck's step and at every corner, read back as written so that every column agrees
    corners = [time for points in [*levels.values(), *writes.values()] for time, _ in points]
    times = np.union1d(np.arange(0, stop, STEP), np.concatenate([supply[0], corners]))
    t = np.unique([float(f"{time:.9g}") for time in times])

    vdd = np.interp(t, *supply)
    vectors = {"vdd": vdd}
    for name, points in levels.items():
        vectors[name] = vdd * np.interp(t, *zip(*points))
    vectors["rst_n"] = vdd - vectors["rst"]
    for name, points in writes.items():
        vectors[name] = np.interp(t, *zip(*points))
    return t, vectors


def text():
    t, vectors = waveform()
    order = ("vdd", "rst", "rst_n", "latch_q", "biased_q", "bit_q", "load", "clk")
    lines = [HEADER]
    for k, time in enumerate(t):
        lines.append(" ".join(f"{time:.9g} {vectors[name][k]:.9g}" for name in order))
    return "\n".join(lines) + "\n"
