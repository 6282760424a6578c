import csv
from pathlib import Path

import pytest

from batten_tiles.mdac import characterise

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "doc" / "datasheets" / "tap_mdac"


def test_every_point_is_a_target_of_its_own():
    targets = characterise.targets()
    parts = {part: [name for name in targets if name.startswith(part + "/")] for part in characterise.PART_NAMES}
    assert len(parts["corners"]) == 6 * 45 + 21
    assert len(parts["samples"]) == 6
    assert len(parts["studies"]) == 2 * 8 + 4 * 3 + 4
    assert len(targets) == sum(len(names) for names in parts.values())
    arguments = targets["corners/codes/ss_125_3"]
    assert arguments == ["codes", "--corner", "ss", "--at", "temp=125", "--at", "vdd=3", "--samples", "0"]
    assert "period=2n" in targets["studies/impulse8/ss_125_3_500mhz"]
    assert "iw=1u" in targets["studies/sweep/samples_1ua"]


def test_figures_of_a_post_step(tmp_path):
    (tmp_path / "post.log").write_text("settle_ns = 5.5\nnot a figure\nsign_settle_ns = 6.25\n")
    assert characterise.read_figures(tmp_path) == {"settle_ns": 5.5, "sign_settle_ns": 6.25}


@pytest.mark.parametrize("text, says", [(None, "no post.log"), ("settle_ns = 5.5x\n", "not a number")])
def test_missing_or_garbled_post_step_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.read_figures(tmp_path)


def test_a_missing_figure_fails():
    with pytest.raises(characterise.CharacteriseError, match="no sign_settle_ns"):
        characterise._row({"settle_ns": 5.5}, ("settle_ns", "sign_settle_ns"), "step")


def test_a_missing_sample_fails(tmp_path, monkeypatch):
    folder = tmp_path / "samples" / "codes" / "tt" / "spec" / "codes"
    for sample in [*range(1, 20), *range(21, 41)]:
        (folder / f"tt_sample_{sample}").mkdir(parents=True)
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="expected 1 to 40"):
        characterise._samples("samples/codes/tt", "codes")


# the characterisation against the sign-off run, a second simulation of the same point

def _table(name):
    path = TABLES / name
    if not path.is_file():
        pytest.fail(f"the characterisation tables are missing: {path.relative_to(ROOT)}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_full_sweep_dnl_against_the_short_form_of_the_sign_off_run():
    # the worst point of codes.dnl_lsb in the sign-off run, from the full 128-code sweep of the
    # characterisation there; both are the extracted block, the first rebuilt from bit currents
    signoff = [row for row in _table("signoff_values.csv") if row["row"] == "dnl"]
    worst = max(signoff, key=lambda row: float(row["value"]))
    corner, temp, vdd = worst["where"].replace("temp=", "").replace("vdd=", "").split()
    (swept,) = [row for row in _table("sweep.csv") if (row["corner"], row["temp"], row["vdd"], row["sample"])
                == (corner, str(int(float(temp))), f"{float(vdd):g}", "")]
    assert float(swept["dnl_full_lsb"]) == pytest.approx(float(worst["value"]), abs=0.01)


@pytest.mark.parametrize("text, fields", [("e73ffcf 2026-12-21\n", ("e73ffcf", "2026-12-21", None)),
                                          ("155102c 2026-12-21 438.5\n", ("155102c", "2026-12-21", 438.5))])
def test_marker_of_a_run(tmp_path, monkeypatch, text, fields):
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    (tmp_path / "corners" / "codes").mkdir(parents=True)
    (tmp_path / "corners" / "codes" / "tt_27_3.3.done").write_text(text)
    assert characterise._marker_fields("corners/codes/tt_27_3.3") == fields


@pytest.mark.parametrize("text, says", [(None, "has not run"), ("e73ffcf\n", "is not 'commit date"),
                                        ("e73ffcf 2026-12-21 fast\n", "is not a CPU time")])
def test_missing_or_garbled_marker_fails(tmp_path, monkeypatch, text, says):
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    (tmp_path / "corners" / "codes").mkdir(parents=True)
    if text is not None:
        (tmp_path / "corners" / "codes" / "tt_27_3.3.done").write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise._marker_fields("corners/codes/tt_27_3.3")


def test_provenance_counts_each_sample_as_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    for target in characterise.targets():
        marker = characterise._marker(target)
        marker.parent.mkdir(parents=True, exist_ok=True)
        marker.write_text("aaaaaaa 2026-12-21 1.0\n" if target == "samples/codes/tt" else "bbbbbbb 2026-12-21\n")
    assert characterise.provenance("corners/codes/", "samples/codes/") == (
        "40 runs of commit aaaaaaa on 2026-12-21; 45 runs of commit bbbbbbb on 2026-12-21")
    characterise._marker("studies/sweep/samples_1ua").unlink()
    with pytest.raises(characterise.CharacteriseError, match="studies/sweep/samples_1ua has not run"):
        characterise.provenance("corners/codes/")
