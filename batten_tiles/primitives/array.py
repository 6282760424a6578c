"""Unit-array placer: a point-symmetric common-centroid order, placed with or without one ring of dummy
units."""

import re

DUMMY = "dummy"
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


def _check_groups(groups, rows):
    if not isinstance(groups, dict) or not groups:
        raise ValueError(f"groups = {groups!r} must be a non-empty mapping of group name to unit count")
    for name, count in groups.items():
        if not isinstance(name, str) or not NAME.match(name) or name == DUMMY:
            raise ValueError(f"group name {name!r} must be lower case letters, digits and _, and not {DUMMY!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"group {name}: unit count {count!r} must be a whole number, 1 or more")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ValueError(f"rows = {rows!r} must be a whole number, 1 or more")
    odd = sorted(name for name, count in groups.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"groups {', '.join(odd)} have odd unit counts; only one odd group can take the centre")
    if odd and rows % 2 == 0:
        raise ValueError(f"group {odd[0]} has an odd unit count ({groups[odd[0]]}) and an array of "
                         f"{rows} rows has no centre site")
    total = sum(groups.values())
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows")
    return total // rows, (odd[0] if odd else None)


def common_centroid(groups, rows):
    """Group name at every site, rows bottom to top. Each site and its mirror through the array
    centre hold one group, so every group's centroid is the centre. The order depends on the counts
    and names alone, not on the order in which groups are given."""
    columns, centre_group = _check_groups(groups, rows)
    order = [[None] * columns for _ in range(rows)]
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2

    # site pairs, innermost first
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                distance = (row - middle_row) ** 2 + (column - middle_column) ** 2
                pairs.append((distance, row, column, mirror))
    pairs.sort()

    if centre_group is not None:
        order[rows // 2][columns // 2] = centre_group

    # each pair goes to the group furthest behind an even spread over the pairs
    ranked = sorted(groups, key=lambda name: (-groups[name], name))
    wanted = {name: groups[name] // 2 for name in ranked}
    given = dict.fromkeys(ranked, 0)
    for index, (_, row, column, (mirror_row, mirror_column)) in enumerate(pairs):
        name = max(ranked, key=lambda name: (wanted[name] * (index + 1) / len(pairs) - given[name],
                                             -ranked.index(name)))
        given[name] += 1
        order[row][column] = order[mirror_row][mirror_column] = name
    return tuple(tuple(row) for row in order)


def with_dummies(order):
    """The order inside one ring of dummy sites."""
    width = len(order[0]) + 2
    edge = (DUMMY,) * width
    return (edge,) + tuple((DUMMY,) + tuple(row) + (DUMMY,) for row in order) + (edge,)


def place_units(component, unit, order, pitch, origin=(0, 0), dummies=True):
    """Places unit at every site of order and, with dummies, of its dummy ring, each reference carrying
    its group as a gds property. Returns {(row, column): (x, y, group)} over the placed sites, row 0 at
    the bottom, (x, y) the unit's origin."""
    pitch_x, pitch_y = pitch
    x0, y0 = origin
    component.arrays += 1
    sites = {}
    for row, names in enumerate(with_dummies(order) if dummies else order):
        for column, group in enumerate(names):
            x, y = x0 + column * pitch_x, y0 + row * pitch_y
            component.reference(unit, x, y, group)
            sites[row, column] = (x, y, group)
    return sites
