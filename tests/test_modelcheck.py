import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from batten_tiles.views.modelcheck import (CODES, SETS, ModelCheckError, check, equation9, judge, limit, main,
                                           read_transfer, report_line)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MODEL = ROOT / "veriloga" / "tap_mdac.va"

UA = 1e-6
GAIN = 1.000683
ALL = range(CODES)


def transfer(weights):
    """Y of equation (9) in A, [s][code], at weight currents in uA."""
    return np.array([equation9(ALL, sign, weights[0] * UA, weights[1] * UA) for sign in (0, 1)])


def moved(y, sign, code, by):
    y = y.copy()
    y[sign, code] += by
    return y


# equation (9) against hand values

@pytest.mark.parametrize("code, sign, weights, y_ua", [
    (0, 0, (8, 8), 127),
    (127, 0, (8, 8), -127),
    (0, 1, (8, 8), -127),
    (63, 0, (8, 8), 1),
    (64, 0, (8, 8), -1),
    (0, 0, (4, 4), 63.5),
    # 45 = 0101101, b = 1010010: +1 - 2 + 4 + 6 - 12 + 24 - 48 with 1 uA and 0.75 uA units
    (45, 1, (8, 6), -27),
])
def test_equation9_by_hand(code, sign, weights, y_ua):
    assert equation9([code], sign, weights[0] * UA, weights[1] * UA)[0] == pytest.approx(y_ua * UA, abs=1e-15)


# limits

@pytest.mark.parametrize("weights, limit_ua", [((8, 8), 2.0), ((4, 4), 1.0), ((8, 6), 1.5)])
def test_limit_is_a_quarter_of_the_smaller_weight(weights, limit_ua):
    assert limit(weights) == pytest.approx(limit_ua * UA, abs=1e-18)


@pytest.mark.parametrize("weights", SETS)
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("past, passes", [(-1e-9, True), (1e-9, False)])
def test_just_past_the_limit_each_way(weights, direction, past, passes):
    extracted = transfer(weights)
    model = moved(extracted, 1, 77, direction * (limit(weights) + past))
    verdict = judge(model, extracted, weights)
    assert verdict.passed is passes
    assert (verdict.code, verdict.sign) == (77, 1)
    assert verdict.difference == pytest.approx(direction * (limit(weights) + past), abs=1e-15)


# the worst point

@pytest.mark.parametrize("first, second, worst", [
    (0.5, -0.7, ((1, 100), -0.7)),
    (-0.7, 0.5, ((0, 10), -0.7)),
    (0.7, -0.5, ((0, 10), 0.7)),
    (-0.5, 0.7, ((1, 100), 0.7)),
])
def test_worst_of_two_in_both_orders(first, second, worst):
    extracted = transfer((8, 8))
    model = moved(moved(extracted, 0, 10, first * UA), 1, 100, second * UA)
    verdict = judge(model, extracted, (8, 8))
    assert (verdict.sign, verdict.code) == worst[0]
    assert verdict.difference == pytest.approx(worst[1] * UA, abs=1e-15)


@pytest.mark.parametrize("codes", [(3, 90), (90, 3)])
def test_worst_of_two_codes_of_one_sign(codes):
    extracted = transfer((4, 4))
    model = moved(moved(extracted, 0, codes[0], 0.2 * UA), 0, codes[1], 0.3 * UA)
    assert judge(model, extracted, (4, 4)).code == codes[1]


def test_equal_differences_take_s_0_and_the_lower_code():
    extracted = transfer((8, 8))
    model = moved(moved(moved(extracted, 1, 5, -0.4 * UA), 0, 9, 0.4 * UA), 0, 7, -0.4 * UA)
    verdict = judge(model, extracted, (8, 8))
    assert (verdict.sign, verdict.code, verdict.difference) == (0, 7, pytest.approx(-0.4 * UA, abs=1e-15))


# faults in synthetic transfers

@pytest.mark.parametrize("weights", SETS)
def test_full_scale_off_by_1p5_ua_at_8_ua_passes(weights):
    # design review, R7: a gain error of 1.5 uA in 127 uA
    extracted = transfer(weights)
    verdict = judge(extracted * (1 + 1.5 / 127), extracted, weights)
    assert verdict.passed
    assert verdict.gain == 1.01


def test_full_scale_error_of_1p5_ua_reaches_its_worst_at_8_ua():
    extracted = transfer((8, 8))
    verdict = judge(extracted * (1 + 1.5 / 127), extracted, (8, 8))
    assert abs(verdict.difference) == pytest.approx(1.5 * UA, abs=1e-15)
    assert verdict.code in (0, 127)


def test_offset_of_1p5_ua_at_every_code_fails_at_4_ua():
    extracted = transfer((4, 4))
    assert not judge(extracted + 1.5 * UA, extracted, (4, 4)).passed
    assert judge(transfer((8, 8)) + 1.5 * UA, transfer((8, 8)), (8, 8)).passed


@pytest.mark.parametrize("weights", SETS)
def test_halved_lsb_fails(weights):
    extracted = transfer(weights)
    verdict = judge(extracted / 2, extracted, weights)
    assert not verdict.passed
    assert verdict.gain == 0.5
    if weights == (8, 8):
        # 31.75 LSB of 2 uA
        assert abs(verdict.difference) == pytest.approx(63.5 * UA, abs=1e-15)


@pytest.mark.parametrize("weights", SETS)
def test_swapped_outputs_fail(weights):
    extracted = transfer(weights)
    verdict = judge(-extracted, extracted, weights)
    assert not verdict.passed
    assert verdict.gain == -1.0
    if weights == (8, 8):
        # 127 LSB of 2 uA
        assert abs(verdict.difference) == pytest.approx(254 * UA, abs=1e-15)


@pytest.mark.parametrize("weights", SETS)
def test_model_that_ignores_s_and_holds_8_ua_fails(weights):
    extracted = transfer(weights)
    blind = np.array([equation9(ALL, 0, 8 * UA, 8 * UA)] * 2)
    verdict = judge(blind, extracted, weights)
    assert not verdict.passed
    assert verdict.sign == 1
    assert verdict.gain == 0.0


def test_model_that_ignores_s_matches_s_0_at_8_ua():
    # design review, C4: one sign and one weight alone would pass it
    extracted = transfer((8, 8))
    blind = np.array([equation9(ALL, 0, 8 * UA, 8 * UA)] * 2)
    assert np.array_equal(blind[0], extracted[0])


@pytest.mark.parametrize("model, says", [
    (lambda y: y / 2, "gain 0.50: FAIL"),
    (lambda y: -y, "gain -1.00: FAIL"),
    (lambda y: np.array([y[0], y[0]]), "gain 0.00: FAIL"),
    (lambda y: y, "gain 1.00: PASS"),
])
def test_report_line_names_the_gain_and_the_verdict(model, says):
    extracted = transfer((8, 8))
    line = report_line(judge(model(extracted), extracted, (8, 8)))
    assert line.startswith("iw1 8 uA, iw2 8 uA: worst ")
    assert line.endswith(says)
    assert "-0.00" not in line


# judging faults

@pytest.mark.parametrize("name, model, extracted, says", [
    ("nan", moved(transfer((8, 8)), 0, 3, math.nan), transfer((8, 8)), "not a finite value"),
    ("infinite", transfer((8, 8)), moved(transfer((8, 8)), 1, 3, math.inf), "not a finite value"),
    ("one_sign", transfer((8, 8))[:1], transfer((8, 8)), "expected 2 x 128 points"),
    ("short", transfer((8, 8))[:, :127], transfer((8, 8)), "expected 2 x 128 points"),
    ("dead_block", transfer((8, 8)), np.zeros((2, CODES)), "no output at any code"),
])
def test_judging_fault(name, model, extracted, says):
    with pytest.raises(ModelCheckError, match=says):
        judge(model, extracted, (8, 8))


# reading

COLUMNS = "v-sweep sign weight1 weight2 into_p into_m pin1 pin2"


def wrdata(weights, y=None):
    """A deck's table of one set, as ngspice's wrdata writes it."""
    y = transfer(weights) if y is None else y
    lines = [" " + "  ".join(f"{name:<16}" for name in COLUMNS.split())]
    for sign in (0, 1):
        for code in ALL:
            total = (7 * weights[0] + 120 * weights[1]) / 8 * UA
            into_p = (total + y[sign, code]) / 2
            values = (code, sign, weights[0] * UA, weights[1] * UA, into_p, total - into_p, 1.413, 1.768)
            lines.append(" " + "  ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD = wrdata((8, 8))
ROW_5 = GOOD.splitlines()[6]
ROW_200 = GOOD.splitlines()[201]


def test_good_table_reads_back(tmp_path):
    path = tmp_path / "iw_8_8.dat"
    path.write_text(GOOD)
    read = read_transfer(path, (8, 8))
    assert np.allclose(read.y, transfer((8, 8)), rtol=0, atol=1e-15)
    assert (read.pin1, read.pin2) == (1.413, 1.768)


READ_FAULTS = {
    "empty": ("", "holds no point"),
    "header_only": (GOOD.splitlines()[0] + "\n", "holds no point"),
    "wrong_columns": (replaced(GOOD, "into_p", "into_x"), "columns"),
    "no_header": ("\n".join(GOOD.splitlines()[1:]) + "\n", "columns"),
    "comment_only": ("# no table\n", "holds no point"),
    "comment_inside": (replaced(GOOD, ROW_5, "# " + ROW_5), "expected 8 fields, found 9"),
    "extra_field": (replaced(GOOD, ROW_5, ROW_5 + " 0.0"), "expected 8 fields, found 9"),
    "cut_short": (GOOD[:-40], "expected 8 fields"),
    "non_numeric": (replaced(GOOD, ROW_5, ROW_5.replace("e-06", "e-O6", 1)), "not a number"),
    "nan": (replaced(GOOD, ROW_5, ROW_5.replace("1.4130000000e+00", "nan")), "not a finite"),
    "code_not_whole": (replaced(GOOD, ROW_5, ROW_5.replace("5.0000000000e+00", "5.5000000000e+00", 1)),
                       "code 5.5 is not a whole number"),
    "code_out_of_range": (replaced(GOOD, ROW_5, ROW_5.replace("5.0000000000e+00", "1.2800000000e+02", 1)),
                          "code 128 is outside"),
    "sign_2": (replaced(GOOD, ROW_200, ROW_200.replace(" 1.0000000000e+00", " 2.0000000000e+00", 1)),
               "sign 2 is neither"),
    "duplicate": (replaced(GOOD, ROW_200, ROW_5), "code 5 with s = 0 appears twice"),
    "missing_row": (replaced(GOOD, ROW_200 + "\n", ""), "s = 1: code 72 is missing"),
    "missing_sign": ("\n".join(GOOD.splitlines()[:129]) + "\n", "s = 1: codes 0..127 are missing"),
    "wrong_weight": (wrdata((4, 4)), "weight1 is 4 uA, not the set's 8 uA"),
    "second_weight_off": (wrdata((8, 6)), "weight2 is 6 uA, not the set's 8 uA"),
}


@pytest.mark.parametrize("name", READ_FAULTS)
def test_garbled_table_fails(name, tmp_path):
    text, says = READ_FAULTS[name]
    path = tmp_path / "iw_8_8.dat"
    path.write_text(text)
    with pytest.raises(ModelCheckError, match=re.escape(says)):
        read_transfer(path, (8, 8))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelCheckError, match="no such file"):
        read_transfer(tmp_path / "iw_8_8.dat", (8, 8))


def test_model_run_of_the_check_follows_equation9():
    # the model's own table from the model check's run, against equation (9) with the model's gain
    read = read_transfer(CASES / "modelcheck_model_iw_8_6.dat", (8, 6))
    assert np.allclose(read.y, GAIN * transfer((8, 6)), rtol=0, atol=1e-10)


# missing inputs

def _run_main(arguments, capsys):
    code = main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def test_missing_netlist_fails(tmp_path, capsys, compiled):
    code, lines = _run_main([tmp_path / "tap_mdac.spice", compiled, "--work", tmp_path / "work"], capsys)
    assert code == 1
    assert lines[-1] == "FAIL"
    assert "no such netlist: FAIL" in lines[0]
    assert not (tmp_path / "work").exists()


def test_missing_compiled_model_fails(tmp_path, capsys):
    netlist = tmp_path / "tap_mdac.spice"
    netlist.write_text(".subckt tap_mdac x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss\n.ends\n")
    code, lines = _run_main([netlist, tmp_path / "tap_mdac.osdi", "--work", tmp_path / "work"], capsys)
    assert code == 1
    assert lines[-1] == "FAIL"
    assert "no such compiled model: FAIL" in lines[0]


def test_netlist_without_the_block_fails(tmp_path, compiled):
    netlist = tmp_path / "tap_mdac.spice"
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(ModelCheckError, match="ngspice failed"):
        check(netlist, compiled, tmp_path / "work")


def test_garbled_compiled_model_fails(tmp_path):
    model = tmp_path / "tap_mdac.osdi"
    model.write_text("not a shared object\n")
    netlist = tmp_path / "tap_mdac.spice"
    netlist.write_text(".subckt tap_mdac x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vss\n.ends\n")
    with pytest.raises(ModelCheckError, match="ngspice failed"):
        check(netlist, model, tmp_path / "work")


# the compiled model against hand calculations

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "tap_mdac.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(path), str(MODEL)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def simulate(case, folder, compiled, **values):
    text = (CASES / case).read_text().replace("${model}", str(compiled))
    for name, value in values.items():
        text = text.replace("${" + name + "}", str(value))
    assert "${" not in text
    folder.mkdir(parents=True, exist_ok=True)
    (folder / case).write_text(text)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def levels(code, sign, vdd=3.3):
    return {f"x{i}": vdd * ((code >> i) & 1) for i in range(7)} | {"s": vdd * sign}


def test_model_at_code_45_with_s_1_against_equation9(tmp_path, compiled):
    # iw1 = 8 uA, iw2 = 6 uA; b = 1010010, so ip takes bits 0, 2, 3 and 5: 1 + 4 + 6 + 24 = 35 uA,
    # and im bits 1, 4 and 6: 2 + 12 + 48 = 62 uA
    found = simulate("model_point.sp", tmp_path, compiled, iw1="8u", iw2="6u", vip=2.0, **levels(45, 1))
    assert found["into_p"] == pytest.approx(35 * GAIN * UA, abs=1e-10)
    assert found["into_m"] == pytest.approx(62 * GAIN * UA, abs=1e-10)
    assert found["into_p"] - found["into_m"] == pytest.approx(-27 * GAIN * UA, abs=1e-10)
    assert found["supply"] == pytest.approx(0, abs=1e-12)


def test_model_at_the_compliance_point(tmp_path, compiled):
    # 0.3885 LSB of 2 uA below full scale at 0.75 V
    found = simulate("model_point.sp", tmp_path, compiled, iw1="8u", iw2="8u", vip=0.75, **levels(0, 0))
    assert found["into_p"] == pytest.approx(127 * GAIN * UA - 0.3885 * 2 * GAIN * UA, abs=1e-11)


def test_model_settles_a_sign_edge_in_the_characterised_time(tmp_path, compiled):
    # step.sign_settle_ns = 4.514 ns at tt, 27 C, 3.3 V
    found = simulate("model_sign_step.sp", tmp_path, compiled)
    assert found["settle"] == pytest.approx(4.514e-9, abs=0.02e-9)


def test_model_supply_at_200_mhz_is_the_characterised_charge(tmp_path, compiled):
    # clocked.charge_pc = 0.7155 pC a transition at 200 MHz, and nothing static
    found = simulate("model_clocked.sp", tmp_path, compiled)
    assert -found["supply"] == pytest.approx(0.7155e-12 * 200e6, rel=0.01)
