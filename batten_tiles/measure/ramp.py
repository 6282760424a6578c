"""Whether the power-on reset clears a sign latch and a register bit through the ramp bench's rise and dips,
and its thresholds read from rst."""

import argparse
import dataclasses
import sys

import numpy as np

from batten_tiles.measure.codes import MeasureError, finite_figures, report
from batten_tiles.measure.step import read_rows

VECTORS = ("vdd", "rst", "rst_n", "latch_q", "biased_q", "bit_q", "load", "clk")
COLUMNS = tuple(column for name in VECTORS for column in ("t", name))

TOP_V = 3.0
DIPS_V = (2.0, 1.0)
PLATEAU = 30e-6
LOW = 20e-6
RISES = {"1 us": 1e-6, "1 ms": 1e-3}
SLOW = "1 ms"

# the supply comes from an ideal source, so every sample on a level holds it to the last digit written
LEVEL_TOLERANCE_V = 1e-6
DURATION_TOLERANCE = 0.05

# a run with uic writes no sample at 0 s, so the rise may start a step late and is timed from 0 V by its slope
START_SHARE = 0.05

# times are written to nine digits, so a step as long as the deck's largest may read a little longer
STEP_ROUNDING = 1.01

FLOOR_V = 1.0
BAND = 0.1

# hold_error_pct reads the holds cut at the edges where an output leaves 1% of the supply from its level,
# since cut at 10% every hold would read up to 10% from its edges alone
FIGURE_BAND = 0.01
FAST_WINDOW = 20e-6
RECOVERY_MARGIN_V = 0.050

# rst passes between the top 10% of the supply and its half in no longer than this share of the rise, or
# 0.25 us on the fast one, so that a release cannot drift down from a hold that ended long before it
EDGE_SHARE = 1 / 200
EDGE_LEAST = 0.25e-6
US = 1e6


@dataclasses.dataclass(frozen=True)
class Crossing:
    time: float
    supply: float
    rising: bool

    def __str__(self):
        return f"{'up' if self.rising else 'down'} at {at(self.time, self.supply)}"


@dataclasses.dataclass(frozen=True)
class Timeline:
    rise: str
    tops: tuple
    leaves: tuple
    bottoms: tuple
    lifts: tuple
    writes: tuple


@dataclasses.dataclass
class Verdict:
    figures: dict
    failures: list
    unmeasured: list


def at(time, supply):
    return f"{time * US:.3f} us, VDD {supply:.4f} V"


# reading

def read_waveform(path):
    """Time and {name: samples} of the eight vectors of the ramp bench's wrdata file, every time column equal."""
    places, rows = read_rows(path, COLUMNS)
    times = rows[:, 0::2]
    for where, row in zip(places, times):
        differs = np.flatnonzero(row != row[0])
        if differs.size:
            raise MeasureError(f"{where}: the time columns differ ({float(row[0])!r} and {float(row[differs[0]])!r}); "
                               f"the vectors are not from one transient")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def checked(t, vectors):
    t = np.asarray(t, float)
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the waveform")
    vectors = {name: np.asarray(vectors[name], float) for name in VECTORS}
    lengths = {len(values) for values in vectors.values()} | {len(t)}
    if len(lengths) != 1:
        raise MeasureError(f"the vectors hold {', '.join(str(length) for length in sorted(lengths))} samples")
    if len(t) < 2:
        raise MeasureError("the waveform holds fewer than two samples")
    if not all(np.isfinite(values).all() for values in (t, *vectors.values())):
        raise MeasureError("the waveform holds a value that is not finite")
    steps = np.diff(t)
    if np.any(steps < 0):
        k = int(np.argmax(steps < 0))
        raise MeasureError(f"time does not increase after {t[k] * US:.6f} us")

    # ngspice writes times to a fixed number of digits, so two steps a few attoseconds apart can read as
    # one time; the later sample is kept
    kept = np.append(steps > 0, True)
    return t[kept], {name: values[kept] for name, values in vectors.items()}


# the deck's supply

def runs(mask):
    """(first, last) index of each run of True in mask."""
    edges = np.diff(mask.astype(int))
    starts = [0] * bool(mask[0]) + list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1)) + [len(mask) - 1] * bool(mask[-1])
    return list(zip(starts, ends))


def not_the_deck(text):
    return MeasureError(f"the supply is not the deck's: {text}")


def reaches(t, vdd, k, level):
    """Time at which the supply, rising from sample k - 1 to k, passes level."""
    share = (level - vdd[k - 1]) / (vdd[k] - vdd[k - 1])
    return t[k - 1] + share * (t[k] - t[k - 1])


def supply_timeline(t, vdd):
    """The name of the rise, the three times the supply reaches 3.0 V, the last sample at 3.0 V before each dip
    and the time it first reaches each dip's level, after holding the supply to the deck's shape."""
    top_level = TOP_V - LEVEL_TOLERANCE_V
    if not 0 <= vdd[0] <= START_SHARE * TOP_V:
        raise not_the_deck(f"it starts at {vdd[0]:.6f} V, not at 0 V")
    if vdd.max() > TOP_V + LEVEL_TOLERANCE_V:
        k = int(np.argmax(vdd))
        raise not_the_deck(f"it reaches {vdd[k]:.6f} V at {t[k] * US:.3f} us, above {TOP_V} V")
    tops = runs(vdd >= top_level)
    if len(tops) != 3 or tops[-1][1] != len(t) - 1:
        raise not_the_deck(f"it is at {TOP_V} V in {len(tops)} stretches and ends at {vdd[-1]:.4f} V, where the "
                           f"deck's rise and two recoveries each end on a plateau at {TOP_V} V that lasts to the end")
    if np.any(np.diff(vdd[:tops[0][0] + 1]) < -LEVEL_TOLERANCE_V):
        raise not_the_deck("it falls during the rise")
    reached = tuple(float(reaches(t, vdd, first, top_level)) for first, _ in tops)

    lows = []
    for (_, leave), (back, _), level in zip(tops, tops[1:], DIPS_V):
        dip = vdd[leave:back + 1]
        on_level = runs(np.abs(dip - level) <= LEVEL_TOLERANCE_V)
        if dip.min() < level - LEVEL_TOLERANCE_V or len(on_level) != 1:
            raise not_the_deck(f"the dip after {t[leave] * US:.3f} us reaches {dip.min():.6f} V and is on "
                               f"{level} V in {len(on_level)} stretches, where the deck's holds {level} V once")
        first, last = (leave + k for k in on_level[0])
        falling, rising = np.diff(vdd[leave:first + 1]), np.diff(vdd[last:back + 1])
        if np.any(falling > LEVEL_TOLERANCE_V) or np.any(rising < -LEVEL_TOLERANCE_V):
            raise not_the_deck(f"the dip to {level} V is not a fall, a hold and a rise")
        lows.append((first, last))

    rise = (reached[0] - t[0]) * TOP_V / (TOP_V - vdd[0])
    names = [name for name, nominal in RISES.items() if abs(rise - nominal) <= DURATION_TOLERANCE * nominal]
    if not names:
        raise not_the_deck(f"it rises to {TOP_V} V in {rise * US:.4f} us, neither of the deck's "
                           f"{' and '.join(RISES)}")
    nominal = RISES[names[0]]

    steps = np.diff(t)
    limit = max(nominal / 1000, 100e-9)
    if steps.max() > STEP_ROUNDING * limit:
        k = int(np.argmax(steps))
        raise MeasureError(f"too few samples: a step of {steps[k] * US:.4f} us after {t[k] * US:.3f} us, where the "
                           f"deck steps at most {limit * US:.4f} us on the {names[0]} rise")

    durations = [(f"plateau {j + 1}", t[leave] - reached[j], PLATEAU) for j, (_, leave) in enumerate(tops[:2])]
    durations.append(("the last plateau", t[-1] - reached[2], PLATEAU))
    for j, ((_, leave), (first, last), level) in enumerate(zip(tops, lows, DIPS_V)):
        edge = nominal * (TOP_V - level) / TOP_V
        durations += [(f"the fall to {level} V", t[first] - t[leave], edge),
                      (f"the hold at {level} V", t[last] - t[first], LOW),
                      (f"the recovery from {level} V", reached[j + 1] - t[last], edge)]
    for name, duration, expected in durations:
        if abs(duration - expected) > DURATION_TOLERANCE * expected + steps.max():
            raise not_the_deck(f"{name} lasts {duration * US:.4f} us, the deck's {expected * US:.4f} us")

    return (names[0], reached, tuple(leave for _, leave in tops[:2]), tuple(t[first] for first, _ in lows),
            tuple(t[last] for _, last in lows))


def pulse_starts(t, signal, name, tops, leaves):
    """Rising crossing of half of 3.0 V of the one pulse in each of the first two plateaus, and the last sample
    before it at which the pulse is still within 10% of ground."""
    high = signal > TOP_V / 2
    edges = np.flatnonzero(high[1:] != high[:-1])
    if high[0] or high[-1] or len(edges) != 4:
        raise MeasureError(f"{name} crosses {TOP_V / 2} V {len(edges)} times, where the deck pulses it once in "
                           f"each of the first two plateaus")
    found = []
    for j in range(2):
        up, down = edges[2 * j], edges[2 * j + 1]
        quiet = np.flatnonzero(signal[:up + 1] <= BAND * TOP_V)
        if t[up] < tops[j] or t[down + 1] > t[leaves[j]] or not quiet.size:
            raise MeasureError(f"the {name} pulse at {t[up] * US:.3f} us is not within plateau {j + 1}, "
                               f"{tops[j] * US:.3f} us to {t[leaves[j]] * US:.3f} us")
        found.append((up, quiet[-1]))
    return found


def deck_timeline(t, vectors):
    rise, tops, leaves, bottoms, lifts = supply_timeline(t, vectors["vdd"])
    loads = pulse_starts(t, vectors["load"], "load", tops, leaves)
    clocks = pulse_starts(t, vectors["clk"], "clk", tops, leaves)
    for (load, _), (clock, _) in zip(loads, clocks):
        if clock <= load:
            raise MeasureError(f"clk rises at {t[clock] * US:.3f} us, not after load at {t[load] * US:.3f} us")
    return Timeline(rise, tops, leaves, bottoms, lifts, tuple(before for _, before in loads))


# crossings and holds

def crossings(t, vdd, signal):
    """Where signal crosses half the supply, interpolated, at a supply of 1.0 V or more."""
    above = signal > vdd / 2
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        before, after = signal[k] - vdd[k] / 2, signal[k + 1] - vdd[k + 1] / 2
        share = before / (before - after)
        supply = vdd[k] + share * (vdd[k + 1] - vdd[k])
        if supply >= FLOOR_V:
            found.append(Crossing(float(t[k] + share * (t[k + 1] - t[k])), float(supply), bool(above[k + 1])))
    return found


def phases(found, t, leaves):
    """Crossings of the power-up, of the first dip and its plateau, and of the second dip to the end."""
    first, second = t[leaves[0]], t[leaves[1]]
    return ([one for one in found if one.time <= first],
            [one for one in found if first < one.time <= second],
            [one for one in found if one.time > second])


def shortfalls(vdd, rst, rst_n):
    """{name: share of the supply} by which rst falls short of it and rst_n stands above ground, from 1.0 V up."""
    judged = vdd >= FLOOR_V
    return {name: np.divide(value, vdd, out=np.zeros_like(vdd), where=judged)
            for name, value in (("rst", vdd - rst), ("rst_n", rst_n))}


def held(t, vdd, short, start, end, asserted, released, band=BAND):
    """Samples over which one output must be held: from start to end where the supply is at 1.0 V or more,
    the assertion edge cut off where the output first comes within 10% of its asserted level and the release
    edge where it last leaves that band. Each output is cut at its own edges, since rst_n switches an
    inverter's delay before rst."""
    judged = (vdd >= FLOOR_V) & (t >= start) & (t <= end)
    inside = np.flatnonzero(judged & (short <= band))
    if inside.size:
        if asserted:
            judged &= t >= t[inside[0]]
        if released:
            judged &= t <= t[inside[-1]]
    return np.flatnonzero(judged)


def edge_us(t, short, crossing, rising):
    """Time from a crossing to the first sample in the top 10% after it, for an assertion, or from the last
    sample in that band before it, for a release; None where rst never reaches the band on that side."""
    band = short <= BAND
    if rising:
        after = np.flatnonzero(band & (t >= crossing.time))
        return (t[after[0]] - crossing.time) * US if after.size else None
    before = np.flatnonzero(band & (t <= crossing.time))
    return (crossing.time - t[before[-1]]) * US if before.size else None


def check_edge(run, item, shares, crossing, name):
    """Each output's time between its asserted band and rst's crossing at an edge, held to the limit."""
    limit = max(EDGE_SHARE * RISES[run.deck.rise], EDGE_LEAST) * US
    for signal, short in shares.items():
        length = edge_us(run.t, short, crossing, crossing.rising)
        if length is not None and length > limit:
            run.fail(item, f"{signal} takes {length:.3f} us between 10% of VDD from its asserted level and rst's "
                           f"half at its {name} ({crossing}), longer than {limit:g} us")


def hold_samples(run, shares, start, end, asserted, released, band=BAND):
    return {signal: held(run.t, run.vectors["vdd"], short, start, end, asserted, released, band)
            for signal, short in shares.items()}


def worst(shares, samples):
    """(share, sample, name) of the largest shortfall over each output's samples, or None where there is
    no sample."""
    found = [(float(shares[name][k]), int(k), name) for name, indices in samples.items() if indices.size
             for k in [indices[np.argmax(shares[name][indices])]]]
    return max(found) if found else None


def pattern(found):
    return [one.rising for one in found]


def listed(found):
    return ", ".join(str(one) for one in found) or "none"


# the items

@dataclasses.dataclass
class Judgement:
    t: np.ndarray
    vectors: dict
    deck: Timeline
    failures: list = dataclasses.field(default_factory=list)
    holds: list = dataclasses.field(default_factory=list)

    def fail(self, item, text, k=None):
        where = "" if k is None else f" at {at(self.t[k], self.vectors['vdd'][k])}"
        self.failures.append(f"item {item}: {text}{where}")

    def share(self, name, k):
        return self.vectors[name][k] / self.vectors["vdd"][k]


def last_release(found, after=-np.inf):
    """The last release in found after the time given, so that any chatter before it falls inside the hold."""
    return next((one for one in reversed(found) if not one.rising and one.time > after), None)


def judge_power_up(run, found, shares):
    t, deck = run.t, run.deck
    release = last_release(found)
    if pattern(found) != [False]:
        run.fail(1, f"rst changes state {len(found)} times on the power-up ({listed(found)}), where it is "
                    f"released once")
    end = release.time if release else t[deck.leaves[0]]
    run.holds.append((1, "from 1.0 V on the rise until release",
                      *(hold_samples(run, shares, t[0], end, False, release is not None, band)
                        for band in (BAND, FIGURE_BAND))))
    if release is None:
        run.fail(1, "rst is never released on the power-up", deck.leaves[0])
        return None
    check_edge(run, 1, shares, release, "release")
    late = release.time - deck.tops[0]
    if deck.rise == SLOW and not late < 0:
        run.fail(1, f"on the {deck.rise} rise rst is released {late * US:.3f} us after VDD reaches {TOP_V} V "
                    f"({release}), not before")
    elif deck.rise != SLOW and late > FAST_WINDOW:
        run.fail(1, f"on the {deck.rise} rise rst is released {late * US:.3f} us after VDD reaches {TOP_V} V "
                    f"({release}), later than {FAST_WINDOW * US:g} us")
    return release


def judge_complement(run, rst_n_phases):
    t, deck, vdd = run.t, run.deck, run.vectors["vdd"]
    bounds = (t[0], t[deck.leaves[0]], t[deck.leaves[1]], t[-1])
    for index, (found, expected) in enumerate(zip(rst_n_phases, ([True], [False, True], [False, True]))):
        if pattern(found) != expected:
            run.fail(1, f"rst_n crosses half the supply {len(found)} times from {bounds[index] * US:.3f} us to "
                        f"{bounds[index + 1] * US:.3f} us ({listed(found)}), where it crosses opposite to rst "
                        f"{len(expected)} times")
    reads = {"the read of the biased latch": deck.writes[0],
             "the read before the dip to 2.0 V": deck.leaves[0],
             "the read after the dip to 2.0 V": deck.writes[1],
             "the read before the dip to 1.0 V": deck.leaves[1],
             "the read after the dip to 1.0 V": len(t) - 1}
    for name, k in reads.items():
        if run.share("rst", k) > BAND or run.share("rst_n", k) < 1 - BAND:
            run.fail(1, f"rst is {run.share('rst', k):.1%} and rst_n {run.share('rst_n', k):.1%} of VDD at {name}", k)


def judge_latches(run):
    deck = run.deck
    k = deck.writes[0]
    if run.share("biased_q", k) > BAND:
        run.fail(2, f"biased_q is {run.share('biased_q', k):.1%} of VDD just before the first load pulse", k)
    for level, k in zip(DIPS_V, deck.leaves):
        for name in ("latch_q", "bit_q"):
            if run.share(name, k) < 1 - BAND:
                run.fail(3, f"{name} is {run.share(name, k):.1%} of VDD at the last sample before the dip to "
                            f"{level} V", k)


def judge_dip(run, j, found, shares, power_up):
    """The release on recovery from dip j, or None, after judging the dip as item 4 or 5."""
    t, deck = run.t, run.deck
    item, dip = 4 + j, f"the dip to {DIPS_V[j]} V"
    if pattern(found) != [True, False]:
        run.fail(item, f"rst changes state {len(found)} times in {dip} and the plateau after it ({listed(found)}), "
                       f"where it is asserted once and released once")
    asserted = next((one for one in found if one.rising), None)
    if asserted is None:
        run.fail(item, f"rst is not asserted in {dip} after VDD leaves {TOP_V} V")
        return None
    if asserted.time > deck.lifts[j]:
        run.fail(item, f"rst is asserted only on the recovery from {dip} ({asserted}), after VDD has left "
                       f"{DIPS_V[j]} V at {deck.lifts[j] * US:.3f} us")
    check_edge(run, item, shares, asserted, "assertion")
    release = last_release(found, asserted.time)
    end = release.time if release else (t[deck.leaves[1]], t[-1])[j]
    run.holds.append((item, f"in {dip} from its assertion until release",
                      *(hold_samples(run, shares, asserted.time, end, True, release is not None, band)
                        for band in (BAND, FIGURE_BAND))))
    if release is None:
        run.fail(item, f"rst is not released after {dip} (asserted {asserted})")
        return None
    check_edge(run, item, shares, release, "release")

    late = release.time - deck.tops[j + 1]
    if deck.rise == SLOW and power_up is None:
        run.fail(item, f"rst is released on the recovery from {dip} ({release}) with no power-up release to "
                       f"compare it with")
    elif deck.rise == SLOW and release.supply < power_up.supply - RECOVERY_MARGIN_V:
        run.fail(item, f"rst is released on the recovery from {dip} ({release}), "
                       f"{(power_up.supply - release.supply) * 1e3:.1f} mV below its power-up release")
    elif deck.rise != SLOW and late > FAST_WINDOW:
        run.fail(item, f"rst is released {late * US:.3f} us after VDD is back at {TOP_V} V from {dip} ({release}), "
                       f"later than {FAST_WINDOW * US:g} us")

    k = (deck.writes[1], len(t) - 1)[j]
    if not release.time < t[k]:
        run.fail(item, f"rst is released from {dip} ({release}) only after the latch and the bit are read", k)
    for name in ("latch_q", "bit_q"):
        if run.share(name, k) > BAND:
            run.fail(item, f"{name} is {run.share(name, k):.1%} of VDD after {dip}", k)
    return release


def judge(t, vectors):
    t, vectors = checked(t, vectors)
    run = Judgement(t, vectors, deck_timeline(t, vectors))
    vdd = vectors["vdd"]
    rst_phases = phases(crossings(t, vdd, vectors["rst"]), t, run.deck.leaves)
    rst_n_phases = phases(crossings(t, vdd, vectors["rst_n"]), t, run.deck.leaves)
    shares = shortfalls(vdd, vectors["rst"], vectors["rst_n"])

    power_up = judge_power_up(run, rst_phases[0], shares)
    judge_complement(run, rst_n_phases)
    judge_latches(run)
    releases = [judge_dip(run, j, found, shares, power_up) for j, found in enumerate(rst_phases[1:])]

    # holds
    largest = []
    for item, name, samples, inner in run.holds:
        found = worst(shares, samples)
        if found is not None:
            share, k, signal = found
            if share > BAND:
                run.fail(item, f"{signal} is {share:.2%} of VDD off its level while held {name}", k)
        found = worst(shares, inner)
        if found is not None:
            largest.append(found[0])

    # figures
    unmeasured = []
    figures = {"clears": int(not run.failures)}
    falling = next((one for one in rst_phases[1] if one.rising and one.time <= run.deck.bottoms[0]), None)
    if power_up:
        figures["vrise_v"] = power_up.supply
    else:
        unmeasured.append("vrise_v and release_us: rst is never released on the power-up")
    if falling:
        figures["vfall_v"] = falling.supply
    else:
        unmeasured.append(f"vfall_v and hyst_mv: rst is not asserted on the fall to {DIPS_V[0]} V "
                          f"({listed(rst_phases[1])})")
    if power_up and falling:
        figures["hyst_mv"] = 1e3 * (power_up.supply - falling.supply)
    if power_up:
        figures["release_us"] = (power_up.time - run.deck.tops[0]) * US
    for j, release in enumerate(releases):
        if release:
            figures[f"vrelease{j + 1}_v"] = release.supply
            figures[f"release{j + 1}_us"] = (release.time - run.deck.tops[j + 1]) * US
        else:
            unmeasured.append(f"vrelease{j + 1}_v and release{j + 1}_us: rst is not asserted and released again "
                              f"in the dip to {DIPS_V[j]} V")
    if largest:
        figures["hold_error_pct"] = 100 * max(largest)
    else:
        unmeasured.append("hold_error_pct: no sample in which rst is held")
    return Verdict(finite_figures(figures), run.failures, unmeasured)


def ramp_figures(t, vectors):
    """The figures of the verdict, with each failed item and each figure left out said on stderr."""
    verdict = judge(t, vectors)
    for text in verdict.failures:
        print(f"ramp: {text}", file=sys.stderr)
    for text in verdict.unmeasured:
        print(f"ramp: no {text}", file=sys.stderr)
    return verdict.figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batten_tiles.measure.ramp")
    parser.add_argument("waveform")
    arguments = parser.parse_args(argv)
    return report("ramp", lambda: ramp_figures(*read_waveform(arguments.waveform)))


if __name__ == "__main__":
    sys.exit(main())
