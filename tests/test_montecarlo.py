import math

import numpy as np
import pytest

from batten_tiles.mdac import montecarlo


def samples(folder, values, text="carry_dnl_lsb = {value!r}\n"):
    for index, value in enumerate(values, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text("dnl_lsb = 0.1\n" + text.format(value=float(value)))
    return folder


def spread(sigma, count=40):
    """count values of exactly the given sample sigma."""
    base = np.random.default_rng(3).normal(size=count)
    return (base - base.mean()) / base.std(ddof=1) * sigma


def sizes(folder, sigma=0.16):
    path = folder / "sizes.toml"
    path.write_text(f"[unit]\nmajor_carry_sigma_lsb = {sigma}\n")
    return path


@pytest.mark.parametrize("ratio, passed", [(1.0, True), (1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_just_inside_and_just_past_thirty_percent(tmp_path, capsys, ratio, passed):
    folder = samples(tmp_path / "codes", spread(0.16 * ratio))
    arguments = [str(folder), "--samples", "40", "--sizes", str(sizes(tmp_path))]
    assert montecarlo.main(arguments) == (0 if passed else 1)
    assert capsys.readouterr().out.splitlines()[-1] == ("PASS" if passed else "FAIL")


def test_sigma_by_hand():
    sigma, ratio, passed = montecarlo.compare(np.array([-1.0, 1.0]), math.sqrt(2))
    assert sigma == pytest.approx(math.sqrt(2))
    assert ratio == pytest.approx(1.0) and passed


def test_samples_are_read_in_order(tmp_path):
    values = list(spread(0.16, 12))
    folder = samples(tmp_path / "codes", values)
    assert montecarlo.sample_values(folder, 12).tolist() == pytest.approx(values)


@pytest.mark.parametrize("fault", ["count", "missing log", "garbled", "nan", "twice", "no figure"])
def test_faults_fail(tmp_path, capsys, fault):
    folder = tmp_path / "codes"
    folder.mkdir()
    values = spread(0.16)
    if fault == "count":
        samples(folder, values[:39])
    elif fault == "missing log":
        samples(folder, values)
        (folder / "tt_sample_7" / "post.log").unlink()
    elif fault == "garbled":
        samples(folder, values, "carry_dnl_lsb = {value!r}x\n")
    elif fault == "nan":
        samples(folder, [math.nan] * 40)
    elif fault == "twice":
        samples(folder, values, "carry_dnl_lsb = {value!r}\ncarry_dnl_lsb = {value!r}\n")
    else:
        samples(folder, values, "\n")
    assert montecarlo.main([str(folder), "--samples", "40", "--sizes", str(sizes(tmp_path))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("text", ["", "[unit]\n", "[unit]\nmajor_carry_sigma_lsb = -0.1\n",
                                  "[unit]\nmajor_carry_sigma_lsb = 'x'\n", "[unit\n"])
def test_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(montecarlo.ComparisonError):
        montecarlo.predicted_sigma(path)


def test_committed_prediction_is_read():
    assert 0 < montecarlo.predicted_sigma() < 0.5
