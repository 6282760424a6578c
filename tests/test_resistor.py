import math

import gdstk
import pytest

from batten_tiles.primitives import resistor, resistor_devices

MARKER = (66, 13)
GRID = 0.005


def _read_back(component, tmp_path):
    path = tmp_path / f"{component.name}.gds"
    component.write_gds(path)
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return top


def _bodies(cell):
    """(width, length) in um of every poly.res marker, left to right."""
    boxes = sorted(polygon.bounding_box() for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == MARKER)
    return [(round((x1 - x0) * GRID, 3), round((y1 - y0) * GRID, 3)) for (x0, y0), (x1, y1) in boxes]


@pytest.mark.parametrize("w, squares, segments, taps", [
    (0.35, 143, 9, False),
    (0.35, 143, 9, True),
    (0.35, 2, 1, False),
    (1.41, 10, 2, True),
    (1.41, 4, 4, False),
])
def test_parameter_sets_read_back(tmp_path, w, squares, segments, taps):
    component = resistor(w=w, squares=squares, segments=segments, taps=taps)
    top = _read_back(component, tmp_path)
    length = round(w * squares, 3)

    # every segment and both dummies carry a marker of the body's size
    assert _bodies(top) == [(w, length)] * (segments + 2)

    # the subcircuit holds the active segments in series and the two dummies on b
    lines = component.netlist.splitlines()
    active = [line for line in lines if line.startswith("XR")]
    dummies = [line for line in lines if line.startswith("XD")]
    assert len(active) == segments and len(dummies) == 2
    assert all(line.endswith(f"l={length:g}") for line in active + dummies)
    assert active[0].split()[1] == "r0" and active[-1].split()[2] == "r1"
    for previous, following in zip(active, active[1:]):
        assert previous.split()[2] == following.split()[1]


def test_ports_and_pins():
    plain = resistor(w=0.35, squares=10, segments=3)
    tapped = resistor(w=0.35, squares=10, segments=3, taps=True)
    assert plain.ports == ["r0", "r1", "b"]
    assert tapped.ports == ["r0", "t1", "t2", "r1", "b"]
    for component in (plain, tapped):
        assert set(component.pins) == set(component.ports)
        assert all(layer == "met1" for shapes in component.pins.values() for layer, _ in shapes)
        labels = {label.text: (label.layer, label.texttype) for label in component.cell.labels}
        assert labels == {port: (68, 5) for port in component.ports}
        pins = [polygon for polygon in component.cell.polygons if (polygon.layer, polygon.datatype) == (68, 16)]
        assert len(pins) == len(component.ports)


def test_netlist():
    assert resistor(w=0.69, squares=3, segments=2, taps=True).netlist == (
        ".subckt xhigh_po_w0p69_sq3_seg2_taps r0 t1 r1 b\n"
        "XR1 r0 t1 b sky130_fd_pr__res_xhigh_po_0p69 l=2.07\n"
        "XR2 t1 r1 b sky130_fd_pr__res_xhigh_po_0p69 l=2.07\n"
        "XD1 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2.07\n"
        "XD2 b b b sky130_fd_pr__res_xhigh_po_0p69 l=2.07\n"
        ".ends\n"
    )


def test_netlist_comes_from_the_parameters():
    assert resistor_devices(w=5.73, squares=1, segments=1) == [
        ("XR1", "sky130_fd_pr__res_xhigh_po_5p73", ("r0", "r1", "b"), None, 5.73),
        ("XD1", "sky130_fd_pr__res_xhigh_po_5p73", ("b", "b", "b"), None, 5.73),
        ("XD2", "sky130_fd_pr__res_xhigh_po_5p73", ("b", "b", "b"), None, 5.73)]


@pytest.mark.parametrize("parameters, rule", [
    (dict(w=0.345, squares=10), r"below 0\.35 um \(P\+ poly\.1a"),
    (dict(w=0.3, squares=10), r"P\+ poly\.1a"),
    (dict(w=0.355, squares=10), "model bin"),
    (dict(w=0.7, squares=10), "model bin"),
    (dict(w=5.735, squares=10), "model bin"),
    (dict(w=0.35, squares=0.505 / 0.35), r"below 0\.51 um \(P\+ poly\.1a"),
    (dict(w=0.35, squares=1.51), r"x\.1b"),
    (dict(w=0.3512, squares=10), r"x\.1b"),
])
def test_past_a_limit_names_the_rule(parameters, rule):
    with pytest.raises(ValueError, match=rule):
        resistor(segments=2, **parameters)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_at_a_limit_is_drawn(w):
    shortest = resistor(w=w, squares=0.51 / w, segments=1)
    assert _bodies(shortest.cell) == [(w, 0.51)] * 3
    assert set(resistor(w=w, squares=2, segments=12, taps=True).pins) == {"r0", "r1", "b"} | {
        f"t{index}" for index in range(1, 12)}


@pytest.mark.parametrize("parameters, message", [
    (dict(squares=10, segments=0), "segments = 0"),
    (dict(squares=10, segments=2.0), "segments = 2.0"),
    (dict(squares=10, segments="3"), "segments = '3'"),
    (dict(squares=10, segments=True), "segments = True"),
    (dict(squares="10"), "not a number of squares"),
    (dict(squares=None), "not a number of squares"),
    (dict(squares=math.nan), "not a number of squares"),
    (dict(squares=True), "not a number of squares"),
    (dict(squares=-4), r"below 0\.51 um"),
    (dict(squares=10, taps="yes"), "taps = 'yes'"),
    (dict(squares=10, taps=1), "taps = 1"),
])
def test_garbled_parameters(parameters, message):
    with pytest.raises(ValueError, match=message):
        resistor(w=0.35, **parameters)


def test_garbled_width():
    for w in ("0.35", None, math.inf):
        with pytest.raises(ValueError, match="not a length"):
            resistor(w=w, squares=10, segments=1)
