# rppd string pitch against the kit's block rules

import klayout.db as db
import pytest

from simulation import ROOT
from test_mimcap import run_drc
from wintab import layout, tech
from wintab.devices import Resistor

BUILD = ROOT / "build" / "resistor_pitch"
BLOCKS = {"EXTBlock": ((111, 0), "EXTB.b"), "SalBlock": ((28, 0), "Sal.b"), "pSD": ((14, 0), "pSD.b")}
STRINGS = [(0.5, 3), (0.88, 3), (0.885, 3), (1.0, 3), (1.0, 4), (2.0, 2)]


def draw(width, segments, name="string"):
    drawing = layout.Drawing(name)
    resistor = Resistor("R", segments, width, 4.0, "a", "b")
    resistor.draw(drawing, 0.0, 0.0)
    return drawing, resistor


def region(drawing, number):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*number)))


def space_errors(drawing, number, rule, extra=0):
    """Edge pairs of the layer closer than the rule (plus extra nm), after merging."""
    limit = round(tech.RULES[rule] / drawing.layout.dbu) + extra
    return region(drawing, number).merged().space_check(limit).count()


def test_space_check_sees_a_narrow_gap():
    print("checking the space check on two blocks 0.3 um apart")
    drawing = layout.Drawing("gap")
    number = BLOCKS["SalBlock"][0]
    shapes = drawing.cell.shapes(drawing.layout.layer(*number))
    shapes.insert(db.DBox(0, 0, 1, 4))
    shapes.insert(db.DBox(1.3, 0, 2.3, 4))
    assert space_errors(drawing, number, "Sal.b") == 1
    assert space_errors(drawing, number, "EXTB.b") == 1
    shapes.insert(db.DBox(3.0, 0, 4.0, 4))
    assert space_errors(drawing, number, "Sal.b") == 1


@pytest.mark.parametrize("width, segments", STRINGS)
def test_blocks_keep_their_spacing(width, segments):
    print(f"drawing {segments} segments {width} um wide")
    drawing, _ = draw(width, segments)
    for name, (number, rule) in BLOCKS.items():
        pieces = region(drawing, number).merged().count()
        errors = space_errors(drawing, number, rule)
        print(f"  {name}: {pieces} pieces, {errors} closer than {tech.RULES[rule]} um ({rule})")
        assert pieces == segments
        assert errors == 0, rule


@pytest.mark.parametrize("width, pitch", [(0.5, 1.7), (0.88, 1.7), (0.885, 1.705), (1.0, 1.82), (2.0, 2.82)])
def test_pitch_follows_the_width(width, pitch):
    assert Resistor("R", 3, width, 4.0, "a", "b").pitch() == pytest.approx(pitch)


@pytest.mark.parametrize("width", [0.88, 0.885])
def test_salblock_space_sits_on_the_rule(width):
    print(f"SalBlock of a {width} um string is exactly Sal.b apart")
    drawing, _ = draw(width, 3)
    number = BLOCKS["SalBlock"][0]
    assert space_errors(drawing, number, "Sal.b") == 0
    assert space_errors(drawing, number, "Sal.b", extra=1) > 0


@pytest.mark.parametrize("width, segments", STRINGS)
def test_width_covers_the_drawing(width, segments):
    drawing, resistor = draw(width, segments)
    right = drawing.bbox().right
    print(f"  drawn to {right:.3f} um, width {resistor.width():.3f} um")
    assert right <= resistor.width() + 1e-9


@pytest.mark.parametrize("width, segments", [(0.5, 3), (0.5, 7), (0.5, 18), (1.0, 1)])
def test_drawn_strings_keep_their_width(width, segments):
    print("strings of the existing cells keep the 1.7 um pitch")
    _, resistor = draw(width, segments)
    assert resistor.width() == pytest.approx(segments * 1.7 + 0.2)


@pytest.mark.slow
def test_strings_are_drc_clean():
    drawing = layout.Drawing("strings")
    x = 0.0
    for width, segments in STRINGS:
        resistor = Resistor("R", segments, width, 4.0, "a", "b")
        pins, _ = resistor.draw(drawing, x, 0.0)
        x = tech.snap(x + resistor.width() + layout.DEVICE_GAP)

        # Cover each pin's via with Metal2, as the router does
        for pin in pins:
            drawing.box("Metal2", pin.x - 0.145, pin.y - 0.26, pin.x + 0.145, pin.y + 0.26)
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / "strings.gds"
    drawing.write(str(gds))
    counts = run_drc(gds, "strings", BUILD / "drc")
    print("DRC violations:", counts or "none")
    assert not {rule: count for rule, count in counts.items() if rule in ("EXTB.b", "Sal.b", "pSD.b")}
    assert counts == {}

