import subprocess
import sys
from pathlib import Path

import pytest

from batten_tiles import catalogue, check, rules
from tests.cases import check_layouts as layouts

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001
STEPS = {name: round(rule.value / rules.GRID.value) for name, rule in check.WIDTHS.items()}


def row(folder, sites=None, **options):
    return layouts.row_array(folder / "row.gds", sites or layouts.common_row(), **options)


def step(axis, steps):
    return (steps, 0) if axis == "x" else (0, steps)


# centroid tolerance

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("steps, passed", [(0, True), (1, True), (2, False)])
def test_one_grid_step_passes_and_two_fail(tmp_path, axis, steps, passed):
    _, lines, ok = check.check(row(tmp_path, layouts.common_row({"a": step(axis, steps)})))
    spread = {"x": 0.0, "y": 0.0} | {axis: steps * 0.005}
    assert ok is passed
    assert f"centroid spread {spread['x']:.4f} um x {spread['y']:.4f} um" in lines[0]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("offsets, passed", [
    ({"a": 1, "b": 0}, True),
    ({"a": 0, "b": 1}, True),
    ({"a": 1, "b": -1}, False),
    ({"a": -1, "b": 1}, False),
])
def test_verdict_does_not_depend_on_the_order_of_groups(tmp_path, axis, names, reverse, offsets, passed):
    moves = {group: step(axis, steps) for group, steps in offsets.items()}
    path = row(tmp_path, layouts.common_row(moves, names), reverse=reverse)
    assert check.check(path)[2] is passed


def test_centroids_of_a_small_array(tmp_path, monkeypatch):
    found = {}
    judge = check._judge_array

    def capture(name, centres, *rest):
        found.update(centres)
        return judge(name, centres, *rest)

    monkeypatch.setattr(check, "_judge_array", capture)
    _, lines, ok = check.check(layouts.mixed_array(tmp_path / "mixed.gds"))

    a = ((0.1 * 0.5 + 0.2 * 3.4) / 0.3, (0.1 * 0.25 + 0.2 * 1.25) / 0.3)
    b = (5.0 + 0.25, 2.0 + 0.5)
    centroids = {group: (x / area * DBU, y / area * DBU) for group, (area, x, y) in found.items()}
    assert found["a"][0] * DBU ** 2 == pytest.approx(0.1 + 0.2)
    assert found["b"][0] * DBU ** 2 == pytest.approx(0.1)
    assert centroids["a"] == pytest.approx(a, abs=1e-6)
    assert centroids["b"] == pytest.approx(b, abs=1e-6)
    assert not ok
    assert f"centroid spread {b[0] - a[0]:.4f} um x {b[1] - a[1]:.4f} um" in lines[0]


# properties against wiring

DUMMY = ("dummy", None, (0, 0))


@pytest.mark.parametrize("sites", [
    pytest.param([("a", "a", (0, 0)), ("b", "b", (0, 0)), ("b", "a", (0, 0)), ("a", "a", (0, 0)), DUMMY],
                 id="labelled-b-wired-to-a"),
    pytest.param([("a", "a", (0, 0)), ("b", "a", (0, 0)), ("b", "a", (0, 0)), ("a", "a", (0, 0)), DUMMY],
                 id="groups-share-a-net"),
    pytest.param([("a", "a", (0, 0)), ("b", "b", (0, 0)), ("b", "b", (0, 0)), ("a", None, (0, 0)), DUMMY],
                 id="one-drain-open"),
    pytest.param([("dummy", "a", (0, 0)), ("a", "a", (0, 0)), ("b", "b", (0, 0)), ("b", "b", (0, 0)),
                  ("a", "a", (0, 0))],
                 id="dummy-wired-to-a"),
])
def test_property_that_disagrees_with_the_wiring_fails(tmp_path, sites):
    _, lines, ok = check.check(row(tmp_path, sites))
    assert not ok, lines


def test_poly_of_the_parent_over_a_unit_counts(tmp_path):
    path = layouts.row_array(tmp_path / "row.gds", layouts.common_row(), poly=(20, -30, 40, 130))
    _, lines, ok = check.check(path)
    assert not ok, lines


# guard rings

@pytest.mark.parametrize("kind, gap, passed", [
    ("ptap", None, True),
    ("ptap", "tap", False),
    ("ptap", "met1", False),
    ("nwell", None, True),
    ("nwell", "tap", False),
    ("nwell", "nwell", False),
])
def test_closed_ring_passes_and_one_step_gap_fails(tmp_path, kind, gap, passed):
    path = layouts.write(tmp_path / "ring.gds", layouts.ring_cell("ring", kind, gap))
    assert check.check(path)[2] is passed


def test_gate_on_the_tap_loop_fails(tmp_path):
    path = layouts.write(tmp_path / "ring.gds", layouts.ring_cell("ring", stray_gate=True))
    _, lines, ok = check.check(path)
    assert not ok
    assert "outside the holes" in lines[0]


@pytest.mark.parametrize("open_first", [True, False])
def test_one_open_ring_of_two_fails(tmp_path, open_first):
    _, lines, ok = check.check(layouts.two_rings(tmp_path / "two.gds", open_first))
    assert not ok
    assert len(lines) == 2
    assert sum(line.endswith(": pass") for line in lines) == 1


@pytest.mark.parametrize("kind, layer", [("ptap", "tap"), ("ptap", "met1"), ("nwell", "nwell")])
def test_loop_closed_at_a_corner_point_fails(tmp_path, kind, layer):
    path = layouts.write(tmp_path / "ring.gds", layouts.ring_cell("ring", kind, opening=layer, corner=True))
    _, lines, ok = check.check(path)
    assert not ok
    assert f"FAIL ring: {layer} is open" in lines[0]


@pytest.mark.parametrize("overlap", [False, True], ids=["abutting", "overlapping"])
@pytest.mark.parametrize("kind, layer", [("ptap", "tap"), ("ptap", "met1"), ("nwell", "nwell")])
@pytest.mark.parametrize("narrower, passed", [(0, True), (1, False)])
def test_joint_of_the_minimum_width_passes_and_one_step_narrower_fails(tmp_path, kind, layer, overlap,
                                                                       narrower, passed):
    cell = layouts.ring_cell("ring", kind, opening=layer, joint=STEPS[layer] - narrower, overlap=overlap)
    _, lines, ok = check.check(layouts.write(tmp_path / "ring.gds", cell))
    assert ok is passed, lines
    assert (f"{layer} is open" in lines[0]) is not passed


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_with_a_strap_across_passes(tmp_path, kind):
    path = layouts.write(tmp_path / "ring.gds", layouts.ring_cell("ring", kind, strap=True))
    _, lines, ok = check.check(path)
    assert ok, lines
    assert "tap 1 loop 2 holes, met1 1 loop 2 holes" in lines[0]


def test_double_ring_of_one_kind_passes(tmp_path):
    _, lines, ok = check.check(layouts.double_ring(tmp_path / "double.gds"))
    assert ok, lines
    assert lines == ["ring double_ring (ptap): tap 2 loops 2 holes, met1 2 loops 2 holes, "
                     "1 gate region inside: pass"]


def test_ptap_ring_inside_an_nwell_ring_passes(tmp_path):
    _, lines, ok = check.check(layouts.double_ring(tmp_path / "double.gds", "ptap", "nwell"))
    assert ok, lines
    assert [line.split(":")[0] for line in lines] == ["ring double_ring (ptap)", "ring double_ring (nwell)"]


@pytest.mark.parametrize("outer", ["ptap", "nwell"])
@pytest.mark.parametrize("gap", ["inner", "outer"])
def test_double_ring_with_one_open_loop_fails(tmp_path, outer, gap):
    _, lines, ok = check.check(layouts.double_ring(tmp_path / "double.gds", "ptap", outer, gap))
    assert not ok
    assert any("FAIL ring: tap is open: 1 of" in line for line in lines), lines


# input the check cannot decide

def missing(folder):
    return [str(folder / "absent.gds")]


def truncated(folder):
    path = row(folder)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return [str(path)]


def not_gds(folder):
    path = folder / "row.gds"
    path.write_text("row 1 0\n")
    return [str(path)]


def centre_row(name):
    """a b X b a and a dummy: a third group at the common centre, so only its name can fail it."""
    return [("a", "a", (0, 0)), ("b", "b", (0, 0)), (name, None, (0, 0)), ("b", "b", (0, 0)), ("a", "a", (0, 0)),
            DUMMY]


def group_named(name):
    def build(folder):
        return [str(row(folder, centre_row(name)))]
    return build


def unit_without(part):
    def build(folder):
        unit = layouts.unit_cell(**{part: None if part == "gate" else False})
        return [str(row(folder, unit=unit))]
    return build


def group_without_property(folder):
    sites = [(None, "a", (0, 0)), ("b", "b", (0, 0)), ("b", "b", (0, 0)), (None, "a", (0, 0)), DUMMY]
    return [str(row(folder, sites))]


def declared_but_absent(folder):
    sites = [(None, net, offset) for _, net, offset in layouts.common_row()]
    declared = folder / "declared.txt"
    declared.write_text("row 1 1\n")
    return [str(row(folder, sites)), "--declared", str(declared)]


def declared_as(text):
    def build(folder):
        declared = folder / "declared.txt"
        declared.write_text(text)
        return [str(row(folder)), "--declared", str(declared)]
    return build


def declared_gds(folder):
    path = row(folder)
    return [str(path), "--declared", str(path)]


def cif_text(folder):
    path = folder / "row.gds"
    path.write_text("DS 1 1 1;\n9 row;\nDF;\nE\n")
    return [str(path)]


def empty_cell(folder):
    return [str(layouts.empty(folder / "empty.gds"))]


def array_stripped(folder):
    sites = [(None, net, offset) for _, net, offset in layouts.common_row()]
    return [str(row(folder, sites))]


def ring_stripped(folder):
    return [str(layouts.write(folder / "ring.gds", layouts.ring_cell("ring", stripped=True)))]


def ring_property_on(layer_name):
    def build(folder):
        return [str(layouts.ring_on_layer(folder / "ring.gds", layer_name))]
    return build


def ring_property_on_a_reference(folder):
    return [str(layouts.ring_reference(folder / "ring.gds"))]


def declared_under_another_name(folder):
    path = layouts.row_array(folder / "plain.gds", layouts.common_row())
    declared = folder / "declared.txt"
    declared.write_text("plain 1 0\n")
    return [str(path), "--declared", str(declared)]


def test_group_at_the_centre_passes(tmp_path):
    assert check.check(row(tmp_path, centre_row("c")))[2]


@pytest.mark.parametrize("build", [
    pytest.param(missing, id="missing"),
    pytest.param(truncated, id="truncated"),
    pytest.param(not_gds, id="not-gds"),
    pytest.param(cif_text, id="cif-text"),
    pytest.param(group_named("B 3"), id="group-B-3"),
    pytest.param(group_named(""), id="group-empty"),
    pytest.param(unit_without("gate"), id="unit-without-gate"),
    pytest.param(unit_without("label"), id="unit-without-drain-label"),
    pytest.param(group_without_property, id="group-without-property"),
    pytest.param(declared_but_absent, id="declared-but-absent"),
    pytest.param(declared_as("row 1\n"), id="declared-two-fields"),
    pytest.param(declared_as("row one 0\n"), id="declared-word"),
    pytest.param(declared_as("row -1 0\n"), id="declared-negative"),
    pytest.param(declared_as("row 1 0 0\n"), id="declared-four-fields"),
    pytest.param(declared_as("other 1 0\n"), id="declared-without-the-cell"),
    pytest.param(declared_as("row \u00b2 0\n"), id="declared-superscript"),
    pytest.param(declared_as("row 1 0\nrow 1 0\n"), id="declared-twice"),
    pytest.param(declared_as("row 1 0\nother 0 1\n"), id="declared-but-not-checked"),
    pytest.param(declared_as(""), id="declared-empty"),
    pytest.param(declared_as("row 1 0\nother 0 0\n"), id="declared-with-nothing"),
    pytest.param(declared_gds, id="declared-is-gds"),
    pytest.param(declared_under_another_name, id="declared-by-file-name"),
])
def test_undecidable_input_fails(tmp_path, capsys, build):
    assert check.main(build(tmp_path)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL"


@pytest.mark.parametrize("build, says", [
    pytest.param(empty_cell, "nothing was judged", id="empty-cell"),
    pytest.param(array_stripped, "nothing was judged", id="array-stripped"),
    pytest.param(ring_stripped, "nothing was judged", id="ring-stripped"),
    pytest.param(ring_property_on("li"), "a shape on li carries the ring property", id="ring-property-on-li"),
    pytest.param(ring_property_on("nwell"), "a ptap ring shape on nwell", id="ptap-property-on-nwell"),
    pytest.param(ring_property_on_a_reference, "a reference to ring carries the ring property",
                 id="ring-property-on-a-reference"),
    pytest.param(cif_text, "not a GDS file", id="cif-text"),
])
def test_file_with_nothing_to_judge_fails_without_declared(tmp_path, capsys, build, says):
    assert check.main(build(tmp_path)) == 1
    output = capsys.readouterr().out.splitlines()
    assert says in output[0]
    assert output[-1] == "FAIL"


def test_text_with_the_ring_property_is_a_clear_error(tmp_path, capsys):
    path = layouts.ring_label(tmp_path / "ring.gds")
    with pytest.raises(check.CheckError, match="ring: a text 'vss' on tap carries the ring property"):
        check.check(path)
    assert check.main([str(path)]) == 1
    assert "TypeError" not in capsys.readouterr().out


# the catalogue

def test_catalogue_passes(tmp_path):
    paths, declared = [], []
    for component in catalogue.components():
        path = tmp_path / f"{component.name}.gds"
        component.write_gds(path)
        if component.declared() == (0, 0):
            with pytest.raises(check.CheckError, match="nothing was judged"):
                check.check(path)
            continue
        paths.append(str(path))
        declared.append((component.name, *component.declared()))
    listing = tmp_path / "declared.txt"
    listing.write_text("".join(f"{name} {arrays} {rings}\n" for name, arrays, rings in declared))

    result = subprocess.run([sys.executable, "-m", "batten_tiles.check", *paths, "--declared", str(listing)],
                            cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "PASS"
    assert sum(line.startswith("array ") for line in lines) == sum(arrays for _, arrays, _ in declared) > 0
    assert sum(line.startswith("ring ") for line in lines) == sum(rings for _, _, rings in declared) > 0
