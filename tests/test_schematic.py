import re

import pytest

from batten_tiles.mdac import schematic

TEXT = schematic.schematic(schematic.load_sizes())


def subcircuits(text):
    found = {}
    for block in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends$", text, re.M | re.S):
        name, ports, body = block
        found[name] = (ports.split(), [line for line in body.splitlines() if line and not line.startswith("*")])
    return found


def test_ports_follow_the_port_table():
    ports, _ = subcircuits(TEXT)["tap_mdac"]
    assert ports == ["x0", "x1", "x2", "x3", "x4", "x5", "x6", "s", "iw1", "iw2", "ip", "im", "vdd", "vss"]


def test_every_element_is_a_kit_device_or_a_subcircuit():
    found = subcircuits(TEXT)
    kit = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
    for name, (_, lines) in found.items():
        for line in lines:
            assert line[0].upper() == "X", f"{name}: {line}"
            assert line.split()[-3 if "=" in line else -1] in kit | set(found), f"{name}: {line}"


def test_segments_steering_and_bias():
    _, lines = subcircuits(TEXT)["tap_mdac"]
    by_name = {line.split()[0]: line.split()[1:] for line in lines}
    assert by_name["XSEG1"] == ["iw1", "t0", "t1", "t2", "vss", "tap_mdac_segment1"]
    assert by_name["XSEG2"] == ["iw2", "t3", "t4", "t5", "t6", "vss", "tap_mdac_segment2"]
    found = subcircuits(TEXT)
    for index in (1, 2):
        _, lines = found[f"tap_mdac_segment{index}"]
        shift = [line.split()[1:5] for line in lines if line.startswith("XSHIFT")]
        assert shift == [["g", "vss", "iw", "iw"]]
        mirror = [line.split()[1:3] for line in lines if line.startswith("XMIRROR")]
        assert mirror == [["g", "iw"]]
    for bit in range(7):
        assert by_name[f"XPAIR{bit}"][:6] == ["ip", "im", f"gp{bit}", f"gm{bit}", f"t{bit}", "vss"]
        assert by_name[f"XBIT{bit}"][:5] == [f"x{bit}", "s", "sn", f"gp{bit}", f"gm{bit}"]


def test_unit_counts_of_the_segments():
    found = subcircuits(TEXT)
    mirrors = [name for name in found if name.startswith("mirror_")]
    counts = {}
    for name in mirrors:
        for line in found[name][1]:
            if line.startswith("XU"):
                counts[line.split()[1]] = counts.get(line.split()[1], 0) + 1
    assert counts == {"ref": 10, "b0": 1, "b1": 2, "b2": 4, "b3": 2, "b4": 4, "b5": 8, "b6": 16}


@pytest.mark.parametrize("text", ["", "[unit\n", "[unit]\nw = 2\nl = 8\n"])
def test_garbled_sizes_fail(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        schematic.load_sizes(path)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        schematic.load_sizes(tmp_path / "absent.toml")
