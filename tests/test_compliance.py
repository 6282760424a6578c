import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from batten_tiles.measure.compliance import compliance_figures, main
from tests.figures import fails_without_figures, run_module

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

UA = 1e-6
VOUT = 2.0 - 0.05 * np.arange(31)
FULL = 127 * UA


def sweep(droops, sign=1):
    """Y of the sweep with the droop in uA given at each point from 2.0 V down, zero past the list."""
    droop = np.zeros(len(VOUT))
    droop[:len(droops)] = droops
    return sign * (FULL - droop * UA)


# droop of 0.5 uA at 1.0 V, the chosen value at 0.95 V, then 2 uA and more
def droops(at_095):
    return [0] * 20 + [0.5, at_095, 2, 4, 8]


# figures against hand values

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("at_095, vout_min, drop_lsb", [(0.99, 0.95, 0.495), (1.01, 1.0, 0.25)])
def test_droop_either_side_of_half_lsb(sign, at_095, vout_min, drop_lsb):
    figures = compliance_figures(VOUT, sweep(droops(at_095), sign))
    assert figures["vout_min_v"] == pytest.approx(vout_min, abs=1e-12)
    assert figures["fs_drop_lsb"] == pytest.approx(drop_lsb, abs=1e-9)
    assert figures["bottom_reached"] == 0


def test_walk_stops_at_the_first_point_outside():
    # back within 0.2 uA at 0.85 V after 1.5 uA at 0.9 V
    figures = compliance_figures(VOUT, sweep([0] * 21 + [0.99, 1.5, 0.2]))
    assert figures["vout_min_v"] == pytest.approx(0.95, abs=1e-12)
    assert figures["bottom_reached"] == 0


def test_first_point_outside_right_below_2_v():
    figures = compliance_figures(VOUT, sweep([0, 1.2]))
    assert figures["vout_min_v"] == pytest.approx(2.0, abs=1e-12)
    assert figures["fs_drop_lsb"] == 0
    assert figures["bottom_reached"] == 0


@pytest.mark.parametrize("last, drop_lsb", [(0, 0), (0.99, 0.495)])
def test_bottom_reached_when_nothing_droops(last, drop_lsb):
    figures = compliance_figures(VOUT, sweep([0] * 30 + [last]))
    assert figures["vout_min_v"] == pytest.approx(0.5, abs=1e-12)
    assert figures["fs_drop_lsb"] == pytest.approx(drop_lsb, abs=1e-9)
    assert figures["bottom_reached"] == 1


# input faults

DROOP = (CASES / "compliance_droop.txt").read_text()


def _without(text, line):
    assert line in text.splitlines()
    return "\n".join(one for one in text.splitlines() if one != line) + "\n"


def _replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


FAULTS = {
    "missing_file": (None, "no such file"),
    "empty": ("", "holds no point"),
    "comment_only": ("* vout y\n", "holds no point"),

    # cut inside the last number, which still reads as one: 6.10460E-0
    "truncated_mid_number": (DROOP[:-2], "cut short"),
    "truncated_mid_line": (DROOP[:-9], "cut short"),
    "extra_field": (_replaced(DROOP, "1.5 1.27076E-04", "1.5 1.27076E-04 0"), "expected 2 fields"),
    "non_numeric": (_replaced(DROOP, "1.45 1.27076E-04", "1.45 1.27O76E-04"), "not a number"),
    "nan": (_replaced(DROOP, "1.4 1.27076E-04", "1.4 NaN"), "not a finite"),
    "comment_inside": (_replaced(DROOP, "1.35 1.27076E-04", "* 1.35 1.27076E-04"), "only on the first line"),
    "one_point": ("* vout y\n2.0 1.27076E-04\n", "at least two points"),
    "starts_below_2_v": (_without(DROOP, "2.0 1.27076E-04"), "starts at 1.95 V"),
    "starts_above_2_v": (_replaced(DROOP, "* vout y\n", "* vout y\n2.05 1.27076E-04\n"), "starts at 2.05 V"),
    "skipped_step": (_without(DROOP, "1.5 1.27076E-04"), "from 1.55 V to 1.45 V"),
    "step_off_by_2_mv": (_replaced(DROOP, "1.5 1.27076E-04", "1.502 1.27076E-04"), "from 1.55 V to 1.502 V"),
    "rising": ("".join(f"{2.0 + 0.05 * k:.2f} 1.27e-04\n" for k in range(5)), "from 2.0 V to 2.05 V"),
    "dead_block": ("".join(f"{vout:.2f} 0.0\n" for vout in VOUT), "under half of full scale"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_input_fault_fails_without_figures(name, tmp_path, capsys):
    text, says = FAULTS[name]
    path = tmp_path / f"{name}.dat"
    if text is not None:
        path.write_text(text)
    fails_without_figures(main, [path], capsys, says)


def test_step_within_1_mv_passes():
    vout = VOUT.copy()
    vout[0] += 0.0009
    vout[10] -= 0.0009
    assert compliance_figures(vout, sweep([]))["bottom_reached"] == 1


# module run

def test_module_run_on_droop_case():
    path = CASES / "compliance_droop.txt"
    figures = run_module("batten_tiles.measure.compliance", path)
    assert list(figures) == ["vout_min_v", "fs_drop_lsb", "bottom_reached"]

    # 127.076 - 126.306 = 0.770 uA at 0.85 V; 0.8 V is 1.464 uA down
    assert figures == pytest.approx({"vout_min_v": 0.85, "fs_drop_lsb": 0.385, "bottom_reached": 0}, abs=1e-9)


def test_module_run_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "batten_tiles.measure.compliance", str(tmp_path / "none.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
