# Layout engine: devices, channels and trunks

import pytest

from wintab import floorplan, layout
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


def test_rise_pin_reaches_the_track_from_below():
    drawing = layout.Drawing("rise")
    router = layout.Router(drawing)
    router.channel(10.0, [layout.Pin("a", 1.0, 2.0, "rise"), layout.Pin("a", 4.0, 9.0)])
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


def test_gate_via_over_the_middle_finger():
    print("drawing a three-finger PMOS without a lead")
    drawing = layout.Drawing("lead")
    device = Mos("M1", "pmos", 3.0, 0.5, 3, "d", "g", "s", "vdd", lead=0)
    pins, _ = device.draw(drawing, 0.0, 0.0)
    strips = sorted(pin.x for pin in pins if pin.net in ("s", "d"))
    gate = [pin.x for pin in pins if pin.net == "g"]
    assert len(gate) == 1 and strips[1] < gate[0] < strips[2]
    assert device.width() == pytest.approx(Mos("M1", "pmos", 3.0, 0.5, 3, "d", "g", "s", "vdd").width() - 0.55)


@pytest.mark.parametrize("length, fails", [(0.43, True), (0.44, False)])
def test_gate_via_over_a_finger_needs_a_long_gate(length, fails):
    drawing = layout.Drawing("short")
    device = Mos("M1", "nmos", 2.0, length, 2, "d", "g", "s", "vss", lead=0)
    if fails:
        with pytest.raises(ValueError, match="L 0.44"):
            device.draw(drawing, 0.0, 0.0)
    else:
        device.draw(drawing, 0.0, 0.0)


def test_odd_lead_fails():
    with pytest.raises(ValueError, match="lead"):
        Mos("M1", "nmos", 2.0, 0.5, 2, "d", "g", "s", "vss", lead=0.3).draw(layout.Drawing("odd"), 0.0, 0.0)


@pytest.mark.parametrize("wanted", [4.9, 5.1])
def test_trunk_stays_out_of_a_keepout(wanted):
    drawing = layout.Drawing("keepout")
    router = layout.Router(drawing)
    router.keep_out(3.0, -5.0, 7.0, 20.0)
    for bottom in (0.0, 10.0):
        router.channel(bottom, [layout.Pin("a", wanted, bottom - 1.0)])
    trunks, _ = router.finish()
    print(f"pins at {wanted} um, trunk at {trunks['a']} um")
    assert trunks["a"] < 3.0 - layout.KEEPOUT_MARGIN or trunks["a"] > 7.0 + layout.KEEPOUT_MARGIN


def test_keepout_below_the_trunk_is_ignored():
    drawing = layout.Drawing("below")
    router = layout.Router(drawing)
    router.keep_out(3.0, -20.0, 7.0, -10.0)
    for bottom in (0.0, 10.0):
        router.channel(bottom, [layout.Pin("a", 5.0, bottom - 1.0)])
    trunks, _ = router.finish()
    assert trunks["a"] == pytest.approx(5.0)


def test_up_pin_is_a_lone_via3():
    drawing = layout.Drawing("up")
    router = layout.Router(drawing)
    router.channel(0.0, [layout.Pin("a", 1.0, -1.0), layout.Pin("a", 3.0, 0.0, "up")])
    router.finish()
    vias = drawing.shapes_of(drawing.cell, "Via3")
    assert len(vias) == 1 and vias[0].center().x == pytest.approx(3.0)
    assert not drawing.shapes_of(drawing.cell, "Metal4")


def test_short_stub_reaches_the_metal2_area():
    drawing = layout.Drawing("stub")
    router = layout.Router(drawing)
    _, tracks = router.channel(0.0, [layout.Pin("a", 1.0, 0.5)])
    router.finish()
    stubs = drawing.shapes_of(drawing.cell, "Metal2")
    assert tracks["a"] == pytest.approx(0.45)
    assert stubs[0].width() * stubs[0].height() >= 0.144


def test_segments_keep_the_ring_gap():
    parts = {name: Mos(name, "nmos", 1.0, 0.5, 1, "d", "g", "s", "vss", lead=0) for name in "abcd"}
    width = parts["a"].width()
    spans = floorplan.segment_spans(parts, [(None, ["a", "b"]), ("w", ["c"]), (None, ["d"])], gap=0.3)
    assert spans[0] == pytest.approx((floorplan.LEFT, floorplan.LEFT + 2 * width + 0.3))
    assert spans[1][0] - spans[0][1] == pytest.approx(floorplan.SEGMENT_GAP + 1.6)
    assert spans[2][0] - spans[1][1] == pytest.approx(0.6 + floorplan.SEGMENT_GAP)
    assert floorplan.rows([(None, ["a"]), [(None, ["b"]), ("w", ["c"])]]) == [
        (None, ["a"]), (None, ["b"]), ("w", ["c"])]


def test_capacitor_away_from_the_rows_fails():
    from wintab.devices import Mim
    parts = {"M1": Mos("M1", "nmos", 1.0, 0.5, 1, "d", "g", "vss", "vss", lead=0),
             "C1": Mim("C1", 5.0, 5.0, "d", "g")}
    with pytest.raises(RuntimeError, match="no vss track under the plane"):
        floorplan.draw_rows("far", parts, [(None, ["M1"])], ["d"], gap=0.3, inside=True,
                            capacitors={"C1": (20.0, 30.0)}, compact=True)
