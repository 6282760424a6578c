import math

import numpy as np
import pytest

from batten_tiles import mismatch
from batten_tiles.mismatch import (DEFAULT, RESISTOR_DEFAULT, BenchError, fit, fit_resistor, independence,
                                   kit_resistor_coefficient, load_fit, load_resistor_fit, pair_sigma_pct,
                                   resistor_sigma_pct)

GEOMETRIES = [(0.42, 0.5), (1, 1), (2, 4), (3, 8), (6, 16)]
GM_OVER_I = [20, 8, 2]


def test_fit_recovers_known_coefficients():
    w = np.array([w for w, _ in GEOMETRIES for _ in GM_OVER_I], float)
    l = np.array([l for _, l in GEOMETRIES for _ in GM_OVER_I], float)
    gm_over_i = np.array(GM_OVER_I * len(GEOMETRIES), float)
    exact = pair_sigma_pct(w, l, gm_over_i, 12.0, 2.0)
    noisy = exact * (1 + 0.05 * np.random.default_rng(1).standard_normal(len(exact)))

    # over many noise seeds the fit scatters by 1.6 % in A_VT and 6 % in A_beta
    a_vt, a_vt_error, a_beta, a_beta_error = fit(w, l, gm_over_i, noisy, np.full(len(exact), 400))
    assert a_vt == pytest.approx(12.0, rel=0.05)
    assert a_beta == pytest.approx(2.0, rel=0.20)
    assert 0 < a_vt_error < 0.05 * a_vt
    assert 0 < a_beta_error < 0.20 * a_beta


def test_committed_file_is_read():
    fits = load_fit()
    assert set(fits) == {"nfet", "pfet"}
    assert fits["nfet"].model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert fits["pfet"].model == "sky130_fd_pr__pfet_g5v0d10v5"
    for device in fits.values():
        assert len(device.points) >= 6
        for point in device.points:
            assert point["samples"] >= 200
            assert point["fitted_pct"] == pytest.approx(
                device.sigma_pct(point["w_um"], point["l_um"], point["gm_over_i_per_v"]), rel=1e-4)


def test_pair_sigma_by_hand():
    nfet = load_fit()["nfet"]

    # 3 x 8 unit at gm/I = 4 /V: the pair's dVT spread, times gm/I, beside the current-factor term
    area = 3 * 8
    threshold_pct = 4 * (nfet.a_vt_mv_um / math.sqrt(area)) * 1e-3 * 100
    beta_pct = nfet.a_beta_pct_um / math.sqrt(area)
    assert nfet.sigma_pct(3, 8, 4) == pytest.approx(math.sqrt(threshold_pct ** 2 + beta_pct ** 2), rel=1e-9)

    # the kit's card gives 8.2 mV um per device, so a pair near 8.2 sqrt(2)
    assert nfet.a_vt_mv_um == pytest.approx(8.2 * math.sqrt(2), rel=0.05)


def _rewrite(tmp_path, text):
    path = tmp_path / "mismatch.toml"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        load_fit(tmp_path / "mismatch.toml")


def test_truncated_file(tmp_path):
    text = DEFAULT.read_text()
    with pytest.raises(ValueError, match="pfet"):
        load_fit(_rewrite(tmp_path, text[:text.index("[pfet]")]))
    with pytest.raises(ValueError):
        load_fit(_rewrite(tmp_path, text[:len(text) // 2]))


def test_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="not valid TOML"):
        load_fit(_rewrite(tmp_path, DEFAULT.read_text().replace("[[nfet.point]]", "[[nfet.point", 1)))


@pytest.mark.parametrize("key, value, message", [
    ("sigma_pct", "-1.5", "above zero"),
    ("sigma_pct", '"1.5"', "not a number"),
    ("a_vt_mv_um", "0.0", "above zero"),
    ("gm_over_i_per_v", "nan", "not a number"),
])
def test_bad_entry(tmp_path, key, value, message):
    lines = DEFAULT.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{key} = "))
    lines[index] = f"{key} = {value}"
    with pytest.raises(ValueError, match=message):
        load_fit(_rewrite(tmp_path, "\n".join(lines)))


def test_missing_key(tmp_path):
    text = DEFAULT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("a_beta_pct_um = "))
    with pytest.raises(ValueError, match="a_beta_pct_um"):
        load_fit(_rewrite(tmp_path, text.replace(line + "\n", "", 1)))


def test_independent_draws_pass():
    rng = np.random.default_rng(7)
    first, second = np.exp(0.1 * rng.standard_normal((2, 400)))
    correlation, ratio = independence(first, second, "draws")
    assert abs(correlation) < 0.2
    assert ratio == pytest.approx(1, abs=0.2)


def _draws(shared):
    own = np.random.default_rng(7).standard_normal((3, 400))
    if shared == "pair":
        return np.exp(0.1 * own[0]), np.exp(0.1 * own[0])
    if shared == "all":
        return np.full(400, 1.1), np.full(400, 0.9)
    common = own[2] / math.sqrt(2)
    return np.exp(0.1 * (own[0] / math.sqrt(2) + common)), np.exp(0.1 * (own[1] / math.sqrt(2) + common))


@pytest.mark.parametrize("shared", ["pair", "all", "half"])
def test_shared_draws_fail(shared):
    with pytest.raises(BenchError):
        independence(*_draws(shared), "draws")


# res_xhigh_po

AREAS = [(0.35, 10), (0.35, 200), (1.41, 50), (5.73, 10), (5.73, 200)]


def test_resistor_fit_recovers_a_known_coefficient():
    w = np.array([w for w, _ in AREAS], float)
    l = np.array([l for _, l in AREAS], float)
    noisy = resistor_sigma_pct(w, l, 6.5) * (1 + 0.03 * np.random.default_rng(3).standard_normal(len(AREAS)))
    a, a_error = fit_resistor(w, l, noisy, np.full(len(AREAS), 1000))
    assert a == pytest.approx(6.5, rel=0.03)
    assert 0 < a_error < 0.03 * a


@pytest.mark.parametrize("columns, message", [
    (([0.35], [10], [3.5], [1000]), "two or more points"),
    (([0.35, 1.41], [10, 50], [3.5, 0.0], [1000, 1000]), "above zero"),
    (([0.35, 1.41], [10, -50], [3.5, 0.8], [1000, 1000]), "above zero"),
    (([0.35, 1.41], [10, 50], [3.5, math.nan], [1000, 1000]), "above zero"),
    (([0.35, 1.41], [10, 50], [3.5, 0.8], [1000, 1]), "above one"),
    (([0.35, 1.41], [10], [3.5, 0.8], [1000, 1000]), "equal lengths"),
])
def test_resistor_fit_refuses_garbled_columns(columns, message):
    with pytest.raises(ValueError, match=message):
        fit_resistor(*columns)


def test_committed_resistor_fit_is_read():
    device = load_resistor_fit()
    assert device.model == "sky130_fd_pr__res_xhigh_po"
    assert len(device.points) >= 6
    assert {point["w_um"] for point in device.points} == {0.35, 0.69, 1.41, 2.85, 5.73}
    for point in device.points:
        assert point["samples"] >= 200
        assert point["fitted_pct"] == pytest.approx(device.sigma_pct(point["w_um"], point["l_um"]), rel=1e-4)


def test_resistor_sigma_by_hand():
    device = load_resistor_fit()

    # a pair of the divider's 0.35 um x 50 um segments
    assert device.sigma_pct(0.35, 50) == pytest.approx(device.a_pair_pct_um / math.sqrt(17.5), rel=1e-9)
    assert device.a_single_pct_um == pytest.approx(device.a_pair_pct_um / math.sqrt(2), rel=1e-9)

    # the kit's term of one resistor, which the fit recovers within its sampling error
    assert device.kit_pct_um == pytest.approx(4.64)
    assert device.a_single_pct_um == pytest.approx(device.kit_pct_um, rel=0.03)
    with pytest.raises(ValueError, match="above zero"):
        device.sigma_pct(0.35, 0)


def test_kit_coefficient_is_read_from_the_kit():
    assert kit_resistor_coefficient() == pytest.approx(load_resistor_fit().kit_pct_um)


TERM = "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor (based on data)\n"
NEIGHBOUR = "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head\n"


@pytest.mark.parametrize("text, message", [
    (NEIGHBOUR, "stated 0 times"),
    (TERM + TERM, "stated 2 times"),
    (TERM.replace("4.640e-02", "4.64x-02"), "not a number"),
    (TERM.replace("4.640e-02", "0"), "not a fraction"),
    (TERM.replace("4.640e-02", "1.0"), "not a fraction"),
])
def test_kit_coefficient_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n" + text)
    with pytest.raises(BenchError, match=message):
        kit_resistor_coefficient(path)


def test_kit_coefficient_beside_its_neighbours(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n" + NEIGHBOUR + TERM.replace("4.640e-02", "9.99e-01"))
    assert kit_resistor_coefficient(path) == pytest.approx(99.9)
    with pytest.raises(BenchError, match="cannot read"):
        kit_resistor_coefficient(tmp_path / "absent.spice")


def test_missing_resistor_fit(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        load_resistor_fit(tmp_path / "resistor_mismatch.toml")


def test_truncated_resistor_fit(tmp_path):
    text = RESISTOR_DEFAULT.read_text()
    with pytest.raises(ValueError, match=r"\[res_xhigh_po\] has no point"):
        load_resistor_fit(_rewrite(tmp_path, text[:text.index("[[res_xhigh_po.point]]")]))
    with pytest.raises(ValueError, match=r"\[res_xhigh_po\] has no model"):
        load_resistor_fit(_rewrite(tmp_path, text.replace("[res_xhigh_po]", "[res_high_po]")))
    with pytest.raises(ValueError, match=r"no \[res_xhigh_po\] table"):
        load_resistor_fit(_rewrite(tmp_path, text.replace("res_xhigh_po", "res_high_po")))


@pytest.mark.parametrize("key, value, message", [
    ("a_pair_pct_um", "0.0", "above zero"),
    ("a_pair_error_pct_um", "-0.01", "negative"),
    ("kit_pct_um", '"4.64"', "not a number"),
    ("nominal_kohm", "-73.5", "above zero"),
    ("sigma_pct", "inf", "not a number"),
    ("seed", "201.5", "whole number"),
])
def test_bad_resistor_entry(tmp_path, key, value, message):
    lines = RESISTOR_DEFAULT.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{key} = "))
    lines[index] = f"{key} = {value}"
    with pytest.raises(ValueError, match=message):
        load_resistor_fit(_rewrite(tmp_path, "\n".join(lines)))


def test_resistor_fit_of_another_model(tmp_path):
    text = RESISTOR_DEFAULT.read_text().replace('"sky130_fd_pr__res_xhigh_po"', '"nokit_res_xhigh"')
    with pytest.raises(ValueError, match="nokit_res_xhigh"):
        load_resistor_fit(_rewrite(tmp_path, text))


def test_resistor_fit_of_two_points():
    a, a_error = fit_resistor([0.35, 5.73], [10, 200], [3.5, 0.19], [2, 2])
    assert 0.19 * math.sqrt(5.73 * 200) < a < 3.5 * math.sqrt(3.5)
    assert a_error > 0


def test_resistor_deck():
    point = mismatch.RESISTOR_POINTS[4]
    deck = mismatch.resistor_deck(point, 3, True)
    assert deck.splitlines()[0] == "3 pairs of sky130_fd_pr__res_xhigh_po_0p69 l=50 at 0.1 V, mismatch on"
    assert ".param MC_MM_SWITCH=1" in deck and f".option seed={point.seed}" in deck
    assert deck.count("sky130_fd_pr__res_xhigh_po_0p69 l=50\n") == 6
    assert "print i(va2) i(vb2)" in deck
    assert ".param MC_MM_SWITCH=0" in mismatch.resistor_deck(point, 1, False)


def _fake_run(values):
    def run(deck, folder, stem):
        return dict(values)
    return run


@pytest.mark.parametrize("values, message", [
    ({"i(va0)": "-1e-6"}, "no value of i\\(vb0\\)"),
    ({"i(va0)": "-1e-6", "i(vb0)": "-1.0e-6x"}, "not a number"),
    ({"i(va0)": "-1e-6", "i(vb0)": "nan"}, "nan"),
    ({"i(va0)": "-1e-6", "i(vb0)": "1e-6"}, "does not flow"),
    ({"i(va0)": "-1e-6", "i(vb0)": "0"}, "does not flow"),
])
def test_resistor_currents_refuse_garbled_output(monkeypatch, tmp_path, values, message):
    monkeypatch.setattr(mismatch, "run_ngspice", _fake_run(values))
    with pytest.raises(BenchError, match=message):
        mismatch.resistor_currents(mismatch.RESISTOR_POINTS[0], tmp_path, 1, False)


def test_nominal_resistors_must_agree(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "run_ngspice", _fake_run({"i(va0)": "-1e-6", "i(vb0)": "-1.001e-6"}))
    with pytest.raises(BenchError, match="differ with mismatch off"):
        mismatch.measure_resistor(mismatch.RESISTOR_POINTS[0], tmp_path, 4)
