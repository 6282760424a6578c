import re

import pytest

from batten_tiles.por import schematic
from batten_tiles.por.sizing import with_choice

SIZES = with_choice((16.0, 16.0), 7, 38) | {"divider": {"top": 2, "bottom": 38}}
TEXT = schematic.schematic(SIZES)
LINES = [line.split() for line in TEXT.splitlines()[1:-1]]
BY_NAME = {fields[0]: fields[1:] for fields in LINES}


def test_ports_follow_the_port_table():
    assert TEXT.splitlines()[0] == ".subckt tile_por vdd vss rst rst_n"
    assert TEXT.splitlines()[-1] == ".ends"


def test_every_element_is_a_kit_device():
    kit = set(schematic.MODELS.values()) | {schematic.RESISTOR}
    for fields in LINES:
        assert fields[0].startswith("X"), fields
        model = [field for field in fields if "=" not in field][-1]
        assert model in kit, fields


def test_every_resistor_is_a_segment_with_its_body_on_vss():
    resistors = [fields for fields in LINES if schematic.RESISTOR in fields]
    assert resistors
    for fields in resistors:
        assert fields[3] == "vss" and fields[5] == "l=25", fields
    # 4 x 4 pair, 7 x 2 PTAT, 2 + 38 divider
    assert len(resistors) == 16 + 14 + 40


def test_reference_pair_and_mirror():
    assert BY_NAME["XPAIR1"][:4] == ["pair_gate", "pair_gate", "vdd", "vdd"]
    outputs = [name for name in BY_NAME if re.fullmatch(r"XPAIR2_\d+", name)]
    assert len(outputs) == 8
    for name in outputs:
        assert BY_NAME[name][:4] == ["reference", "pair_gate", "pair_source", "vdd"]
    assert BY_NAME["XMIRROR_A1"][:2] == ["mirror", "mirror"] and BY_NAME["XMIRROR_A2"][2] == "vss"
    assert BY_NAME["XMIRROR_B1"][:2] == ["pair_gate", "mirror"]


def test_divider_taps_and_the_comparator():
    assert BY_NAME["XDIODE"][:3] == ["top", "top", "vdd"]
    assert BY_NAME["XRTOP1_1"][0] == "top" and BY_NAME["XRTOP1_2"][1] == "tap"
    assert BY_NAME["XRBOTTOM1_1"][0] == "tap" and BY_NAME["XRBOTTOM1_38"][1] == "vss"
    assert BY_NAME["XINPUT_P"][:3] == ["load", "input", "tail"]
    assert BY_NAME["XINPUT_M"][:3] == ["stage", "reference", "tail"]
    # the tap while below, the top once above
    assert BY_NAME["XSELECT_TAP_N"][:3] == ["tap", "above_n", "input"]
    assert BY_NAME["XSELECT_TOP_N"][:3] == ["top", "above", "input"]


def test_rst_is_the_nand_of_above_and_ready():
    assert BY_NAME["XRELEASE_NA"][:3] == ["release_n", "above", "release_x"]
    assert BY_NAME["XRELEASE_NB"][:3] == ["release_x", "ready", "vss"]
    assert BY_NAME["XRST_NN"][:2] == ["rst_n", "release_n"]
    assert BY_NAME["XRSTN"][:2] == ["rst", "rst_n"]


@pytest.mark.parametrize("text", ["", "[pair\n", "[pair]\nw = 16\nl = 16\n",
                                  "[pair]\nw = 16\nl = 16\nunits = 8.5\n", "[pair]\nw = -1\nl = 16\nunits = 8\n"])
def test_garbled_sizes_are_refused(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        schematic.load_sizes(path)
