from fractions import Fraction

import gdstk
import pytest

from batten_tiles.component import GROUP_PROPERTY
from batten_tiles.primitives.array import DUMMY, common_centroid, with_dummies
from batten_tiles.primitives.mirror import current_mirror

SEGMENT_1 = {"ref": 8, "b0": 1, "b1": 2, "b2": 4}
SEGMENT_2 = {"ref": 2, "b3": 2, "b4": 4, "b5": 8, "b6": 16}


def centre_of(order, group):
    sites = [(row, column) for row, names in enumerate(order) for column, name in enumerate(names) if name == group]
    return Fraction(sum(row for row, _ in sites), len(sites)), Fraction(sum(column for _, column in sites), len(sites))


@pytest.mark.parametrize("groups, rows", [
    (SEGMENT_1, 3),
    (SEGMENT_2, 4),
    ({"a": 2, "b": 2}, 2),
    ({"a": 6, "b": 2, "c": 4}, 3),
    ({"a": 24, "b": 1, "c": 10, "d": 14}, 7),
    ({"a": 2, "b": 2, "c": 2, "d": 2}, 1),
])
def test_every_centroid_is_the_array_centre(groups, rows):
    order = common_centroid(groups, rows)
    columns = sum(groups.values()) // rows
    assert len(order) == rows and all(len(row) == columns for row in order)
    for group, count in groups.items():
        assert sum(row.count(group) for row in order) == count
        assert centre_of(order, group) == (Fraction(rows - 1, 2), Fraction(columns - 1, 2))


def test_odd_group_takes_the_centre():
    order = common_centroid(SEGMENT_1, 3)
    assert order[1][2] == "b0"


def test_a_one_site_shift_moves_the_centroid():
    order = [list(row) for row in common_centroid({"a": 2, "b": 2}, 2)]
    order[0] = order[0][::-1]
    assert centre_of(order, "a") != centre_of(order, "b")


@pytest.mark.parametrize("groups, rows", [(SEGMENT_2, 4), ({"a": 2, "b": 6}, 2), ({"a": 4, "bb": 12, "c": 8}, 4)])
def test_the_order_of_the_groups_given_does_not_matter(groups, rows):
    backwards = dict(reversed(list(groups.items())))
    assert list(backwards) != list(groups)
    assert common_centroid(backwards, rows) == common_centroid(groups, rows)


@pytest.mark.parametrize("groups, rows", [
    (SEGMENT_2 | {"b6": 15, "b3": 3}, 4),
    (SEGMENT_2 | {"b6": 15}, 4),
    ({"a": 3, "b": 3}, 3),
    ({"a": 5, "b": 1}, 2),
])
def test_odd_groups_without_a_centre_are_refused(groups, rows):
    odd = [name for name, count in groups.items() if count % 2]
    with pytest.raises(ValueError, match="odd") as error:
        common_centroid(groups, rows)
    assert all(name in str(error.value) for name in odd)


def test_the_msb_cut_to_fifteen_units_names_bit_six():
    with pytest.raises(ValueError, match=r"group b6 has an odd unit count \(15\).*no centre site"):
        common_centroid(SEGMENT_2 | {"b6": 15}, 4)


@pytest.mark.parametrize("groups, rows", [
    ({}, 1),
    (None, 1),
    ([("a", 2), ("b", 2)], 2),
    ({"a": -2, "b": 2}, 2),
    ({"a": 0, "b": 2}, 1),
    ({"a": 2.0, "b": 2}, 2),
    ({"a": "2", "b": 2}, 2),
    ({"a": True, "b": 1}, 1),
    ({"A": 2}, 1),
    ({"a b": 2}, 1),
    ({"": 2}, 1),
    ({DUMMY: 2}, 1),
    ({"a": 2, "b": 2}, 0),
    ({"a": 2, "b": 2}, "2"),
    ({"a": 2, "b": 4}, 4),
])
def test_empty_negative_or_garbled_groups_fail(groups, rows):
    with pytest.raises(ValueError):
        common_centroid(groups, rows)


def test_dummy_ring():
    ringed = with_dummies((("a", "b"), ("b", "a")))
    assert ringed[0] == ringed[-1] == (DUMMY,) * 4
    assert [row[0] for row in ringed] == [row[-1] for row in ringed] == [DUMMY] * 4
    assert ringed[1][1:3] == ("a", "b")


def test_placed_units_carry_their_group(tmp_path):
    mirror = current_mirror(reference=2, outputs={"b3": 2, "b4": 4, "b5": 8, "b6": 16}, rows=4)
    mirror.write_gds(tmp_path / "array.gds")
    top = gdstk.read_gds(str(tmp_path / "array.gds")).top_level()[0]
    groups = {}
    sites = []
    for reference in top.references:
        group = reference.get_gds_property(GROUP_PROPERTY)
        if group is not None:
            group = group.rstrip("\x00")  # gds pads strings to an even length
            groups[group] = groups.get(group, 0) + 1
            sites.append(tuple(reference.origin))
    assert groups == {"ref": 2, "b3": 2, "b4": 4, "b5": 8, "b6": 16, DUMMY: 6 * 10 - 32}
    assert len(set(sites)) == len(sites)


def test_placed_units_without_dummies(tmp_path):
    mirror = current_mirror(reference=2, outputs={"b3": 2, "b4": 4, "b5": 8, "b6": 16}, rows=4, dummies=False)
    mirror.write_gds(tmp_path / "array.gds")
    top = gdstk.read_gds(str(tmp_path / "array.gds")).top_level()[0]
    groups = {}
    for reference in top.references:
        group = reference.get_gds_property(GROUP_PROPERTY)
        if group is not None:
            group = group.rstrip("\x00")
            groups[group] = groups.get(group, 0) + 1
    assert groups == {"ref": 2, "b3": 2, "b4": 4, "b5": 8, "b6": 16}
