import pytest

from batten_tiles.component import Component, grid
from batten_tiles.primitives.channel import STUB_PITCH, TRACK_PITCH, Channel, edge_pins
from batten_tiles.primitives.mirror import TRACK

HEIGHT = grid(5.0)


def block(name, pins, width=grid(10.0)):
    """A block of met1 with a met3 pin for each (net, x) at its top edge."""
    cell = Component(name, sorted({net for net, _ in pins}))
    cell.rect("met1", 0, 0, width, HEIGHT)
    for net, x in pins:
        cell.pin(net, "met3", x - TRACK // 2, HEIGHT - grid(0.8), x - TRACK // 2 + TRACK, HEIGHT)
    return cell


def routed(lower, upper=(), gap=grid(3.0)):
    cell = Component("top", ["a", "b", "c"])
    channel = Channel(cell)
    for row, blocks in (("lower", lower), ("upper", upper)):
        for index, item in enumerate(blocks):
            channel.add(row, item, {net: net for net in item.ports}, f"X{row}{index}", gap)
    return cell, channel.route()


def test_edge_pins_are_those_on_the_top_edge():
    cell = block("one", [("a", grid(1.0)), ("b", grid(3.0))])
    cell.ports.append("c")
    cell.pin("c", "met3", 0, 0, TRACK, grid(0.8))
    assert [(net, x) for net, x, _, _ in edge_pins(cell)] == [("a", grid(1.0)), ("b", grid(3.0))]


def test_nets_whose_spans_overlap_get_their_own_tracks():
    lower = block("low", [("a", grid(1.0)), ("b", grid(2.0)), ("a", grid(6.0)), ("b", grid(8.0))])
    _, tracks = routed([lower])
    assert abs(tracks["a"] - tracks["b"]) == TRACK_PITCH


def test_nets_apart_share_one_track_in_either_order():
    for first, second in (("a", "b"), ("b", "a")):
        lower = block(f"low_{first}", [(first, grid(1.0)), (first, grid(2.0)), (second, grid(6.0)),
                                       (second, grid(8.0))])
        _, tracks = routed([lower])
        assert tracks["a"] == tracks["b"]


def test_a_net_reaches_its_pins_in_both_rows():
    lower = block("low", [("a", grid(1.0)), ("b", grid(5.0))])
    upper = block("high", [("a", grid(4.0)), ("c", grid(7.0))])
    cell, tracks = routed([lower], [upper])
    assert set(tracks) == {"a", "b", "c"}
    # the lower row's stubs run on met4 and the upper row's on met2
    layers = {layer for layer in ("met2", "met4") if any(True for _ in cell.boxes(layer))}
    assert layers == {"met2", "met4"}


@pytest.mark.parametrize("apart, refused", [(STUB_PITCH, False), (STUB_PITCH - 1, True)])
def test_pins_closer_than_the_stub_pitch_are_refused(apart, refused):
    lower = block("close", [("a", grid(1.0)), ("b", grid(1.0) + apart)])
    if refused:
        with pytest.raises(ValueError, match="m4.2"):
            routed([lower])
    else:
        routed([lower])


def test_pins_of_one_net_may_stand_closer():
    lower = block("same", [("a", grid(1.0)), ("a", grid(1.0) + STUB_PITCH - 1)])
    routed([lower])
