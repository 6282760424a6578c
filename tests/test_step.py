import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from batten_tiles.measure.step import EDGE, edges, main, settling_time, step_figures
from tests.figures import fails_without_figures, run_module

ROOT = Path(__file__).resolve().parents[1]

UA = 1e-6
NS = 1e-9
HIGH = 3.3
END = 100 * NS
TIMES = np.linspace(0, END, 10001)

# 50% points of x6 rising, x6 falling and s rising, as in the step deck
UP, DOWN, SIGN = 10.05 * NS, 40.05 * NS, 70.05 * NS
TOLERANCE = 1e-3


def inputs(t=TIMES):
    half = EDGE / 2
    x6 = np.interp(t, [0, UP - half, UP + half, DOWN - half, DOWN + half, END], [0, 0, HIGH, HIGH, 0, 0])
    s = np.interp(t, [0, SIGN - half, SIGN + half, END], [0, 0, HIGH, HIGH])
    return x6, s


def response(levels, taus, t=TIMES):
    """First-order steps from levels[0] through each later level, starting at the 50% point of each edge."""
    y = np.full_like(t, levels[0])
    for start, before, after, tau in zip((UP, DOWN, SIGN), levels, levels[1:], taus):
        y += (after - before) * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    return y


def glitch(peak, start, width, t=TIMES):
    """Triangle of the given peak from start over width."""
    return np.interp(t, [0, start, start + width / 2, start + width, END], [0, 0, peak, 0, 0])


def figures(y, t=TIMES):
    return step_figures(t, y, *inputs(t))


# hand values of t = tau ln(|initial - final| / 1 uA)
LEVELS = (30 * UA, -10 * UA, 30 * UA, 10 * UA)
TAUS = (2 * NS, 1.5 * NS, 1 * NS)
CARRY_UP_NS = 7.3778    # 2 ns ln(40 uA / 1 uA), y falling
CARRY_DOWN_NS = 5.5333  # 1.5 ns ln(40 uA / 1 uA), y rising
SIGN_NS = 2.9957        # 1 ns ln(20 uA / 1 uA), y falling


def test_first_order_steps_against_hand_values():
    result = figures(response(LEVELS, TAUS))
    assert result["carry_up_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert result["carry_down_ns"] == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert result["sign_settle_ns"] == pytest.approx(SIGN_NS, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)


def test_edges_found_at_their_50_percent_points():
    assert edges(TIMES, *inputs()) == pytest.approx((UP, DOWN, SIGN), abs=1e-15)


def test_swapped_edge_fails_the_hand_value():
    y = response(LEVELS, TAUS)
    carry_up_end, carry_down_end = DOWN - EDGE / 2, SIGN - EDGE / 2
    assert settling_time(TIMES, y, UP, carry_up_end) / NS == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert settling_time(TIMES, y, DOWN, carry_down_end) / NS == pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)

    # each carry measured from the other x6 edge, and from the start of its own edge instead of its 50% point
    assert settling_time(TIMES, y, DOWN, carry_down_end) / NS != pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert settling_time(TIMES, y, UP, carry_up_end) / NS != pytest.approx(CARRY_DOWN_NS, abs=TOLERANCE)
    assert settling_time(TIMES, y, UP - EDGE / 2, carry_up_end) / NS != pytest.approx(CARRY_UP_NS, abs=TOLERANCE)
    assert settling_time(TIMES, y, DOWN - EDGE / 2, carry_down_end) / NS != pytest.approx(CARRY_DOWN_NS,
                                                                                          abs=TOLERANCE)


@pytest.mark.parametrize("peak", [3 * UA, -3 * UA])
def test_late_glitch_gives_the_later_time(peak):
    # the carry up is in the band after 1 ns ln(40) = 3.69 ns; a 3 uA triangle of 2 ns starting 15 ns after the
    # edge leaves it again, and its falling side is back within 1 uA at 15 + 1 + 2/3 = 16.6667 ns
    y = response(LEVELS, (1 * NS, 1 * NS, 1 * NS)) + glitch(peak, UP + 15 * NS, 2 * NS)
    result = figures(y)
    assert result["carry_up_ns"] == pytest.approx(16.6667, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(16.6667, abs=TOLERANCE)
    assert result["carry_down_ns"] == pytest.approx(3.6889, abs=TOLERANCE)


def test_ringing_gives_the_last_time_outside_the_band():
    # 5 uA exp(-t / 2 ns) cos(2 pi t / 1 ns) is first within 1 uA near 0.2 ns; its last peak above 1 uA is at
    # 3 ns (5 e^-1.5 = 1.116 uA) and the next, at 3.5 ns, is 5 e^-1.75 = 0.869 uA
    y = np.full_like(TIMES, 10 * UA)
    after = TIMES >= UP
    elapsed = TIMES[after] - UP
    y[after] += 5 * UA * np.exp(-elapsed / (2 * NS)) * np.cos(2 * np.pi * elapsed / NS)
    last = brentq(lambda t: 5 * np.exp(-t / 2) * np.cos(2 * np.pi * t) - 1, 3.0, 3.25)
    assert settling_time(TIMES, y, UP, DOWN - EDGE / 2) / NS == pytest.approx(last, abs=TOLERANCE)


@pytest.mark.parametrize("taus, slower", [((2 * NS, 1 * NS, 1 * NS), "carry_up_ns"),
                                          ((1 * NS, 2 * NS, 1 * NS), "carry_down_ns")])
def test_worse_carry_direction_either_order(taus, slower):
    # 2 ns ln(40) = 7.3778 ns against 1 ns ln(40) = 3.6889 ns
    result = figures(response(LEVELS, taus))
    faster = ({"carry_up_ns", "carry_down_ns"} - {slower}).pop()
    assert result[slower] == pytest.approx(7.3778, abs=TOLERANCE)
    assert result[faster] == pytest.approx(3.6889, abs=TOLERANCE)
    assert result["settle_ns"] == pytest.approx(7.3778, abs=TOLERANCE)


def test_next_edge_feedthrough_stays_out_of_the_window():
    # a 10 uA kick from the moment x6 starts to fall, 50 ps before its 50% point
    y = response(LEVELS, TAUS) + glitch(10 * UA, DOWN - EDGE / 2, 0.4 * NS)
    assert figures(y)["carry_up_ns"] == pytest.approx(CARRY_UP_NS, abs=TOLERANCE)


def test_flat_output_settles_at_once():
    assert figures(np.full_like(TIMES, 1 * UA))["settle_ns"] == 0


# input faults

def wrdata(t, y, x6, s):
    return "".join(f" {a:.8e} {b:.8e} {a:.8e} {c:.8e} {a:.8e} {d:.8e} \n" for a, b, c, d in zip(t, y, x6, s))


GOOD = wrdata(TIMES, response(LEVELS, TAUS), *inputs())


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


def _waveform(y=None, x6=None, s=None, t=TIMES):
    x6_default, s_default = inputs(t)
    return wrdata(t, response(LEVELS, TAUS, t) if y is None else y,
                  x6_default if x6 is None else x6, s_default if s is None else s)


def _edge(at, high=HIGH):
    return np.interp(TIMES, [0, at - EDGE / 2, at + EDGE / 2, END], [0, 0, high, high])


RINGING = 2 * UA * np.sin(2 * np.pi * TIMES / NS) * (TIMES > SIGN)

FAULTS = {
    "missing_file": (None, "no such file"),
    "empty": ("", "holds no point"),
    "comment_only": ("* t y t x6 t s\n", "holds no point"),

    # cut inside the last number, which still reads as one: 3.30000000e+0
    "truncated_mid_number": (GOOD[:-3], "cut short"),
    "truncated_mid_line": (GOOD[:-len(_line(GOOD, -1)) + 40], "cut short"),
    "short_line": (_edited(GOOD, 500, 5, None), "expected 6 fields"),
    "non_numeric": (_edited(GOOD, 700, 1, "1.0O000000e-05"), "not a number"),
    "nan": (_edited(GOOD, 900, 1, "nan"), "not a finite"),
    "comment_inside": (_edited(GOOD, 40, 0, "*"), "only on the first line"),
    "time_columns": (_edited(GOOD, 300, 2, "9.99e-09"), "time columns differ"),
    "time_backwards": (GOOD + _line(GOOD, -2), "does not increase"),
    "carry_never_settles": (_waveform(y=response(LEVELS, TAUS) + glitch(3 * UA, 38.5 * NS, 1 * NS)),
                            "carry up does not settle"),
    "sign_never_settles": (_waveform(y=response(LEVELS, TAUS) + RINGING), "sign toggle does not settle"),
    "short_window": (_waveform(t=np.linspace(0, 73 * NS, 7301)), "shorter than 4 ns"),
    "sparse": (_waveform(t=np.linspace(0, END, 21)), "fewer than two samples"),
    "no_x6_edge": (_waveform(x6=np.zeros_like(TIMES)), "x6 has no rising edge"),
    "no_x6_fall": (_waveform(x6=_edge(UP)), "x6 has no falling edge"),
    "no_sign_edge": (_waveform(s=np.zeros_like(TIMES)), "s has no rising edge"),
    "extra_x6_edge": (_waveform(x6=inputs()[0] - _edge(20 * NS) + _edge(25 * NS)), "x6 has 2 rising edges"),
    "x6_swapped": (_waveform(x6=HIGH - inputs()[0]), "out of order"),
    "sign_first": (_waveform(s=_edge(5 * NS)), "out of order"),
    "sign_falls_again": (_waveform(s=_edge(SIGN) - _edge(90 * NS)), "s falls at"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_input_fault_fails_without_figures(name, tmp_path, capsys):
    text, says = FAULTS[name]
    path = tmp_path / f"{name}.dat"
    if text is not None:
        path.write_text(text)
    fails_without_figures(main, [path], capsys, says)


# module run

def test_module_run(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(GOOD)
    values = run_module("batten_tiles.measure.step", path)
    assert list(values) == ["settle_ns", "sign_settle_ns", "carry_up_ns", "carry_down_ns"]
    assert values == pytest.approx({"settle_ns": CARRY_UP_NS, "sign_settle_ns": SIGN_NS,
                                    "carry_up_ns": CARRY_UP_NS, "carry_down_ns": CARRY_DOWN_NS}, abs=TOLERANCE)


def test_module_run_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "batten_tiles.measure.step", str(tmp_path / "step.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
