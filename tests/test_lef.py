import re
from collections import Counter

import klayout.db as db
import pytest

from batten_tiles.component import microns
from batten_tiles.mdac.layout import PORTS, segment, tap_mdac_cell
from batten_tiles.mdac.logic import bit_slice_cell, sign_cell
from batten_tiles.mdac.schematic import load_sizes
from batten_tiles.views.lef import LefError, abstract, main

SIZES = load_sizes()
CELL = tap_mdac_cell(SIZES)

# metal of each handed-over pin, GDS layer numbers and the kit's LEF names
HANDED_OVER = {port: "met3" for port in PORTS} | {"s": "met2", "iw1": "met4", "iw2": "met4"}
GDS_METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "tap_mdac.gds"
    CELL.write_gds(path)
    return path


@pytest.fixture(scope="module")
def lef(gds):
    return abstract(gds)


@pytest.fixture(scope="module")
def read_back(lef, tmp_path_factory):
    """The abstract as KLayout's own LEF reader sees it: {(layer, purpose): region}, pins by port."""
    path = tmp_path_factory.mktemp("read_back") / "tap_mdac.lef"
    path.write_text(lef)
    options = db.LoadLayoutOptions()
    options.lefdef_config.produce_lef_pins = True
    options.lefdef_config.produce_obstructions = True
    options.lefdef_config.pin_property_name = 1
    layout = db.Layout()
    layout.read(str(path), options)
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if name.endswith((".PIN", ".OBS")):
            layer, purpose = name.split(".")
            for shape in top.shapes(index).each():
                key = (layer, purpose, shape.property(1) if purpose == "PIN" else None)
                shapes.setdefault(key, db.Region()).insert(shape.polygon)
    return shapes


def edit(gds, tmp_path, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    path = tmp_path / "tap_mdac.gds"
    layout.write(str(path))
    return path


def remove_labels(layout, top, metal, port):
    labels = top.shapes(layout.find_layer(GDS_METALS[metal], 5))
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == port]:
        labels.erase(shape)


def pin(text, name):
    body = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.M | re.S)[1]
    layers = re.findall(r"LAYER (\S+) ;", body)
    rects = [tuple(map(float, found.split())) for found in re.findall(r"RECT ([^;]+);", body)]
    return body, layers, rects


def size(text):
    return tuple(map(float, re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups()))


# second reading: the GDS pin shapes under each label, against the LEF as KLayout reads it
def test_pins_equal_the_labelled_gds_pin_shapes(gds, read_back):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for port, metal in HANDED_OVER.items():
        number = GDS_METALS[metal]
        points = [shape.text.trans.disp for shape in top.shapes(layout.find_layer(number, 5)).each()
                  if shape.is_text() and shape.text_string == port]
        drawn = db.Region(top.shapes(layout.find_layer(number, 16)))
        expected = db.Region([polygon for polygon in drawn.each() if any(polygon.inside(point) for point in points)])
        assert not expected.is_empty(), port
        assert (read_back[(metal, "PIN", port)] ^ expected).is_empty(), port
    assert {port for _, purpose, port in read_back if purpose == "PIN"} == set(PORTS)
    assert sum(1 for _, purpose, _ in read_back if purpose == "PIN") == len(PORTS)


def test_pin_and_obs_cover_every_metal_exactly(gds, read_back):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for name, number in GDS_METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 20))).merged()
        pins = db.Region()
        for (layer, purpose, _), region in read_back.items():
            if layer == name and purpose == "PIN":
                pins += region
        obstruction = read_back.get((name, "OBS", None), db.Region())
        assert not drawn.is_empty(), name
        assert ((pins + obstruction) ^ drawn).is_empty(), name
        assert (pins & obstruction).is_empty(), name


# hand calculation: the vss rail lies one 1.0 um row gap over the taller segment, vdd 0.3 um over
# the seventh of the 0.38 um bit tracks at a 0.68 um pitch that start 0.3 um over vss
def test_rails_and_size_by_hand(lef):
    segments = [segment(index, SIZES["unit"]).bbox() for index in (1, 2)]
    widths = [microns(x1 - x0) for x0, _, x1, _ in segments]
    height = max(microns(y1 - y0) for _, y0, _, y1 in segments)
    width = widths[0] + 2.0 + widths[1]
    vss = height + 1.0
    vdd = vss + 1.0 + 0.3 + 6 * 0.68 + 0.38 + 0.3
    for port, bottom in (("vss", vss), ("vdd", vdd)):
        _, layers, rects = pin(lef, port)
        assert layers == ["met3"]
        assert rects == [pytest.approx((0.0, bottom, width, bottom + 1.0), abs=5e-4)]
    assert size(lef)[0] == pytest.approx(width, abs=5e-4)
    assert (width, vss, vdd) == pytest.approx((179.27, 31.33, 37.39), abs=5e-4)


# hand calculation: each bit's pad is its slice's own pin, the slices 2.5 um right of the sign
# inverter, which stands 1.5 um in from the left edge, and the logic row 1.0 um over the vdd rail
def test_bit_pads_by_hand(lef):
    logic = SIZES["logic"]
    (_, (x0, y0, x1, y1)), = bit_slice_cell(logic).pins["x"]
    first = 1.5 + microns(sign_cell(logic).bbox()[2]) + 2.5
    pitch = microns(bit_slice_cell(logic).bbox()[2])
    row = pin(lef, "vdd")[2][0][3] + 1.0
    for bit in range(7):
        _, layers, rects = pin(lef, f"x{bit}")
        left = first + bit * pitch
        assert layers == ["met3"]
        box = (left + microns(x0), row + microns(y0), left + microns(x1), row + microns(y1))
        assert rects == [pytest.approx(box, abs=5e-4)]


def test_ip_and_im_are_the_top_rails(lef):
    width, height = size(lef)
    _, layers, ip = pin(lef, "ip")
    _, _, im = pin(lef, "im")
    assert layers == ["met3"]
    assert im == [pytest.approx((0.0, height - 1.0, width, height), abs=5e-4)]
    assert ip == [pytest.approx((0.0, height - 2.4, width, height - 1.4), abs=5e-4)]


def test_iw1_is_both_met4_trunk_tops(lef):
    _, layers, rects = pin(lef, "iw1")
    assert layers == ["met4"]
    assert rects == [(2.36, 20.105, 2.74, 21.105), (70.67, 20.105, 71.05, 21.105)]


def test_size_is_the_boundary(lef):
    (x0, y0, x1, y1), = CELL.boxes("boundary")
    assert "  ORIGIN 0.000 0.000 ;" in lef.splitlines()
    assert size(lef) == (microns(x1 - x0), microns(y1 - y0))


def test_every_port_once_with_direction_and_use(lef):
    assert Counter(re.findall(r"^  PIN (\S+)$", lef, re.M)) == Counter(PORTS)
    expected = {port: ("INPUT", "SIGNAL") for port in PORTS}
    expected |= {"ip": ("OUTPUT", "SIGNAL"), "im": ("OUTPUT", "SIGNAL"),
                 "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
    for port, (direction, use) in expected.items():
        body, _, _ = pin(lef, port)
        assert f"DIRECTION {direction} ;" in body and f"USE {use} ;" in body


def test_same_gds_same_text(gds, lef):
    assert abstract(gds) == lef


# the highest labelled metal is the pin, whichever way round the lower and the higher are drawn
def test_iw1_without_its_met4_labels_drops_to_met2(gds, tmp_path):
    text = abstract(edit(gds, tmp_path, lambda layout, top: remove_labels(layout, top, "met4", "iw1")))
    _, layers, rects = pin(text, "iw1")
    assert layers == ["met2"]
    assert rects == [(4.12, 24.395, 4.44, 24.655)]
    met4 = text.split("  OBS")[1].split("LAYER met4 ;")[1]
    covering = [tuple(map(float, found.split())) for found in re.findall(r"RECT ([^;]+);", met4)]
    assert any(x0 <= 2.36 and y0 <= 20.105 and x1 >= 2.74 and y1 >= 21.105 for x0, y0, x1, y1 in covering)


def test_s_with_a_met3_label_rises_to_met3(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(70, 16)).insert(db.Box(0, 46740, 380, 47120))
        top.shapes(layout.layer(70, 5)).insert(db.Text("s", 190, 46930))

    _, layers, rects = pin(abstract(edit(gds, tmp_path, change)), "s")
    assert layers == ["met3"]
    assert rects == [(0.0, 46.74, 0.38, 47.12)]


def test_a_shape_one_grid_step_past_the_boundary_fails(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(68, 20)).insert(db.Box(10000, 57255 - 500, 10500, 57255 + 5))

    with pytest.raises(LefError, match="outside the boundary"):
        abstract(edit(gds, tmp_path, change))


def test_a_shape_on_the_boundary_passes(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(68, 20)).insert(db.Box(10000, 57255 - 500, 10500, 57255))

    assert size(abstract(edit(gds, tmp_path, change))) == (179.27, 57.255)


def test_without_a_boundary_the_size_is_the_cell(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(235, 4)).clear()
        top.shapes(layout.layer(68, 20)).insert(db.Box(10000, 57255 - 500, 10500, 60000))

    assert size(abstract(edit(gds, tmp_path, change))) == (179.27, 60.0)


def test_a_port_without_its_label_fails(gds, tmp_path):
    path = edit(gds, tmp_path, lambda layout, top: remove_labels(layout, top, "met3", "x3"))
    with pytest.raises(LefError, match=r"port x3 has no label"):
        abstract(path)


def test_a_label_on_no_pin_shape_fails(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.find_layer(69, 16)).clear()

    with pytest.raises(LefError, match=r"met2 label of port s at \(0.190, 46.930\) is on no pin shape"):
        abstract(edit(gds, tmp_path, change))


def test_a_label_naming_no_port_fails(gds, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(70, 5)).insert(db.Text("x7", 190, 31830))

    with pytest.raises(LefError, match="labels x7 name no port"):
        abstract(edit(gds, tmp_path, change))


def test_another_top_cell_fails(gds, tmp_path):
    def change(layout, top):
        top.name = "tap_mdac_top"

    with pytest.raises(LefError, match="top cell is tap_mdac_top, not tap_mdac"):
        abstract(edit(gds, tmp_path, change))


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "tap_mdac.gds"
    path.write_text("MACRO tap_mdac\n")
    with pytest.raises(LefError, match="not a GDS"):
        abstract(path)


def test_a_missing_file_fails_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "lef" / "tap_mdac.lef"
    assert main([str(tmp_path / "tap_mdac.gds"), str(output)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not output.exists()


def test_the_command_writes_the_abstract(gds, lef, tmp_path):
    output = tmp_path / "lef" / "tap_mdac.lef"
    assert main([str(gds), str(output)]) == 0
    assert output.read_text() == lef
