# Layout engine: devices, channels and trunks

import pytest

from wintab import layout
from wintab.devices import Mos, Resistor


def test_strips_alternate_source_and_drain():
    print("drawing a four-finger NMOS")
    drawing = layout.Drawing("strips")
    device = Mos("M1", "nmos", 4.0, 0.5, 4, "d", "g", "s", "vss")
    pins, top = device.draw(drawing, 0.0, 0.0)
    nets = [pin.net for pin in sorted(pins, key=lambda item: item.x)]
    assert nets == ["g", "s", "d", "s", "d", "s"]
    assert top == pytest.approx(1.0 + 0.44)


def test_string_nodes_and_ends():
    resistor = Resistor("RS", 3, 0.5, 4.0, "a", "b")
    assert resistor.nodes() == ["a", "rs_1", "rs_2", "b"]
    assert resistor.spice().count("rppd") == 3


def test_one_track_per_net():
    drawing = layout.Drawing("tracks")
    router = layout.Router(drawing)
    pins = [layout.Pin("a", 1.0, 0.0), layout.Pin("b", 2.0, 0.0), layout.Pin("a", 3.0, 0.0)]
    top, tracks = router.channel(1.0, pins)
    assert sorted(tracks) == ["a", "b"]
    assert tracks["b"] - tracks["a"] == pytest.approx(layout.TRACK_PITCH)
    assert top == pytest.approx(1.0 + 2 * layout.CHANNEL_MARGIN + layout.TRACK_PITCH)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_trunks_that_overlap_keep_apart(order):
    drawing = layout.Drawing("trunks")
    router = layout.Router(drawing)
    for bottom in (0.0, 10.0):
        router.channel(bottom, [layout.Pin(net, 5.0, bottom - 1.0) for net in order])
    trunks, _ = router.finish()
    assert abs(trunks["a"] - trunks["b"]) >= layout.TRUNK_PITCH


def test_unknown_pin_kind_fails():
    drawing = layout.Drawing("kind")
    router = layout.Router(drawing)
    router.channel(0.0, [layout.Pin("a", 1.0, -1.0, "sideways"), layout.Pin("a", 3.0, -1.0)])
    with pytest.raises(ValueError, match="sideways"):
        router.finish()


def test_track_without_pins_fails():
    drawing = layout.Drawing("empty")
    router = layout.Router(drawing)
    router.channel(0.0, [], extra=["a"])
    router.channel(5.0, [], extra=["a"])
    with pytest.raises(RuntimeError, match="no pins"):
        router.finish()


def test_up_pin_reaches_the_track_from_below():
    drawing = layout.Drawing("up")
    router = layout.Router(drawing)
    router.channel(10.0, [layout.Pin("a", 1.0, 2.0, "up"), layout.Pin("a", 4.0, 9.0)])
    router.finish()
    stubs = [box for box in drawing.shapes_of(drawing.cell, "Metal4") if box.left < 1.0 < box.right]
    track = 10.0 + layout.CHANNEL_MARGIN
    assert len(stubs) == 1
    assert stubs[0].bottom == pytest.approx(2.0) and stubs[0].top >= track + layout.VIA / 2


@pytest.mark.parametrize("side", [-1, 1])
def test_trunk_keeps_off_a_blockage(side):
    drawing = layout.Drawing("blocked")
    router = layout.Router(drawing)
    router.blocked.append((5.0 + side * 0.1, -5.0, 20.0))
    for bottom in (0.0, 10.0):
        router.channel(bottom, [layout.Pin("a", 5.0, bottom - 1.0)])
    trunks, _ = router.finish()
    print(f"trunk at {trunks['a']} beside a blockage at {5.0 + side * 0.1}")
    assert abs(trunks["a"] - (5.0 + side * 0.1)) >= layout.TRUNK_PITCH
