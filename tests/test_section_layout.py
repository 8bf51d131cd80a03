# The section's drawn floor plan, read back from its GDS

import os

import klayout.db as db
import pytest

from wintab.blocks import biquad

GDS = os.path.join(os.path.dirname(__file__), "..", "build", "gds", "biquad.gds")


@pytest.fixture(scope="module")
def section():
    if not os.path.isfile(GDS):
        pytest.fail(f"{GDS} is missing; run make views first")
    layout = db.Layout()
    layout.read(GDS)
    top = layout.cell("biquad")
    assert top is not None, "the GDS holds no cell biquad"
    boxes = {}
    for instance in top.each_inst():
        name = instance.property(61)
        assert name, "an instance of the section has no name"
        boxes[name] = (instance.cell.name, instance.dbbox())
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype, shape.dtext.x, shape.dtext.y)
    return layout, top, boxes, labels


def axis_of(boxes):
    """The axis between the halves, from the mirrored bank pair nearest it."""
    upper, lower = boxes["XR3p"][1], boxes["XR3n"][1]
    return (upper.bottom + lower.top) / 2


def test_every_cell_of_the_schematic_is_placed(section):
    _, _, boxes, _ = section
    expected = {line.split()[0]: line.split()[-1] for line in biquad.Biquad().instances()}
    for name, cell in expected.items():
        assert name in boxes, f"{name} is not placed"
        assert boxes[name][0] == cell
    for lead in ("RL1p", "RL1n", "RL2p", "RL2n"):
        assert lead in boxes


def test_no_two_cells_overlap(section):
    _, _, boxes, _ = section
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            overlap = boxes[first][1] & boxes[second][1]
            assert overlap.empty() or overlap.area() < 1e-6, f"{first} overlaps {second}"


def test_the_halves_mirror_about_the_axis(section):
    _, _, boxes, _ = section
    axis = axis_of(boxes)
    for name in ("XR1", "XRQ", "XR3", "XR2", "RL1", "RL2"):
        upper, lower = boxes[f"{name}p"][1], boxes[f"{name}n"][1]
        assert upper.left == pytest.approx(lower.left, abs=0.005)
        assert upper.bottom - axis == pytest.approx(axis - lower.top, abs=0.005)

    # The op-amps' input tracks straddle the axis, the arrays are centred on it
    for array in ("XC1", "XC2"):
        box = boxes[array][1]
        assert (box.bottom + box.top) / 2 == pytest.approx(axis, abs=0.005)


def test_the_decoder_and_bias_stand_at_the_input_end(section):
    _, _, boxes, _ = section
    banks = min(box.left for name, (_, box) in boxes.items() if name.startswith("XR"))
    for name in ("Xdec", "Xbias"):
        assert boxes[name][1].right < banks


def test_every_port_is_labelled_at_its_edge(section):
    _, top, _, labels = section
    box = top.dbbox()
    for port in biquad.PORTS:
        assert port in labels, f"port {port} has no label"
        layer, datatype, x, _ = labels[port]
        assert (layer, datatype) in ((10, 2), (30, 2)), f"port {port} is not on Metal2 or Metal3"
        if port in ("inp", "inn", "b0", "b1", "b2", "vcm"):
            assert x < box.left + 8.0, f"port {port} is not at the left edge"
        if port in ("lpp", "lpn", "bpp", "bpn"):
            assert x > box.right - 8.0, f"port {port} is not at the right edge"


def test_the_section_keeps_its_area_row(section):
    _, top, _, _ = section
    box = top.dbbox()
    assert box.width() * box.height() <= 60000.0
