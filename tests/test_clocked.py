import numpy as np
import pytest

from batten_tiles.measure.clocked import PERIOD, average, clocked_figures, main
from tests.figures import fails_without_figures, run_module

UA = 1e-6
NS = 1e-9
HIGH = 3.3
EDGE = 0.1 * NS
END = 45 * NS
TIMES = np.linspace(0, END, 45001)
STATIC = {63: 143 * UA, 64: 141 * UA}
BASE = 142 * UA

# the deck's pattern: x6 changes at 2.5 ns and every 5 ns after, and 5 ns to 45 ns is averaged
EDGES = [2.5 * NS + k * PERIOD for k in range(9)]


def x6_wave(edges=EDGES, t=TIMES):
    level = np.zeros_like(t)
    for k, at in enumerate(edges):
        step = np.interp(t, [at - EDGE / 2, at + EDGE / 2], [0, HIGH])
        level += step if k % 2 == 0 else -step
    return level


def pulses(heights, width=0.5 * NS, edges=EDGES, t=TIMES):
    """BASE with a rectangular pulse of the given height after each edge, heights taken in turn."""
    current = np.full_like(t, BASE)
    for k, at in enumerate(edges):
        current[(t >= at) & (t < at + width)] += heights[k % len(heights)]
    return current


def figures(current, x6=None, t=TIMES, static=STATIC):
    return clocked_figures(t, current, x6_wave(t=t) if x6 is None else x6, static)


# averages against hand values

def test_equal_pulses_give_their_mean():
    # 142 uA with 100 uA for 0.5 ns in every 5 ns period: 142 + 100 x 0.1 = 152 uA, and 10 uA over the
    # static mean of 142 uA for 5 ns is 0.05 pC
    result = figures(pulses([100 * UA]))
    assert result["idd_ua"] == pytest.approx(152, abs=0.05)
    assert result["charge_pc"] == pytest.approx(0.05, abs=0.0005)


@pytest.mark.parametrize("heights", [[100 * UA, 300 * UA], [300 * UA, 100 * UA]])
def test_unequal_transitions_in_either_order(heights):
    # four periods of each: 142 + (100 + 300) / 2 x 0.1 = 162 uA
    assert figures(pulses(heights))["idd_ua"] == pytest.approx(162, abs=0.05)


def test_the_start_period_is_left_out():
    # 1 mA in the first period only moves nothing
    current = pulses([100 * UA])
    current[TIMES < 5 * NS] += 1000 * UA
    assert figures(current)["idd_ua"] == pytest.approx(152, abs=0.05)


def test_square_wave_average_by_trapezoids():
    t = np.array([0, 1, 1, 3, 3, 4]) * NS
    values = np.array([2, 2, 0, 0, 2, 2]) * UA
    assert average(t, values, 0.5 * NS, 3.5 * NS) == pytest.approx(2 / 3 * UA, rel=1e-9)


# refused inputs

def wrdata(current, x6, t=TIMES):
    return "".join(f" {a:.10e} {b:.10e} {a:.10e} {c:.10e} \n" for a, b, c in zip(t, current, x6))


def op_file(static=STATIC):
    return "* code i_vss\n" + "".join(f"{code} {value:.6g}\n" for code, value in static.items())


GOOD = wrdata(pulses([100 * UA]), x6_wave())
GOOD_OP = op_file()
CUT = TIMES <= 44 * NS
MOVED = EDGES[:4] + [EDGES[4] + 0.5 * NS] + EDGES[5:]
SLOW = [2.5 * NS + k * 10 * NS for k in range(5)]

FAULTS = {
    "missing_file": (None, GOOD_OP, "no such file"),
    "empty": ("", GOOD_OP, "holds no point"),
    "short_line": (GOOD.replace(GOOD.splitlines(keepends=True)[100],
                                " ".join(GOOD.splitlines()[100].split()[:3]) + "\n"), GOOD_OP, "expected 4 fields"),
    "garbled": (GOOD.replace(GOOD.splitlines()[200].split()[1], "1.4z0e-04", 1), GOOD_OP, "not a number"),
    "time_columns": (GOOD.replace(GOOD.splitlines(keepends=True)[300],
                                  " 1.0e-09 1.0e-04 2.0e-09 0.0 \n"), GOOD_OP, "time columns differ"),
    "cut_mid_period": (wrdata(pulses([100 * UA])[CUT], x6_wave()[CUT], TIMES[CUT]), GOOD_OP, "inside the periods"),
    "unequal_periods": (wrdata(pulses([100 * UA]), x6_wave(MOVED)), GOOD_OP, "not one 5 ns period"),
    "slow_clock": (wrdata(pulses([100 * UA]), x6_wave(SLOW)), GOOD_OP, "the clock has 5 edges"),
    "extra_edge": (wrdata(pulses([100 * UA]), x6_wave(EDGES + [44.9 * NS])), GOOD_OP, "the clock has 10 edges"),
    "op_missing_file": (GOOD, None, "no such file"),
    "op_missing_code": (GOOD, op_file({63: 143 * UA}), "no operating point of code 64"),
    "op_other_code": (GOOD, GOOD_OP + "65 1e-4\n", "neither 63 nor 64"),
    "op_twice": (GOOD, GOOD_OP + "64 1e-4\n", "appears twice"),
    "op_garbled": (GOOD, GOOD_OP.replace("0.000141", "0.000l41"), "not a number"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_input_fault_fails_without_figures(name, tmp_path, capsys):
    text, op_text, says = FAULTS[name]
    paths = [tmp_path / "clocked.dat", tmp_path / "clocked_op.dat"]
    for path, content in zip(paths, (text, op_text)):
        if content is not None:
            path.write_text(content)
    fails_without_figures(main, paths, capsys, says)


def test_module_run(tmp_path):
    (tmp_path / "clocked.dat").write_text(GOOD)
    (tmp_path / "clocked_op.dat").write_text(GOOD_OP)
    values = run_module("batten_tiles.measure.clocked", tmp_path / "clocked.dat", tmp_path / "clocked_op.dat")
    assert values == pytest.approx({"idd_ua": 152, "charge_pc": 0.05}, abs=0.001)


def test_a_longer_stream_with_its_periods():
    # 16 periods after the start, at 100 uA for 0.5 ns each: 152 uA, as with eight
    t = np.linspace(0, 85 * NS, 85001)
    edges = [2.5 * NS + k * PERIOD for k in range(17)]
    current, clock = pulses([100 * UA], edges=edges, t=t), x6_wave(edges, t)
    assert clocked_figures(t, current, clock, STATIC, periods=16)["idd_ua"] == pytest.approx(152, abs=0.05)
    with pytest.raises(Exception, match="the clock has 17 edges; the pattern has 9"):
        clocked_figures(t, current, clock, STATIC)


def test_module_refuses_no_periods(tmp_path, capsys):
    (tmp_path / "clocked.dat").write_text(GOOD)
    (tmp_path / "clocked_op.dat").write_text(GOOD_OP)
    with pytest.raises(SystemExit):
        main(["--periods", "0", str(tmp_path / "clocked.dat"), str(tmp_path / "clocked_op.dat")])
    assert "must be 1 or more" in capsys.readouterr().err
