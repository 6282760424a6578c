import math

import numpy as np
import pytest

from batten_tiles.por import montecarlo


def samples(folder, values, text="vrise_v = {value!r}\n"):
    for index, value in enumerate(values, 1):
        run = folder / f"tt_trise_1m_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text("vfall_v = 2.6\n" + text.format(value=float(value)))
    return folder


def spread(sigma_mv, count=40):
    """count thresholds around 2.75 V of exactly the given sample sigma."""
    base = np.random.default_rng(5).normal(size=count)
    return 2.75 + (base - base.mean()) / base.std(ddof=1) * sigma_mv / 1000


def sizes(folder, sigma_mv=10.0):
    path = folder / "sizes.toml"
    path.write_text(f"[prediction]\nsigma_mv = {sigma_mv}\n")
    return path


@pytest.mark.parametrize("ratio, passed", [(1.0, True), (1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_just_inside_and_just_past_thirty_percent(tmp_path, capsys, ratio, passed):
    folder = samples(tmp_path / "ramp", spread(10.0 * ratio))
    arguments = [str(folder), "--samples", "40", "--sizes", str(sizes(tmp_path))]
    assert montecarlo.main(arguments) == (0 if passed else 1)
    assert capsys.readouterr().out.splitlines()[-1] == ("PASS" if passed else "FAIL")


def test_sigma_by_hand():
    # two thresholds 2 mV apart have a sample sigma of sqrt(2) mV
    sigma, ratio, passed = montecarlo.compare(np.array([2.749, 2.751]), math.sqrt(2))
    assert sigma == pytest.approx(math.sqrt(2))
    assert ratio == pytest.approx(1.0) and passed


def test_samples_are_read_in_order(tmp_path):
    values = list(spread(10.0, 12))
    folder = samples(tmp_path / "ramp", values)
    assert montecarlo.sample_values(folder, 12).tolist() == pytest.approx(values)


@pytest.mark.parametrize("fault", ["count", "gap", "missing log", "garbled", "nan", "twice", "no figure"])
def test_faults_fail(tmp_path, capsys, fault):
    folder = tmp_path / "ramp"
    folder.mkdir()
    values = spread(10.0)
    if fault == "count":
        samples(folder, values[:39])
    elif fault == "gap":
        samples(folder, values)
        (folder / "tt_trise_1m_sample_40").rename(folder / "tt_trise_1m_sample_41")
    elif fault == "missing log":
        samples(folder, values)
        (folder / "tt_trise_1m_sample_7" / "post.log").unlink()
    elif fault == "garbled":
        samples(folder, values, "vrise_v = {value!r}x\n")
    elif fault == "nan":
        samples(folder, [math.nan] * 40)
    elif fault == "twice":
        samples(folder, values, "vrise_v = {value!r}\nvrise_v = {value!r}\n")
    else:
        samples(folder, values, "\n")
    assert montecarlo.main([str(folder), "--samples", "40", "--sizes", str(sizes(tmp_path))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("text", ["", "[prediction]\n", "[prediction]\nsigma_mv = -1\n",
                                  "[prediction]\nsigma_mv = 'x'\n", "[prediction\n", "prediction = 3\n"])
def test_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(montecarlo.ComparisonError):
        montecarlo.predicted_sigma_mv(path)


def test_committed_prediction_is_read():
    assert 0 < montecarlo.predicted_sigma_mv() < 20
