import math

import numpy as np
import pytest

from batten_tiles.mdac.mismatch import (DEFAULT, BenchError, fit, independence, load_fit, pair_sigma_pct)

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
