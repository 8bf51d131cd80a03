# Tracks over the rows

import pytest

from wintab import dense, layout
from wintab.layout import Pin


def test_every_net_gets_one_track_a_pitch_apart():
    print("placing three nets with pins far below their tracks")
    pins = [Pin("a", 1.0, -5.0), Pin("b", 2.0, -5.0), Pin("a", 3.0, -5.0), Pin("c", 4.0, -5.0)]
    tracks = dense.track_levels(pins, 0.0)
    assert sorted(tracks) == ["a", "b", "c"]
    levels = sorted(tracks.values())
    assert levels[0] == pytest.approx(0.0)
    assert all(high - low >= layout.TRACK_PITCH - 1e-9 for low, high in zip(levels, levels[1:]))


@pytest.mark.parametrize("gap, moved", [(dense.STUB_CLEARANCE, False), (dense.STUB_CLEARANCE - 0.01, True)])
def test_track_keeps_off_its_own_pin(gap, moved):
    print(f"pin {gap:.2f} um from the first level")
    tracks = dense.track_levels([Pin("a", 1.0, gap)], 0.0)
    assert (tracks["a"] != pytest.approx(0.0)) == moved
    assert abs(tracks["a"] - gap) >= dense.STUB_CLEARANCE - 1e-9


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_blocked_net_gives_its_level_to_the_next(order):
    print(f"nets in the order {order}, a with a pin on the first level")
    positions = {order[0]: 1.0, order[1]: 2.0}
    pins = [Pin("a", positions["a"], 0.0), Pin("b", positions["b"], 5.0)]
    tracks = dense.track_levels(pins, 0.0)
    assert tracks["b"] == pytest.approx(0.0)
    assert abs(tracks["a"]) >= dense.STUB_CLEARANCE


def test_track_may_pass_over_another_nets_pin():
    tracks = dense.track_levels([Pin("a", 1.0, layout.TRACK_PITCH), Pin("b", 2.0, -5.0)], 0.0)
    assert tracks["a"] == pytest.approx(0.0)
    assert tracks["b"] == pytest.approx(layout.TRACK_PITCH)


def test_stacked_pins_do_not_block_a_level():
    tracks = dense.track_levels([Pin("vss", 0.8, 0.0, "stack"), Pin("vss", 3.0, -4.0)], 0.0)
    assert tracks["vss"] == pytest.approx(0.0)


def test_garbled_pin_level_fails():
    with pytest.raises(TypeError):
        dense.track_levels([Pin("a", 1.0, "high")], 0.0)


def test_row_without_pins_fails():
    with pytest.raises(RuntimeError, match="no pins"):
        dense.draw_rows("empty", {}, [(None, [])], [])
