from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from batten_tiles.measure.codes import MeasureError
from batten_tiles.measure.ramp import VECTORS, judge, main
from tests.cases import ramp_slow
from tests.figures import fails_without_figures, run_module

US = 1e-6
FAST = 1 * US
SLOW = 1000 * US
TOP = 3.0
DIPS = (2.0, 1.0)
VOLTS = 1e-6
MICROSECONDS = 1e-3


def deck(trise, dips=DIPS, low=20 * US):
    """The breakpoints of benches/tile_por/ramp.sp for one rise time, computed as its parameters are."""
    top1 = trise
    dip1 = top1 + 30 * US
    bottom1 = dip1 + trise / 3
    rise1 = bottom1 + low
    top2 = rise1 + trise / 3
    dip2 = top2 + 30 * US
    bottom2 = dip2 + 2 * trise / 3
    rise2 = bottom2 + low
    top3 = rise2 + 2 * trise / 3
    stop = top3 + 30 * US
    supply = ([0, top1, dip1, bottom1, rise1, top2, dip2, bottom2, rise2, top3, stop],
              [0, TOP, TOP, dips[0], dips[0], TOP, TOP, dips[1], dips[1], TOP, TOP])
    return SimpleNamespace(trise=trise, dips=dips, supply=supply, tops=(top1, top2, top3), leaves=(dip1, dip2),
                           bottoms=(bottom1, bottom2), lifts=(rise1, rise2), sets=(dip1 - 8 * US, dip2 - 8 * US),
                           stop=stop, step=max(trise / 1000, 100e-9))


# where the supply passes a level

def on_rise(d, level):
    return d.trise * level / TOP


def on_fall(d, j, level):
    return d.leaves[j] + d.trise * (TOP - level) / TOP


def on_recovery(d, j, level):
    return d.lifts[j] + d.trise * (level - d.dips[j]) / TOP


def supply_at(d, time):
    return float(np.interp(time, *d.supply))


# the reset that clears is released at 2.75 V, 2.74 V and 2.73 V on the slow rise and its recoveries, or 6, 7
# and 8 us after the fast supply is at 3.0 V, and asserted at 2.66 V and 2.64 V on the falls

def releases(d):
    if d.trise == SLOW:
        return [on_rise(d, 2.75), on_recovery(d, 0, 2.74), on_recovery(d, 1, 2.73)]
    return [d.tops[0] + 6 * US, d.tops[1] + 7 * US, d.tops[2] + 8 * US]


def assertions(d):
    return [on_fall(d, 0, 2.66), on_fall(d, 1, 2.64)]


def edges(start, changes, width, bounce=None):
    """(time, level) points from start through each (centre, level) change, each a straight edge of the given
    half width through the middle level at its centre. bounce = (index, extreme) sends that change first to
    extreme and part of the way back."""
    points = [(0.0, start)]
    for index, (centre, level) in enumerate(sorted(changes)):
        before = points[-1][1]
        if bounce and bounce[0] == index:
            back = 0.7 if level < before else 0.3
            points += [(centre - 3 * width, before), (centre - 2 * width, bounce[1]), (centre - width, back)]
        else:
            points.append((centre - width, before))
        points += [(centre, (points[-1][1] + level) / 2), (centre + width, level)]
    return points


def pulses(d, start, end):
    points = [(0.0, 0.0)]
    for at in d.sets:
        points += [(at + start, 0.0), (at + start + 0.1 * US, TOP), (at + end, TOP), (at + end + 0.1 * US, 0.0)]
    return points


def grid(d, corners):
    """Every corner, and samples at half the deck's step kept clear of the corners by that much, so that no
    sample falls inside an edge and no step is longer than the deck's."""
    corners = np.unique(corners)
    corners = corners[np.concatenate([[True], np.diff(corners) > 1e-12])]
    uniform = np.arange(0, d.stop, d.step / 2)
    after = np.clip(np.searchsorted(corners, uniform), 1, len(corners) - 1)
    nearest = np.minimum(np.abs(uniform - corners[after - 1]), np.abs(corners[after] - uniform))
    return np.union1d(uniform[nearest >= d.step / 2], corners)


def bench(trise=SLOW, released=None, asserted=None, bounce=None, d=None):
    """Time and vectors of the ramp bench from a reset with straight edges and ideal latches."""
    d = d or deck(trise)
    width = min(d.step / 2, 0.02 * d.trise)
    released = released or releases(d)
    asserted = asserted or assertions(d)
    cleared = [(at + 2 * width, 0.0) for at in asserted]
    levels = {
        "rst": edges(1.0, [(at, 0.0) for at in released] + [(at, 1.0) for at in asserted], width, bounce),
        "latch_q": edges(0.0, [(at + 2 * US, 1.0) for at in d.sets] + cleared, width),
        "biased_q": edges(1.0, [(on_rise(d, 0.8), 0.0)], width),
        "bit_q": edges(0.0, [(at + 3 * US, 1.0) for at in d.sets] + cleared, width),
    }
    writes = {"load": pulses(d, 1 * US, 3 * US), "clk": pulses(d, 2 * US, 4 * US)}
    corners = [time for points in [*levels.values(), *writes.values()] for time, _ in points]
    t = grid(d, np.concatenate([d.supply[0], corners]))
    vdd = np.interp(t, *d.supply)
    vectors = {"vdd": vdd} | {name: vdd * np.interp(t, *zip(*points)) for name, points in levels.items()}
    vectors["rst_n"] = vdd - vectors["rst"]
    vectors |= {name: np.interp(t, *zip(*points)) for name, points in writes.items()}
    return t, vectors


def during(t, start, end):
    return (t >= start) & (t <= end)


def said(verdict, text):
    return any(text in failure for failure in verdict.failures)


# the deck's waveform and hand values

@pytest.mark.parametrize("trise", [FAST, SLOW])
def test_a_reset_that_clears_passes(trise):
    verdict = judge(*bench(trise))
    assert verdict.failures == [] and verdict.unmeasured == []
    # the edges alone, which leave the band within a sample, read as no hold error
    assert verdict.figures["hold_error_pct"] < 1.0
    assert verdict.figures["clears"] == 1
    assert list(verdict.figures) == ["clears", "vrise_v", "vfall_v", "hyst_mv", "release_us", "vrelease1_v",
                                     "release1_us", "vrelease2_v", "release2_us", "hold_error_pct"]


def test_slow_rise_against_hand_values():
    figures = judge(*bench(SLOW)).figures
    assert figures["vrise_v"] == pytest.approx(2.75, abs=VOLTS)
    assert figures["vfall_v"] == pytest.approx(2.66, abs=VOLTS)
    assert figures["hyst_mv"] == pytest.approx(90.0, abs=1e3 * VOLTS)
    assert figures["release_us"] == pytest.approx(-0.25 / 3 * 1000, abs=MICROSECONDS)
    assert figures["vrelease1_v"] == pytest.approx(2.74, abs=VOLTS)
    assert figures["release1_us"] == pytest.approx(-0.26 / 3 * 1000, abs=MICROSECONDS)
    assert figures["vrelease2_v"] == pytest.approx(2.73, abs=VOLTS)
    assert figures["release2_us"] == pytest.approx(-0.27 / 3 * 1000, abs=MICROSECONDS)
    assert figures["hold_error_pct"] == pytest.approx(0, abs=1e-9)


def test_fast_rise_against_hand_values():
    figures = judge(*bench(FAST)).figures
    assert figures["vrise_v"] == pytest.approx(3.0, abs=VOLTS)
    assert figures["release_us"] == pytest.approx(6.0, abs=MICROSECONDS)
    assert figures["vfall_v"] == pytest.approx(2.66, abs=VOLTS)
    assert figures["hyst_mv"] == pytest.approx(340.0, abs=1e3 * VOLTS)
    assert figures["vrelease1_v"] == pytest.approx(3.0, abs=VOLTS)
    assert figures["release1_us"] == pytest.approx(7.0, abs=MICROSECONDS)
    assert figures["vrelease2_v"] == pytest.approx(3.0, abs=VOLTS)
    assert figures["release2_us"] == pytest.approx(8.0, abs=MICROSECONDS)


def test_assertion_in_the_hold_leaves_the_falling_threshold_out():
    d = deck(SLOW)
    verdict = judge(*bench(SLOW, asserted=[d.bottoms[0] + 2 * US, on_fall(d, 1, 2.64)]))
    assert verdict.figures["clears"] == 1
    assert "vfall_v" not in verdict.figures and "hyst_mv" not in verdict.figures
    assert verdict.figures["vrise_v"] == pytest.approx(2.75, abs=VOLTS)
    assert any("vfall_v" in text for text in verdict.unmeasured)


@pytest.mark.parametrize("trise", [FAST, SLOW])
def test_a_run_without_its_sample_at_0_s_passes(trise):
    t, vectors = bench(trise)
    verdict = judge(t[1:], {name: values[1:] for name, values in vectors.items()})
    assert verdict.figures["clears"] == 1
    assert verdict.figures["vfall_v"] == pytest.approx(2.66, abs=VOLTS)


def test_nothing_below_1_v_is_judged():
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    early = during(t, on_rise(d, 0.3), on_rise(d, 0.9))
    vectors["rst"][early] = 0.0
    vectors["rst_n"][early] = vectors["vdd"][early]
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == 1
    assert verdict.figures["vrise_v"] == pytest.approx(2.75, abs=VOLTS)
    assert verdict.figures["hold_error_pct"] == pytest.approx(0, abs=1e-9)


# item 1 and the holds of items 4 and 5

def hold_window(d, place):
    if place == "rise":
        return on_rise(d, 1.5), on_rise(d, 1.6)
    j = int(place[-1]) - 1
    return d.bottoms[j] + 5 * US, d.bottoms[j] + 10 * US


def sag(t, vectors, window, name, share):
    inside = during(t, *window)
    if name == "rst":
        vectors["rst"][inside] = (1 - share) * vectors["vdd"][inside]
    else:
        vectors["rst_n"][inside] = share * vectors["vdd"][inside]


@pytest.mark.parametrize("share", [0.099, 0.101])
@pytest.mark.parametrize("name", ["rst", "rst_n"])
@pytest.mark.parametrize("place, item", [("rise", 1), ("dip1", 4), ("dip2", 5)])
def test_hold_within_10_percent(place, item, name, share):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    sag(t, vectors, hold_window(d, place), name, share)
    verdict = judge(t, vectors)
    assert verdict.figures["hold_error_pct"] == pytest.approx(100 * share, abs=1e-6)
    assert verdict.figures["clears"] == int(share < 0.1)
    assert said(verdict, f"item {item}: {name} is") == (share > 0.1)


@pytest.mark.parametrize("first, second", [(0.05, 0.07), (0.07, 0.05)])
def test_hold_error_is_the_worst_interval_either_order(first, second):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    sag(t, vectors, hold_window(d, "rise"), "rst", first)
    sag(t, vectors, hold_window(d, "dip1"), "rst", second)
    verdict = judge(t, vectors)
    assert verdict.figures["hold_error_pct"] == pytest.approx(7.0, abs=1e-6)
    assert verdict.figures["clears"] == 1


@pytest.mark.parametrize("rst_share, rst_n_share", [(0.06, 0.08), (0.08, 0.06)])
def test_hold_error_is_the_worse_of_rst_and_rst_n_either_order(rst_share, rst_n_share):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    sag(t, vectors, hold_window(d, "dip2"), "rst", rst_share)
    sag(t, vectors, hold_window(d, "dip2"), "rst_n", rst_n_share)
    assert judge(t, vectors).figures["hold_error_pct"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("offset, clears", [(-1 * US, 1), (1 * US, 0)])
def test_slow_release_before_the_supply_reaches_3_v(offset, clears):
    d = deck(SLOW)
    verdict = judge(*bench(SLOW, released=[top + offset for top in d.tops]))
    assert verdict.figures["clears"] == clears
    assert verdict.figures["release_us"] == pytest.approx(offset / US, abs=MICROSECONDS)
    assert said(verdict, "item 1: on the 1 ms rise") == (not clears)


@pytest.mark.parametrize("delay, clears", [(19.9, 1), (20.1, 0)])
def test_fast_release_within_20_us(delay, clears):
    d = deck(FAST)
    released = releases(d)
    released[0] = d.tops[0] + delay * US
    verdict = judge(*bench(FAST, released=released))
    assert verdict.figures["clears"] == clears
    assert verdict.figures["release_us"] == pytest.approx(delay, abs=MICROSECONDS)
    assert said(verdict, "item 1: on the 1 us rise") == (not clears)


def test_rst_never_released_is_judged_without_its_thresholds():
    t, vectors = bench(SLOW)
    vectors["rst"] = vectors["vdd"].copy()
    vectors["rst_n"] = np.zeros_like(t)
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == 0
    assert not {"vrise_v", "vfall_v", "hyst_mv", "release_us", "vrelease1_v"} & set(verdict.figures)
    assert said(verdict, "item 1: rst is never released")


@pytest.mark.parametrize("read", range(5))
def test_rst_asserted_where_a_latch_is_read_fails(read):
    d = deck(FAST)
    reads = [(d.sets[0], d.sets[0] + 1 * US), (d.leaves[0] - 2 * US, d.leaves[0]),
             (d.sets[1], d.sets[1] + 1 * US), (d.leaves[1] - 2 * US, d.leaves[1]), (d.stop - 2 * US, d.stop)]
    t, vectors = bench(FAST)
    inside = during(t, *reads[read])
    vectors["rst"][inside] = 0.101 * vectors["vdd"][inside]
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == 0
    assert said(verdict, "item 1: rst is 10.1%")


def test_rst_n_stuck_high_fails():
    t, vectors = bench(SLOW)
    vectors["rst_n"] = vectors["vdd"].copy()
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == 0
    assert said(verdict, "item 1: rst_n crosses half the supply 0 times")
    assert verdict.figures["vrise_v"] == pytest.approx(2.75, abs=VOLTS)


# items 2 and 3

@pytest.mark.parametrize("share, clears", [(0.099, 1), (0.101, 0)])
def test_biased_latch_found_cleared(share, clears):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    inside = during(t, d.tops[0], d.sets[0] + 1 * US)
    vectors["biased_q"][inside] = share * vectors["vdd"][inside]
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == clears
    assert said(verdict, "item 2") == (not clears)


@pytest.mark.parametrize("share, clears", [(0.901, 1), (0.899, 0)])
@pytest.mark.parametrize("name", ["latch_q", "bit_q"])
@pytest.mark.parametrize("j", [0, 1])
def test_set_and_seen_before_each_dip(j, name, share, clears):
    d = deck(FAST)
    t, vectors = bench(FAST)
    inside = during(t, d.sets[j] + 5 * US, d.leaves[j])
    vectors[name][inside] = share * vectors["vdd"][inside]
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == clears
    assert said(verdict, f"item 3: {name}") == (not clears)


# items 4 and 5

@pytest.mark.parametrize("share, clears", [(0.099, 1), (0.101, 0)])
@pytest.mark.parametrize("name", ["latch_q", "bit_q"])
@pytest.mark.parametrize("j", [0, 1])
def test_found_at_0_after_each_dip(j, name, share, clears):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    inside = during(t, d.bottoms[j], d.sets[1] + 1 * US if j == 0 else d.stop)
    vectors[name][inside] = share * vectors["vdd"][inside]
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == clears
    assert said(verdict, f"item {4 + j}: {name}") == (not clears)


@pytest.mark.parametrize("below_mv, clears", [(49, 1), (51, 0)])
@pytest.mark.parametrize("j", [0, 1])
def test_slow_recovery_no_lower_than_50_mv_below_the_power_up_release(j, below_mv, clears):
    d = deck(SLOW)
    released = releases(d)
    released[j + 1] = on_recovery(d, j, 2.75 - below_mv / 1000)
    verdict = judge(*bench(SLOW, released=released))
    assert verdict.figures[f"vrelease{j + 1}_v"] == pytest.approx(2.75 - below_mv / 1000, abs=VOLTS)
    assert verdict.figures["clears"] == clears
    assert said(verdict, f"item {4 + j}: rst is released on the recovery") == (not clears)


@pytest.mark.parametrize("delay, clears", [(19.9, 1), (20.1, 0)])
@pytest.mark.parametrize("j", [0, 1])
def test_fast_recovery_within_20_us(j, delay, clears):
    d = deck(FAST)
    released = releases(d)
    released[j + 1] = d.tops[j + 1] + delay * US
    verdict = judge(*bench(FAST, released=released))
    assert verdict.figures[f"release{j + 1}_us"] == pytest.approx(delay, abs=MICROSECONDS)
    assert verdict.figures["clears"] == clears
    assert said(verdict, f"item {4 + j}: rst is released") == (not clears)


def test_assertion_before_the_supply_leaves_3_v_fails():
    d = deck(SLOW)
    verdict = judge(*bench(SLOW, asserted=[d.leaves[0] - 3 * US, on_fall(d, 1, 2.64)]))
    assert verdict.figures["clears"] == 0
    assert said(verdict, "item 4: rst is not asserted in the dip to 2.0 V")
    assert "vfall_v" not in verdict.figures


@pytest.mark.parametrize("lead, clears", [(0.1, 1), (-0.1, 0)])
@pytest.mark.parametrize("j", [0, 1])
@pytest.mark.parametrize("trise", [FAST, SLOW])
def test_assertion_in_the_dip_before_the_recovery(trise, j, lead, clears):
    d = deck(trise)
    asserted = assertions(d)
    asserted[j] = d.lifts[j] - lead * US
    verdict = judge(*bench(trise, asserted=asserted))
    assert verdict.figures["clears"] == clears
    assert said(verdict, f"item {4 + j}: rst is asserted only on the recovery") == (not clears)


def slow_edge(t, vectors, crossing, length):
    """rst brought from the supply to half of it in a straight line over length before a release at crossing."""
    ramp = (t > crossing - length) & (t < crossing)
    share = 1 - 0.5 * (t[ramp] - (crossing - length)) / length
    vectors["rst"][ramp] = vectors["vdd"][ramp] * share
    vectors["rst_n"] = vectors["vdd"] - vectors["rst"]
    return t, vectors


# a release whose edge leaves the top 10% of the supply 0.8 of the ramp before its crossing, read on samples
# half the deck's step apart: 0.8 x 5.5 us and 0.8 x 0.25 us inside the limits of 5 us and 0.25 us, 0.8 x 7.5 us
# and 0.8 x 0.4 us past them by more than a sample
@pytest.mark.parametrize("trise, length, clears", [(SLOW, 5.5, 1), (SLOW, 7.5, 0), (FAST, 0.25, 1), (FAST, 0.4, 0)])
def test_a_release_edge_of_bounded_length(trise, length, clears):
    d = deck(trise)
    t, vectors = bench(trise)
    crossing = releases(d)[0]
    verdict = judge(*slow_edge(t, vectors, crossing + d.step / 2, length * US))
    assert verdict.figures["clears"] == clears
    assert said(verdict, "item 1: rst takes") == (not clears)


# an edge that turns back just short of half the supply passes, and one that turns back past it is chatter. The
# edges are the release on the rise, then the assertion and the release of each dip

@pytest.mark.parametrize("past", [False, True])
@pytest.mark.parametrize("index, item", [(0, 1), (1, 4), (2, 4), (3, 5), (4, 5)])
@pytest.mark.parametrize("trise", [FAST, SLOW])
def test_chatter(trise, index, item, past):
    releasing = index % 2 == 0
    extreme = 0.49 if releasing == past else 0.51
    verdict = judge(*bench(trise, bounce=(index, extreme)))
    assert verdict.figures["clears"] == int(not past)
    assert said(verdict, f"item {item}: rst changes state") == past


# inputs that cannot be judged

def not_the_deck(fault):
    if fault == "rise of 100 us":
        return bench(d=deck(100 * US))
    if fault == "dip to 1.5 V":
        return bench(d=deck(SLOW, dips=(2.0, 1.5)))
    if fault == "hold of 30 us":
        return bench(d=deck(SLOW, low=30 * US))
    t, vectors = bench(SLOW)
    if fault == "overshoot":
        vectors["vdd"][len(t) // 2] = 3.1
    elif fault == "raised start":
        vectors["vdd"][0] = 0.5
    elif fault == "no load pulse":
        vectors["load"][:] = 0.0
    elif fault == "no clk":
        del vectors["clk"]
    elif fault == "short vector":
        vectors["bit_q"] = vectors["bit_q"][:-1]
    return t, vectors


@pytest.mark.parametrize("fault, says", [
    ("rise of 100 us", "neither of the deck's 1 us and 1 ms"),
    ("dip to 1.5 V", "is on 1.0 V in 0 stretches"),
    ("hold of 30 us", "the hold at 2.0 V lasts"),
    ("overshoot", "above 3.0 V"),
    ("raised start", "starts at 0.500000 V"),
    ("no load pulse", "load crosses 1.5 V 0 times"),
    ("no clk", "no clk in the waveform"),
    ("short vector", "the vectors hold"),
])
def test_supply_or_stimulus_not_the_deck_s_is_refused(fault, says):
    with pytest.raises(MeasureError, match=says):
        judge(*not_the_deck(fault))


@pytest.mark.parametrize("trise", [FAST, SLOW])
@pytest.mark.parametrize("place", ["rise", "last plateau"])
def test_one_step_longer_than_the_deck_s_is_refused_early_or_late(trise, place):
    d = deck(trise)
    t, vectors = bench(trise)
    centre = on_rise(d, 1.5) if place == "rise" else d.stop - 10 * US
    gap = during(t, centre - 0.6 * d.step, centre + 0.6 * d.step)
    with pytest.raises(MeasureError, match="too few samples"):
        judge(t[~gap], {name: values[~gap] for name, values in vectors.items()})


# the post step's file and its command

def write(path, t, vectors):
    np.savetxt(path, np.column_stack([column for name in VECTORS for column in (t, vectors[name])]), fmt="%.12e")
    return path


def edited(path, fault):
    lines = path.read_text().splitlines()
    k = len(lines) // 2
    fields = lines[k].split()
    if fault == "garbled":
        fields[3] = fields[3].replace("e", "x", 1)
    elif fault == "missing column":
        del fields[-1]
    elif fault == "columns disagree":
        fields[8] = f"{float(fields[8]) + 1e-9:.12e}"
    elif fault == "time not increasing":
        lines[k], lines[k + 1] = lines[k + 1], lines[k]
    elif fault == "too few samples":
        lines = lines[::3]
    elif fault == "cut at a line end":
        lines = lines[:-20]
    elif fault == "cut in a dip":
        lines = lines[:int(0.65 * len(lines))]
    if fault in ("garbled", "missing column", "columns disagree"):
        lines[k] = " ".join(fields)
    text = "\n".join(lines) + "\n"
    if fault == "cut short":
        text = text[:-40]
    elif fault == "empty":
        text = ""
    path.write_text(text)
    return path


@pytest.mark.parametrize("fault, says", [
    ("missing", "no such file"),
    ("garbled", "is not a number"),
    ("missing column", "expected 16 fields"),
    ("columns disagree", "the time columns differ"),
    ("time not increasing", "time does not increase"),
    ("too few samples", "too few samples"),
    ("cut short", "cut short"),
    ("cut at a line end", "the last plateau lasts"),
    ("cut in a dip", "in 2 stretches"),
    ("empty", "holds no point"),
])
def test_unreadable_waveform_fails_without_figures(tmp_path, capsys, fault, says):
    path = tmp_path / "ramp.dat"
    if fault != "missing":
        edited(write(path, *bench(SLOW)), fault)
    fails_without_figures(main, [path], capsys, says)


def test_a_time_written_twice_keeps_the_later_sample(tmp_path):
    path = write(tmp_path / "ramp.dat", *bench(SLOW))
    lines = path.read_text().splitlines()
    k = len(lines) // 2
    fields = lines[k].split()
    repeated = lines[k + 1].split()
    repeated[0::2] = fields[0::2]
    lines.insert(k + 1, " ".join(repeated))
    path.write_text("\n".join(lines) + "\n")
    figures = run_module("batten_tiles.measure.ramp", path)
    assert figures["clears"] == 1


# rst_n switches an inverter's delay before rst at every edge; each output is held up to its own edge, and an
# edge of rst_n that lingers away from its level before rst's crossing is held to the same limit as rst's
@pytest.mark.parametrize("trise, lead, clears", [(FAST, 0.02, 1), (FAST, 0.3, 0), (SLOW, 1.0, 1), (SLOW, 6.3, 0)])
def test_rst_n_switching_ahead_of_rst(trise, lead, clears):
    t, vectors = bench(trise)
    vectors["rst_n"] = np.interp(t + lead * US, t, vectors["rst_n"])
    verdict = judge(t, vectors)
    assert verdict.figures["clears"] == clears
    assert said(verdict, "rst_n takes") == (not clears)


def test_a_failed_item_keeps_the_thresholds(tmp_path, capsys):
    d = deck(SLOW)
    t, vectors = bench(SLOW)
    inside = during(t, d.tops[0], d.sets[0] + 1 * US)
    vectors["biased_q"][inside] = 0.5 * vectors["vdd"][inside]
    assert main([str(write(tmp_path / "ramp.dat", t, vectors))]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert printed["clears"] == "0"
    assert float(printed["vrise_v"]) == pytest.approx(2.75, abs=VOLTS)
    assert float(printed["hyst_mv"]) == pytest.approx(90.0, abs=1e3 * VOLTS)
    says = "ramp: item 2: biased_q is 50.0% of VDD just before the first load pulse at 1023.000 us, VDD 3.0000 V"
    assert says in captured.err


def test_a_missing_crossing_leaves_its_figures_out(tmp_path, capsys):
    t, vectors = bench(SLOW)
    vectors["rst"] = vectors["vdd"].copy()
    vectors["rst_n"] = np.zeros_like(t)
    assert main([str(write(tmp_path / "ramp.dat", t, vectors))]) == 0
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["clears", "hold_error_pct"]
    assert "ramp: no vrise_v and release_us: rst is never released on the power-up" in captured.err


def test_command_prints_the_figures(tmp_path):
    figures = run_module("batten_tiles.measure.ramp", write(tmp_path / "ramp.dat", *bench(FAST)))
    assert figures["clears"] == 1
    assert figures["release_us"] == pytest.approx(6.0, abs=MICROSECONDS)
    assert figures["hyst_mv"] == pytest.approx(340.0, abs=1e3 * VOLTS)


# a second reading of a file in the deck's own format, against the supply at the times its generator
# moves rst

def test_a_written_file_releases_where_it_was_built_to(tmp_path):
    d = deck(ramp_slow.TRISE)
    path = tmp_path / "ramp.dat"
    path.write_text(ramp_slow.text())
    figures = run_module("batten_tiles.measure.ramp", path)
    assert figures["clears"] == 1
    assert figures["vrise_v"] == pytest.approx(supply_at(d, ramp_slow.RELEASES[0]), abs=1e-5)
    assert figures["vrise_v"] == pytest.approx(TOP * 912.3 / 1000, abs=1e-5)
    assert figures["vrelease1_v"] == pytest.approx(supply_at(d, ramp_slow.RELEASES[1]), abs=1e-5)
    assert figures["vrelease2_v"] == pytest.approx(supply_at(d, ramp_slow.RELEASES[2]), abs=1e-5)
    assert figures["vfall_v"] == pytest.approx(supply_at(d, ramp_slow.ASSERTIONS[0]), abs=1e-5)


# a second reading of one extracted run: its samples around the power-up release, set into the deck's
# waveform, read by the judge and by a straight line between the two samples that rst crosses half the
# supply between

EXCERPT = Path(__file__).parent / "cases" / "ramp_release_excerpt.txt"
EXCERPT_VRISE_V = 2.7697684359379005


def test_an_extracted_release_read_twice():
    t_cut, vdd_cut, rst_cut, rst_n_cut = np.loadtxt(EXCERPT, unpack=True)
    k = int(np.flatnonzero((rst_cut[:-1] > vdd_cut[:-1] / 2) & (rst_cut[1:] < vdd_cut[1:] / 2))[0])
    above, below = rst_cut[k] - vdd_cut[k] / 2, rst_cut[k + 1] - vdd_cut[k + 1] / 2
    by_line = vdd_cut[k] + above / (above - below) * (vdd_cut[k + 1] - vdd_cut[k])

    d = deck(SLOW)
    released = releases(d)
    released[0] = float(t_cut[k])
    t, vectors = bench(SLOW, released=released)
    keep = (t < t_cut[0]) | (t > t_cut[-1])
    merged = np.concatenate([t[keep], t_cut])
    order = np.argsort(merged)
    t_new = merged[order]
    cut = {"vdd": vdd_cut, "rst": rst_cut, "rst_n": rst_n_cut}
    for name, values in vectors.items():
        inserted = cut.get(name, np.interp(t_cut, t, values))
        vectors[name] = np.concatenate([values[keep], inserted])[order]
    verdict = judge(t_new, vectors)
    assert verdict.figures["clears"] == 1
    assert np.allclose(vdd_cut, np.interp(t_cut, *d.supply), atol=VOLTS)
    assert verdict.figures["vrise_v"] == pytest.approx(by_line, abs=VOLTS)
    assert verdict.figures["vrise_v"] == pytest.approx(EXCERPT_VRISE_V, abs=VOLTS)
