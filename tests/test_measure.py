import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from batten_tiles.measure.codes import (SHORT_FORM, SINGLE_BITS, MeasureError, Point, bit_currents, codes_figures, dnl,
                                        end_point_lsb, full_scale_error_pct, inl, largest, largest_supply_ua, main,
                                        major_carry_dnl, rebuild, sign_error_lsb, sweep_figures, weight_current)
from tests.figures import fails_without_figures, run_module

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

UA = 1e-6
REFERENCE = 8 * UA
NOMINAL = [2 ** i * UA for i in range(7)]
SUPPLY = 143 * UA


def steered(x, s):
    return [((x >> i) & 1) ^ s for i in range(7)]


def equation_9(x, s, errors):
    return REFERENCE / 8 * sum((-1) ** b * 2 ** i * (1 + errors[i]) for i, b in enumerate(steered(x, s)))


def pins(x, s, currents):
    bits = steered(x, s)
    return (sum(current for current, b in zip(currents, bits) if b == 0),
            sum(current for current, b in zip(currents, bits) if b == 1))


def block(currents=(NOMINAL, NOMINAL), codes=SHORT_FORM):
    points = {}
    for s in (0, 1):
        for x in codes:
            points[(s, x)] = Point(s, x, *pins(x, s, currents[s]), SUPPLY)
    return points


def strong_bit6(extra):
    return NOMINAL[:6] + [NOMINAL[6] + extra]


def transfer(currents, s=0):
    return np.array([np.subtract(*pins(x, s, currents)) for x in range(128)])


def lines(points, form):
    return [form.format(s=p.sign, x=p.code, ip=p.i_ip, im=p.i_im, vss=p.i_vss) for p in points.values()]


# linearity against hand calculations

def test_dnl_inl_bit6_one_ua_strong():
    y = transfer(strong_bit6(1 * UA))

    # Y(0) = 128 uA and Y(127) = -128 uA, so LSB_ep = -256/127 uA. Y(63) = 65 - 63 = 2 uA and
    # Y(64) = 63 - 65 = -2 uA: DNL(63 -> 64) = -4 / (-256/127) - 1 = 508/256 - 1 = 0.984375, and every
    # other step is -2 / (-256/127) - 1 = -1/128. INL(63) = -126 / (-256/127) - 63 = -63/128, and
    # INL(64) = -130 / (-256/127) - 64 = +63/128.
    assert end_point_lsb(y) == pytest.approx(-256 / 127 * UA, rel=1e-12)
    step = dnl(y)
    assert step[63] == pytest.approx(0.984375, abs=1e-12)
    assert np.delete(step, 63) == pytest.approx(np.full(126, -1 / 128), abs=1e-12)
    linearity = inl(y)
    assert linearity[63] == pytest.approx(-0.4921875, abs=1e-12)
    assert linearity[64] == pytest.approx(0.4921875, abs=1e-12)
    assert linearity[[0, 127]] == pytest.approx([0, 0], abs=1e-12)

    figures = codes_figures(block((strong_bit6(1 * UA), strong_bit6(1 * UA))))
    assert figures["dnl_lsb"] == pytest.approx(0.984375, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0.4921875, abs=1e-12)
    assert figures["linear_pass"] == 0


# bit 6 strong by e uA: LSB_ep = -(254 + 2e)/127 uA, DNL(63 -> 64) = 252 e / (254 + 2e), INL(63) = -126 e / (254 + 2e)
@pytest.mark.parametrize("extra, dnl_lsb, inl_lsb, passed", [
    (0.50, 126 / 255, 63 / 255, 1),
    (0.52, 131.04 / 255.04, 65.52 / 255.04, 0),
])
def test_linear_pass_either_side_of_half_lsb(extra, dnl_lsb, inl_lsb, passed):
    figures = codes_figures(block((strong_bit6(extra * UA), strong_bit6(extra * UA))))
    assert figures["dnl_lsb"] == pytest.approx(dnl_lsb, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(inl_lsb, abs=1e-12)
    assert figures["linear_pass"] == passed


# worst values in either order

def test_worst_dnl_and_inl_either_sign():
    weak, strong = strong_bit6(0.2 * UA), strong_bit6(0.6 * UA)
    first = codes_figures(block((weak, strong)))
    second = codes_figures(block((strong, weak)))
    for figures in (first, second):
        assert figures["dnl_lsb"] == pytest.approx(252 * 0.6 / 255.2, abs=1e-12)
        assert figures["inl_lsb"] == pytest.approx(126 * 0.6 / 255.2, abs=1e-12)


def test_largest_either_code():
    assert largest([0.2, -0.7]) == largest([-0.7, 0.2]) == 0.7
    assert largest([-0.2, 0.7]) == largest([0.7, -0.2]) == 0.7


def test_worst_sign_error_either_code_and_sign():
    positive = transfer(NOMINAL, 0)
    for small, large in [(3, 90), (90, 3)]:
        negative = transfer(NOMINAL, 1)
        negative[small] += 0.4 * UA
        negative[large] -= 1.0 * UA
        assert sign_error_lsb(positive, negative) == pytest.approx(0.5, abs=1e-12)
        assert sign_error_lsb(negative, positive) == pytest.approx(0.5, abs=1e-12)


def test_worst_supply_either_point():
    for low, high in [((0, 5), (1, 64)), ((1, 64), (0, 5))]:
        points = {low: Point(*low, 0.0, 0.0, 150 * UA), high: Point(*high, 0.0, 0.0, 180 * UA)}
        assert largest_supply_ua(points) == pytest.approx(180, abs=1e-9)


def test_worst_full_scale_either_sign():
    assert full_scale_error_pct(130 * UA, -125 * UA) == pytest.approx(300 / 127, abs=1e-9)
    assert full_scale_error_pct(129 * UA, -130 * UA) == pytest.approx(300 / 127, abs=1e-9)


# rebuild from bit currents

def test_rebuild_matches_equation_9():
    errors = [0.03, -0.02, 0.01, -0.015, 0.005, 0.008, -0.004]
    for s in (0, 1):
        direct = np.array([equation_9(x, s, errors) for x in range(128)])
        currents = bit_currents(direct[0], direct[list(SINGLE_BITS)], s)
        assert currents == pytest.approx([2 ** i * UA * (1 + errors[i]) for i in range(7)], rel=1e-12)
        assert rebuild(currents, s) == pytest.approx(direct, rel=0, abs=1e-15)


def test_carry_and_sweep_departures():
    points = block()
    moved = points[(1, 63)]
    points[(1, 63)] = Point(1, 63, moved.i_ip + 0.1 * UA, moved.i_im, SUPPLY)
    assert codes_figures(points)["carry_rebuild_lsb"] == pytest.approx(0.05, abs=1e-9)

    points = block(codes=range(128))
    moved = points[(0, 100)]
    points[(0, 100)] = Point(0, 100, moved.i_ip, moved.i_im + 0.3 * UA, SUPPLY)
    assert sweep_figures(points)["rebuild_error_lsb"] == pytest.approx(0.15, abs=1e-9)


# full scale and sign error against hand values

def test_full_scale_and_sign_error():
    # Y(0, 1) = -127.6 uA: 0.6 / 127 of full scale, and Y(x, 0) + Y(x, 1) = +-0.6 uA = 0.3 LSB at every code
    figures = codes_figures(block((NOMINAL, strong_bit6(0.6 * UA))))
    assert figures["fs_error_pct"] == pytest.approx(60 / 127, abs=1e-9)
    assert figures["sign_error_lsb"] == pytest.approx(0.3, abs=1e-9)

    # a true mirror with bit errors of +0.02, -0.1 and +0.5 uA: Y(0, 0) = 127.42 uA
    currents = list(NOMINAL)
    currents[0] += 0.02 * UA
    currents[3] -= 0.1 * UA
    currents[6] += 0.5 * UA
    figures = codes_figures(block((currents, currents)))
    assert figures["fs_error_pct"] == pytest.approx(42 / 127, abs=1e-9)
    assert figures["sign_error_lsb"] == pytest.approx(0, abs=1e-12)


# input faults

def _without(text, line):
    return "\n".join(one for one in text.splitlines() if one != line) + "\n"


def _replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


IDEAL = (CASES / "codes_ideal.txt").read_text()
FAULTS = {
    "missing_code": ("codes", _without(IDEAL, "1 63 6.300000e-05 6.400000e-05 1.430000e-04"), "code 63 is missing"),
    "garbled": ("codes", _replaced(IDEAL, "0 7 1.200000e-04 7.000000e-06", "0 7 1.200000e-04"), "5 fields"),
    "non_numeric": ("codes", _replaced(IDEAL, "0 8 1.190000e-04", "0 8 1.19O000e-04"), "not a number"),
    "nan": ("codes", _replaced(IDEAL, "0 16 1.110000e-04", "0 16 nan"), "not a finite"),
    "infinite": ("codes", _replaced(IDEAL, "0 16 1.110000e-04", "0 16 -inf"), "not a finite"),
    "sign": ("codes", IDEAL + "2 5 1e-5 1e-5 1e-4\n", "sign 2"),
    "code": ("codes", IDEAL + "0 128 1e-5 1e-5 1e-4\n", "code 128"),
    "repeated": ("codes", IDEAL + "1 31 3.1e-05 9.6e-05 1.43e-04\n", "appears twice"),
    "reversed_supply": ("codes", _replaced(IDEAL, "1 2 2.000000e-06 1.250000e-04 1.430000e-04",
                                           "1 2 2.000000e-06 1.250000e-04 -1.430000e-04"), "negative"),
    "empty": ("codes", "", "holds no point"),
    "comment_only": ("codes", "* s code i_ip i_im i_vss\n", "holds no point"),
    "missing_file": ("codes", None, "no such file"),
    "short_form_swept": ("sweep", IDEAL, "are missing"),
    "dead_block": ("codes", "".join(f"{s} {x} 0 0 1e-6\n" for s in (0, 1) for x in SHORT_FORM), "end-point step"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_input_fault_fails_without_figures(name, tmp_path, capsys):
    mode, text, says = FAULTS[name]
    path = tmp_path / f"{name}.txt"
    if text is not None:
        path.write_text(text)
    fails_without_figures(main, [mode, path], capsys, says)


# module run

def _run(mode, path):
    return run_module("batten_tiles.measure.codes", mode, path)


def test_module_run_on_ideal_block(tmp_path):
    figures = _run("codes", CASES / "codes_ideal.txt")
    assert list(figures) == ["dnl_lsb", "inl_lsb", "fs_error_pct", "idd_ua", "linear_pass", "sign_error_lsb",
                             "carry_rebuild_lsb", "carry_dnl_lsb"]
    expected = {"dnl_lsb": 0, "inl_lsb": 0, "fs_error_pct": 0, "idd_ua": 143, "linear_pass": 1,
                "sign_error_lsb": 0, "carry_rebuild_lsb": 0, "carry_dnl_lsb": 0}
    assert figures == pytest.approx(expected, abs=1e-9)

    # s and code in exponent form, the currents as ngspice's echo writes them
    sweep = tmp_path / "sweep_ideal.txt"
    sweep.write_text("\n".join(["# s code i_ip i_im i_vss"] + lines(
        block(codes=range(128)), "{s:.6e} {x:.6e} {ip:G} {im:G} {vss:G}")) + "\n")
    figures = _run("sweep", sweep)
    assert figures == pytest.approx({"dnl_full_lsb": 0, "inl_full_lsb": 0, "rebuild_error_lsb": 0,
                                     "fs_error_full_pct": 0, "idd_full_ua": 143, "sign_error_full_lsb": 0}, abs=1e-9)


# the full sweep at another weight current

QUARTER = [current / 4 for current in NOMINAL]


def test_sweep_at_a_quarter_weight():
    # a block at 2 uA has its full scale at 31.75 uA, a quarter of 127 uA; judged against 8 uA it is
    # 75% short, and a 0.3 uA departure is 0.6 LSB of 0.5 uA against 0.15 LSB of 2 uA
    points = block((QUARTER, QUARTER), codes=range(128))
    assert sweep_figures(points, 2 * UA)["fs_error_full_pct"] == pytest.approx(0, abs=1e-9)
    assert sweep_figures(points)["fs_error_full_pct"] == pytest.approx(75, abs=1e-9)
    moved = points[(0, 100)]
    points[(0, 100)] = Point(0, 100, moved.i_ip, moved.i_im + 0.3 * UA, SUPPLY)
    assert sweep_figures(points, 2 * UA)["rebuild_error_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert sweep_figures(points)["rebuild_error_lsb"] == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("text, value", [("2u", 2 * UA), ("1e-6", 1 * UA), ("4U", 4 * UA), (" 8u ", 8 * UA)])
def test_weight_from_the_run(text, value):
    assert weight_current({"SIGNOFF_IW": text}) == pytest.approx(value)


def test_weight_without_the_parameter_is_the_reference():
    assert weight_current({}) == REFERENCE


@pytest.mark.parametrize("text", ["2x", "", "u", "-2u", "0", "nan"])
def test_garbled_weight_fails(text):
    with pytest.raises(MeasureError, match="weight current"):
        weight_current({"SIGNOFF_IW": text})


def test_module_run_at_a_weight(tmp_path):
    sweep = tmp_path / "sweep_quarter.txt"
    sweep.write_text("\n".join(["# s code i_ip i_im i_vss"] + lines(
        block((QUARTER, QUARTER), codes=range(128)), "{s} {x} {ip:G} {im:G} {vss:G}")) + "\n")
    result = subprocess.run([sys.executable, "-m", "batten_tiles.measure.codes", "sweep", str(sweep)], cwd=ROOT,
                            capture_output=True, text=True, env=os.environ | {"SIGNOFF_IW": "2u"})
    assert result.returncode == 0, result.stderr
    assert "fs_error_full_pct = 0.0" in result.stdout


def test_major_carry_dnl_by_hand():
    # bit 6 at 65 uA against 63 uA below it: (65 - 63 - 1) / 1, in LSB of I/8 = 1 uA
    currents = np.array([1, 2, 4, 8, 16, 32, 65]) * 1e-6
    assert major_carry_dnl(currents) == pytest.approx(1.0)
    currents[6] = 63e-6
    assert major_carry_dnl(currents) == pytest.approx(-1.0)
