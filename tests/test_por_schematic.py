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


def test_every_resistor_is_a_bar_with_its_body_on_vss():
    resistors = {fields[0]: fields[1:] for fields in LINES if schematic.RESISTOR in fields}
    for fields in resistors.values():
        assert fields[2] == "vss", fields
    # four branches of 4 x 25 um, each one bar of 100 um, turned alternately so that they join on vdd and
    # pair_source; two PTAT branches of 7 x 25 um; the divider's 2 x 25 um as one bar and its 38 x 25 um as
    # eight bars of 118.75 um, the fewest that keep each bar at 175 um or less; 10 x 25 um of reservoir as two
    assert [resistors[f"XRPAIR{index}"][:2] for index in range(1, 5)] == [["vdd", "pair_source"],
                                                                          ["pair_source", "vdd"]] * 2
    assert {name: fields[-1] for name, fields in resistors.items()} == (
        {f"XRPAIR{index}": "l=100" for index in range(1, 5)} | {"XRPTAT1": "l=175", "XRPTAT2": "l=175"}
        | {"XRTOP1": "l=50"} | {f"XRBOTTOM{index}": "l=118.75" for index in range(1, 9)}
        | {"XRRESERVOIR1": "l=125", "XRRESERVOIR2": "l=125"})


def test_reference_pair_and_mirror():
    assert BY_NAME["XPAIR1"][:4] == ["pair_gate", "pair_gate", "vdd", "vdd"]
    outputs = [name for name in BY_NAME if re.fullmatch(r"XPAIR2_\d+", name)]
    assert len(outputs) == 8
    for name in outputs:
        assert BY_NAME[name][:4] == ["reference", "pair_gate", "pair_source", "vdd"]
    for branch in (1, 2):
        assert BY_NAME[f"XMIRROR_A{branch}_1"][:3] == ["mirror", "mirror", f"mirror_a{branch}_1"]
        assert BY_NAME[f"XMIRROR_A{branch}_2"][:3] == [f"mirror_a{branch}_1", "mirror", "vss"]
        assert BY_NAME[f"XMIRROR_B{branch}_1"][:2] == ["pair_gate", "mirror"]


def test_divider_taps_and_the_comparator():
    assert BY_NAME["XDIODE"][:3] == ["top", "top", "vdd"]
    assert BY_NAME["XRTOP1"][:2] == ["top", "tap"]
    assert BY_NAME["XRBOTTOM1"][0] == "tap" and BY_NAME["XRBOTTOM8"][1] == "vss"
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
