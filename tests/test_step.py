import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from batten_tiles.measure.step import EDGE, VECTORS, main, overlap, settling_time, step_figures
from tests.figures import fails_without_figures, run_module

ROOT = Path(__file__).resolve().parents[1]

UA = 1e-6
NS = 1e-9
HIGH = 3.3
END = 120 * NS
TIMES = np.linspace(0, END, 12001)
TOLERANCE = 1e-3

# 50% points of the step deck's edges: s rises and falls at code 0, x0 to x5 rise to code 63, then the
# carry to 64 (x6 rises, x0 falls) and back (x6 falls, x0 rises)
SIGN_RISE, SIGN_FALL, SETUP, CARRY_UP, CARRY_DOWN = (at * NS for at in (5.05, 30.05, 55.05, 70.05, 95.05))
STARTS = (SIGN_RISE, SIGN_FALL, SETUP, CARRY_UP, CARRY_DOWN)

# y from code 0 at s = 0 through each event, and the operating points that end the events
LEVELS = (127 * UA, -127 * UA, 127 * UA, 1 * UA, -1 * UA, 1 * UA)
FINALS = {(1, 0): -127 * UA, (0, 0): 127 * UA, (0, 64): -1 * UA, (0, 63): 1 * UA}

# hand values of t = tau ln(|initial - final| / 1 uA)
TAUS = (1 * NS, 1.5 * NS, 1 * NS, 3 * NS, 2 * NS)
SIGN_RISE_NS = 5.5373   # 1 ns ln(254)
SIGN_FALL_NS = 8.3060   # 1.5 ns ln(254)
CARRY_UP_NS = 2.0794    # 3 ns ln(2)
CARRY_DOWN_NS = 1.3863  # 2 ns ln(2)


def ramp(t, at, low, high):
    """A 100 ps edge from low to high with its 50% point at at."""
    return np.interp(t, [at - EDGE / 2, at + EDGE / 2], [low, high])


def inputs(t=TIMES):
    s = ramp(t, SIGN_RISE, 0, HIGH) - ramp(t, SIGN_FALL, 0, HIGH)
    x0 = ramp(t, SETUP, 0, HIGH) - ramp(t, CARRY_UP, 0, HIGH) + ramp(t, CARRY_DOWN, 0, HIGH)
    x6 = ramp(t, CARRY_UP, 0, HIGH) - ramp(t, CARRY_DOWN, 0, HIGH)
    return {"x0": x0, "x6": x6, "s": s}


def response(taus=TAUS, levels=LEVELS, t=TIMES):
    """First-order steps from levels[0] through each later level, each starting at the 50% point of its edge."""
    y = np.full_like(t, levels[0])
    for start, before, after, tau in zip(STARTS, levels, levels[1:], taus):
        y += (after - before) * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    return y


def gates(t=TIMES):
    """Every pair's gates held apart: gp high and gm low."""
    return {f"g{side}{bit}": np.full_like(t, HIGH if side == "p" else 0.0) for side in "pm" for bit in range(7)}


def vectors(y=None, t=TIMES, **changed):
    found = {"y": response(t=t) if y is None else y} | inputs(t) | gates(t)
    return found | changed


def figures(y=None, finals=FINALS, **changed):
    return step_figures(TIMES, vectors(y, **changed), finals)


# settling against hand values

def test_first_order_steps_against_hand_values():
    result = figures()
    assert result["sign_rise_ns"] == pytest.approx(SIGN_RISE_NS, abs=TOLERANCE)
    assert result["sign_fall_ns"] == pytest.approx(SIGN_FALL_NS, abs=TOLERANCE)
    assert result["carry_up_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert result["carry_down_ns"] == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert result["sign_settle_ns"] == pytest.approx(SIGN_FALL_NS, abs=TOLERANCE)


@pytest.mark.parametrize("taus, slower", [((1 * NS, 1 * NS, 1 * NS, 3 * NS, 2 * NS), "carry_up_ns"),
                                          ((1 * NS, 1 * NS, 1 * NS, 2 * NS, 3 * NS), "carry_down_ns")])
def test_worse_carry_direction_either_order(taus, slower):
    result = figures(response(taus))
    faster = ({"carry_up_ns", "carry_down_ns"} - {slower}).pop()
    assert result[slower] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert result[faster] == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)


@pytest.mark.parametrize("taus, slower", [((1.5 * NS, 1 * NS, 1 * NS, 1 * NS, 1 * NS), "sign_rise_ns"),
                                          ((1 * NS, 1.5 * NS, 1 * NS, 1 * NS, 1 * NS), "sign_fall_ns")])
def test_worse_sign_edge_either_order(taus, slower):
    result = figures(response(taus))
    faster = ({"sign_rise_ns", "sign_fall_ns"} - {slower}).pop()
    assert result[slower] == pytest.approx(SIGN_FALL_NS, abs=TOLERANCE)
    assert result[faster] == pytest.approx(SIGN_RISE_NS, abs=TOLERANCE)
    assert result["sign_settle_ns"] == pytest.approx(SIGN_FALL_NS, abs=TOLERANCE)


def test_swapped_edge_or_start_fails_the_hand_value():
    y = response()
    assert settling_time(TIMES, y, CARRY_UP, CARRY_DOWN - EDGE / 2, FINALS[(0, 64)]) / NS == pytest.approx(
        CARRY_UP_NS, abs=TOLERANCE)

    # measured from the start of the edge instead of its 50% point, or against the other carry's final value
    early = settling_time(TIMES, y, CARRY_UP - EDGE / 2, CARRY_DOWN - EDGE / 2, FINALS[(0, 64)]) / NS
    assert early != pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert settling_time(TIMES, y, CARRY_UP, CARRY_DOWN - EDGE / 2, FINALS[(0, 63)]) is None


def test_tail_short_of_the_operating_point_is_a_lower_bound(capsys):
    # the sign fall ends 0.6 LSB (1.2 uA) short of its operating point, so it never enters the 1 uA band, and
    # prints its window, 55.0 - 30.05 = 24.95 ns, past the 20 ns limit; the other events keep their figures
    finals = FINALS | {(0, 0): 128.2 * UA}
    result = figures(finals=finals)
    assert result["sign_fall_ns"] == pytest.approx(24.95, abs=TOLERANCE)
    assert result["sign_settle_ns"] == pytest.approx(24.95, abs=TOLERANCE)
    assert result["sign_settle_ns"] > 20
    assert result["sign_rise_ns"] == pytest.approx(SIGN_RISE_NS, abs=TOLERANCE)
    assert result["carry_up_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert result["carry_down_ns"] == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert "sign_fall does not settle within its window" in capsys.readouterr().err


def test_tail_within_the_band_of_the_operating_point_settles():
    # 0.4 LSB short: in the band from the time the step is 0.2 uA from its own end, 1.5 ns ln(254 / 0.2)
    finals = FINALS | {(0, 0): 127.8 * UA}
    assert figures(finals=finals)["sign_fall_ns"] == pytest.approx(1.5 * np.log(254 / 0.2), abs=TOLERANCE)


def test_unsettled_carry_leaves_the_sign_figures_standing():
    result = figures(finals=FINALS | {(0, 64): 0.3 * UA})
    assert result["carry_up_ns"] == pytest.approx(24.95, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(24.95, abs=TOLERANCE)
    assert result["carry_down_ns"] == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert result["sign_rise_ns"] == pytest.approx(SIGN_RISE_NS, abs=TOLERANCE)
    assert result["sign_fall_ns"] == pytest.approx(SIGN_FALL_NS, abs=TOLERANCE)


@pytest.mark.parametrize("peak", [3 * UA, -3 * UA])
def test_late_glitch_gives_the_later_time(peak):
    # a 3 uA triangle of 2 ns starting 15 ns after a carry up of 1 ns is back within 1 uA at 15 + 1 + 2/3 ns
    y = response((1 * NS, 1.5 * NS, 1 * NS, 1 * NS, 2 * NS)) + np.interp(TIMES, [CARRY_UP + 15 * NS, CARRY_UP + 16 * NS, CARRY_UP + 17 * NS], [0, peak, 0])
    assert figures(y)["carry_up_ns"] == pytest.approx(16.6667, abs=TOLERANCE)


def test_ringing_gives_the_last_time_outside_the_band():
    # 5 uA exp(-t / 2 ns) cos(2 pi t / 1 ns) about the operating point; its last peak above 1 uA is at 3 ns
    y = np.full_like(TIMES, FINALS[(0, 64)])
    after = TIMES >= CARRY_UP
    elapsed = TIMES[after] - CARRY_UP
    y[after] += 5 * UA * np.exp(-elapsed / (2 * NS)) * np.cos(2 * np.pi * elapsed / NS)
    last = brentq(lambda t: 5 * np.exp(-t / 2) * np.cos(2 * np.pi * t) - 1, 3.0, 3.25)
    assert settling_time(TIMES, y, CARRY_UP, CARRY_DOWN - EDGE / 2, FINALS[(0, 64)]) / NS == pytest.approx(
        last, abs=TOLERANCE)


def test_next_edge_feedthrough_stays_out_of_the_window():
    # a 10 uA kick from the moment x6 starts to fall, 50 ps before its 50% point
    kick = np.interp(TIMES, [CARRY_DOWN - EDGE / 2, CARRY_DOWN + 0.15 * NS, CARRY_DOWN + 0.35 * NS], [0, 10 * UA, 0])
    assert figures(response() + kick)["carry_up_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)


def test_flat_output_at_its_operating_point_settles_at_once():
    assert settling_time(TIMES, np.full_like(TIMES, UA), CARRY_UP, CARRY_DOWN, UA) == 0


# overlap of the switch gates

def crossing(t, rise_start, fall_start, width=1 * NS):
    """One gate rising from 0 to HIGH and the other falling from HIGH to 0, each as a ramp of the given width."""
    rising = np.interp(t, [rise_start, rise_start + width], [0, HIGH])
    falling = np.interp(t, [fall_start, fall_start + width], [HIGH, 0])
    return rising, falling


OVERLAPPING = crossing(TIMES, CARRY_UP, CARRY_UP + 0.5 * NS)  # cross at 0.75 of the swing, 2.475 V
BREAKING = crossing(TIMES, CARRY_UP + 1.5 * NS, CARRY_UP)     # both low for 0.5 ns, 0 V
PARTIAL = crossing(TIMES, CARRY_UP + 0.5 * NS, CARRY_UP)      # cross at 0.25 of the swing, 0.825 V


@pytest.mark.parametrize("rising_side", ["p", "m"])
def test_overlapping_pair_gives_its_crossing(rising_side):
    falling_side = "m" if rising_side == "p" else "p"
    rising, falling = OVERLAPPING
    changed = gates() | {f"g{rising_side}3": rising, f"g{falling_side}3": falling}
    assert overlap(changed) == pytest.approx(0.75 * HIGH, abs=1e-6)


@pytest.mark.parametrize("rising_side", ["p", "m"])
@pytest.mark.parametrize("low_bit, high_bit", [(1, 5), (5, 1)])
def test_breaking_pair_gives_the_least_in_either_order(rising_side, low_bit, high_bit):
    falling_side = "m" if rising_side == "p" else "p"
    changed = gates() | {f"g{rising_side}{low_bit}": PARTIAL[0], f"g{falling_side}{low_bit}": PARTIAL[1],
                         f"g{rising_side}{high_bit}": OVERLAPPING[0], f"g{falling_side}{high_bit}": OVERLAPPING[1]}
    assert overlap(changed) == pytest.approx(0.25 * HIGH, abs=1e-6)
    changed |= {f"g{rising_side}{high_bit}": BREAKING[0], f"g{falling_side}{high_bit}": BREAKING[1]}
    assert overlap(changed) == pytest.approx(0, abs=1e-9)


def test_overlap_is_a_figure():
    rising, falling = PARTIAL
    assert figures(gp6=falling, gm6=rising)["overlap_v"] == pytest.approx(0.25 * HIGH, abs=1e-6)


# input faults

def wrdata(found, t=TIMES):
    columns = np.column_stack([column for name in VECTORS for column in (t, found[name])])
    return "".join(" " + " ".join(f"{value:.10e}" for value in row) + " \n" for row in columns)


def op_file(finals=FINALS):
    return "* s code y\n" + "".join(f"{sign} {code} {y:.6g}\n" for (sign, code), y in finals.items())


GOOD = wrdata(vectors())
GOOD_OP = op_file()


def _line(text, index):
    return text.splitlines(keepends=True)[index]


def _edited(text, index, field, new):
    """text with one field of one line replaced, or removed when new is None."""
    lines = text.splitlines(keepends=True)
    fields = lines[index].split()
    if new is None:
        del fields[field]
    else:
        fields[field] = new
    lines[index] = " " + " ".join(fields) + " \n"
    return "".join(lines)


def _edge(at):
    return ramp(TIMES, at, 0, HIGH)


SHORT = np.linspace(0, 110 * NS, 11001)

FAULTS = {
    "missing_file": (None, GOOD_OP, "no such file"),
    "empty": ("", GOOD_OP, "holds no point"),
    "comment_only": ("* t y\n", GOOD_OP, "holds no point"),
    "truncated_mid_number": (GOOD[:-3], GOOD_OP, "cut short"),
    "short_line": (_edited(GOOD, 500, 5, None), GOOD_OP, "expected 36 fields"),
    "non_numeric": (_edited(GOOD, 700, 1, "1.0O000000e-05"), GOOD_OP, "not a number"),
    "nan": (_edited(GOOD, 900, 1, "nan"), GOOD_OP, "not a finite"),
    "comment_inside": (_edited(GOOD, 40, 0, "*"), GOOD_OP, "only on the first line"),
    "time_columns": (_edited(GOOD, 300, 20, "9.99e-09"), GOOD_OP, "time columns differ"),
    "time_backwards": (GOOD + _line(GOOD, -2), GOOD_OP, "does not increase"),
    "no_sign_fall": (wrdata(vectors(s=_edge(SIGN_RISE))), GOOD_OP, "s has 0 falling edges"),
    "extra_x6_edge": (wrdata(vectors(x6=inputs()["x6"] + _edge(40 * NS) - _edge(45 * NS))), GOOD_OP,
                      "x6 has 2 rising edges"),
    "carry_before_sign": (wrdata(vectors(s=_edge(100 * NS) - _edge(110 * NS))), GOOD_OP, "out of order"),
    "short_window": (wrdata(vectors(t=SHORT), t=SHORT), GOOD_OP, "not longer than the 20 ns limit"),
    "op_missing_file": (GOOD, None, "no such file"),
    "op_missing_point": (GOOD, op_file({key: value for key, value in FINALS.items() if key != (0, 64)}),
                         "carry_up: no operating point of code 64 with s = 0"),
    "op_short_line": (GOOD, GOOD_OP + "0 63\n", "expected 3 fields"),
    "op_twice": (GOOD, GOOD_OP + "0 63 1e-06\n", "appears twice"),
    "op_sign": (GOOD, GOOD_OP + "2 0 1e-06\n", "name no input"),
    "op_code": (GOOD, GOOD_OP + "0 128 1e-06\n", "name no input"),
    "op_garbled": (GOOD, GOOD_OP.replace("-1e-06", "-1e-O6"), "not a number"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_input_fault_fails_without_figures(name, tmp_path, capsys):
    text, op_text, says = FAULTS[name]
    paths = [tmp_path / f"{name}.dat", tmp_path / f"{name}_op.dat"]
    for path, content in zip(paths, (text, op_text)):
        if content is not None:
            path.write_text(content)
    fails_without_figures(main, paths, capsys, says)


# module run

def test_module_run(tmp_path):
    (tmp_path / "step.dat").write_text(GOOD)
    (tmp_path / "step_op.dat").write_text(GOOD_OP)
    values = run_module("batten_tiles.measure.step", tmp_path / "step.dat", tmp_path / "step_op.dat")
    assert list(values) == ["settle_ns", "sign_settle_ns", "sign_rise_ns", "sign_fall_ns", "carry_up_ns",
                            "carry_down_ns", "overlap_v"]
    assert values == pytest.approx({"settle_ns": CARRY_UP_NS, "sign_settle_ns": SIGN_FALL_NS,
                                    "sign_rise_ns": SIGN_RISE_NS, "sign_fall_ns": SIGN_FALL_NS,
                                    "carry_up_ns": CARRY_UP_NS, "carry_down_ns": CARRY_DOWN_NS,
                                    "overlap_v": HIGH}, abs=TOLERANCE)


def test_module_run_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "batten_tiles.measure.step", str(tmp_path / "step.dat"),
                             str(tmp_path / "step_op.dat")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
