# MIM unit array primitive

import re
from pathlib import Path

import pytest

from wintab import units
from wintab.primitives import cmim_array
from wintab.primitives.cmim_array import CmimArray, CmimArrayError

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "tests" / "cases" / "cmim_models"


def centre_of(grid, group):
    """Mean row and column of one group's cells, counted from the grid apart from the generator."""
    rows, columns, count = 0, 0, 0
    for row, line in enumerate(grid):
        for column, value in enumerate(line):
            if value == group:
                rows += row
                columns += column
                count += 1
    return rows / count, columns / count


@pytest.fixture(scope="module")
def array():
    return CmimArray()


# Unit size against the kit model

def test_coefficients_from_the_kit():
    area, perimeter = cmim_array.kit_coefficients()
    print(f"kit cap_cmim: {area * 1e15:g} fF/um2 and {perimeter * 1e18:g} aF/um")
    assert area == pytest.approx(1.5e-15)
    assert perimeter == pytest.approx(40e-18)


def test_unit_by_hand(array):
    # Hand calculation: 1.5 fF/um2 x 7.835 um x 7.84 um plus 0.04 fF/um x 2 x (7.835 + 7.84) um
    by_hand = 1.5 * 7.835 * 7.84 + 0.04 * 2 * (7.835 + 7.84)
    print(f"unit {array.w} x {array.l} um, {by_hand:.4f} fF from the model formula")
    assert by_hand == pytest.approx(93.3936, abs=1e-4)
    assert (array.w, array.l) == (7.835, 7.84)
    assert abs(by_hand / 93.4 - 1) < 0.0005


@pytest.mark.parametrize("target", [2.5e-15, 93.4e-15, 132.5e-15, 135e-15, 1e-12, 8.4e-12])
def test_unit_is_nearest_on_the_grid(target):
    coefficients = (1.5e-15, 40e-18)
    w, l = cmim_array.unit_size(target, coefficients)
    best = cmim_array.model_capacitance(w, l, coefficients)
    print(f"{target * 1e15:g} fF: {w} x {l} um gives {best * 1e15:.4f} fF")
    assert abs(w - l) <= 0.005 + 1e-9
    for dw in (-0.005, 0, 0.005):
        for dl in (-0.005, 0, 0.005):
            other = cmim_array.model_capacitance(w + dw, l + dl, coefficients)
            if abs((w + dw) - (l + dl)) <= 0.005 + 1e-9:
                assert abs(best - target) <= abs(other - target) + 1e-24


def test_trimmed_model_reads():
    assert cmim_array.kit_coefficients(MODELS / "good") == (1.5e-15, 40e-18)


@pytest.mark.parametrize("case, message", [
    ("missing", "not found"), ("no_typ", "no cap_typ"), ("garbled_area", "no cap_carea"),
    ("garbled_number", "cannot read"), ("no_cjsw", "no CJSW"), ("negative", "not positive")])
def test_bad_model_fails(case, message):
    with pytest.raises(CmimArrayError, match=message):
        cmim_array.kit_coefficients(MODELS / case)


# Placement

@pytest.mark.parametrize("rows, columns, counts", [
    (5, 7, (22, 13)), (5, 7, (13, 22)), (5, 9, (22, 22)), (3, 9, (13, 13)), (2, 4, (4, 4)),
    (4, 11, (22, 22)), (3, 5, (7, 7)), (5, 9, (23, 21)), (5, 7, (22, 12)), (3, 3, (4, 4)),
    (3, 3, (1, 8)), (3, 3, (8, 1))])
def test_common_centroid(rows, columns, counts):
    grid = cmim_array.placement(rows, columns, counts)
    print(f"{rows} x {columns} for {counts}:")
    for line in grid:
        print("   ", "".join("." if value is None else "AB"[value] for value in line))
    for group in (0, 1):
        assert sum(line.count(group) for line in grid) == counts[group]
    assert centre_of(grid, 0) == pytest.approx(centre_of(grid, 1))
    assert centre_of(grid, 0) == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


@pytest.mark.parametrize("rows, columns, counts, message", [
    (5, 7, (22, 11), "do not fit"), (5, 7, (22, 14), "do not fit"),
    (2, 13, (13, 13), "do not fit"), (1, 2, (1, 1), "do not fit"), (5, 9, (22, 21), "do not fit"),
    (3, 3, (3, 5), "at least 3 x 5"), (5, 7, (0, 35), "one unit or more")])
def test_placement_that_cannot_hold(rows, columns, counts, message):
    with pytest.raises(CmimArrayError, match=message):
        cmim_array.placement(rows, columns, counts)


def test_dummy_ring(array):
    grid = array.full_grid()
    assert len(grid) == array.rows + 2 and len(grid[0]) == array.columns + 2
    border = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert all(value is None for value in border)
    inner = [value for line in grid[1:-1] for value in line[1:-1]]
    assert inner.count(None) == 0


def test_no_ring_when_asked():
    grid = CmimArray(group_a=4, group_b=4, rows=2, columns=4, dummies=False).full_grid()
    assert all(value is not None for line in grid for value in line)


# Netlist

def test_ports_and_ends(array):
    text = array.spice()
    assert ".subckt cmim_array top_a bottom_a top_b bottom_b vss" in text
    assert text.rstrip().endswith(".ends cmim_array")


def test_only_kit_devices_and_no_multiplier(array):
    for line in array.spice().splitlines():
        if line.startswith("XCD"):
            assert re.fullmatch(r"XCD_\d+ vss vss cap_cmim w=(7\.835|2\.38)u l=(7\.84|2\.38)u", line), line
        elif line.startswith("X"):
            assert re.fullmatch(r"X\S+ \S+ \S+ cap_cmim w=7\.835u l=7\.84u", line), line
        assert not re.search(r"\bm\s*=", line), line


def test_narrow_dummies_on_the_ring(array):
    widths, lengths = array.sizes()
    print("column widths", widths, "row lengths", lengths)
    assert widths == [2.38] + [7.835] * 7 + [2.38]
    assert lengths == [2.38] + [7.84] * 5 + [2.38]
    assert CmimArray(group_a=4, group_b=4, rows=2, columns=4, dummies=False).sizes() == ([7.835] * 4, [7.84] * 2)


def test_unit_counts(array):
    lines = [line.split() for line in array.spice().splitlines() if line.startswith("X")]
    plates = [tuple(line[1:3]) for line in lines]
    assert plates.count(("top_a", "bottom_a")) == 22
    assert plates.count(("top_b", "bottom_b")) == 13
    assert plates.count(("vss", "vss")) == 9 * 7 - 35
    assert len(lines) == 63


# Layout

def test_every_port_is_labelled(array):
    drawing = array.draw()
    assert set(array.pins) == set(array.ports)
    labels = {}
    for layer in ("Metal3.pin", "Metal4.pin"):
        for shape in drawing.cell.shapes(drawing.layers[layer]).each():
            if shape.is_text():
                labels[shape.text_string] = layer
    print("labels:", labels)
    assert set(labels) == set(array.ports)
    for port, (layer, _) in array.pins.items():
        assert labels[port] == f"{layer}.pin"


def test_units_on_a_regular_grid(array):
    import klayout.db as db
    drawing = array.draw()
    mim = drawing.layout.layer(36, 0)
    boxes = [shape.bbox() for shape in db.Region(drawing.cell.begin_shapes_rec(mim)).each()]
    units = sorted((box.left, box.bottom) for box in boxes if (box.width(), box.height()) == (7835, 7840))
    dummies = [box for box in boxes if 2380 in (box.width(), box.height())]
    print(f"{len(units)} units and {len(dummies)} dummies, pitch {array.placed}")
    assert len(units) == 35 and len(dummies) == 9 * 7 - 35
    xs = sorted({box[0] for box in units})
    ys = sorted({box[1] for box in units})
    assert len(xs) == 7 and len(ys) == 5
    # Check steps two columns apart, because mirroring shifts the MIM within odd columns
    assert len({round(b - a) for a, b in zip(xs, xs[2:])}) == 1
    assert round(xs[2] - xs[0]) == round(2 * array.placed["pitch_x"] * 1000)
    assert {round(b - a) for a, b in zip(ys, ys[1:])} == {round(array.placed["pitch_y"] * 1000)}


def test_units_keep_the_kit_spacing(array):
    import klayout.db as db
    drawing = array.draw()
    mim = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(36, 0)))
    top = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(126, 0))).merged()
    print(f"MIM {mim.count()} plates, TopMetal1 {top.count()} pieces")
    assert mim.space_check(600).is_empty()
    assert top.space_check(1640).is_empty()
    assert top.count() == mim.count()


# Fields

@pytest.mark.parametrize("field, value", [
    ("unit", 2.4e-15), ("unit", 8.5e-12), ("unit", "93.4fH"), ("unit", None),
    ("group_a", 0), ("group_a", 1001), ("group_b", 2.5), ("rows", "five"), ("columns", None)])
def test_bad_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        CmimArray(**{field: value})


@pytest.mark.parametrize("field, value", [
    ("dummies", "yes"), ("suffixes", ("a", "a")), ("suffixes", ("a",)), ("suffixes", ("A", "b"))])
def test_bad_options_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        CmimArray(**{field: value})


def test_counts_that_do_not_fit_the_grid():
    with pytest.raises(CmimArrayError, match="do not fit"):
        CmimArray(group_a=22, group_b=14)


def test_missing_field():
    values = {"name": "cmim_array", "unit": 93.4e-15, "group_a": 22, "group_b": 13,
              "rows": 5, "columns": 7, "dummies": True}
    with pytest.raises(units.QuantityError, match="suffixes"):
        CmimArray.from_dict(values)
    CmimArray.from_dict({**values, "suffixes": ("a", "b")})


def test_bench_matches_the_default():
    deck = (ROOT / "benches" / "carray.sp").read_text()
    array = CmimArray()
    assert f"(22/13)" in deck and (array.group_a, array.group_b) == (22, 13)
    assert re.search(r"^xdut top_a bottom_a top_b bottom_b vss cmim_array$", deck, re.M)


# Mirrored columns

def mim_centre(array, group):
    points = [(x, y) for value, x, y in array.units if value == group]
    return sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points)


@pytest.mark.parametrize("counts", [(22, 13), (13, 22)])
def test_drawn_centroids_of_the_default(counts):
    # Mirroring moves each MIM 1.285 um within its pitch, and 22 to 13 on 5 x 7 cannot share that out exactly
    array = CmimArray(group_a=counts[0], group_b=counts[1])
    array.draw()
    first, second = mim_centre(array, 0), mim_centre(array, 1)
    print(f"{counts}: MIM centroids {first} and {second} um")
    assert abs(first[0] - second[0]) < 0.1
    assert first[1] == pytest.approx(second[1], abs=1e-6)


def test_swaps_keep_the_grid_centroid():
    mirrored = [column % 2 == 1 for column in range(7)]
    grid = cmim_array.placement(5, 7, (22, 13), mirrored)
    assert centre_of(grid, 0) == pytest.approx(centre_of(grid, 1))
    with pytest.raises(CmimArrayError, match="mirrored"):
        cmim_array.placement(5, 7, (22, 13), mirrored[:-1])


def test_a_unit_too_short_for_its_tracks():
    small = CmimArray(unit=10e-15, group_a=4, group_b=4, rows=2, columns=4, dummies=False)
    print(f"{small.w} x {small.l} um unit")
    with pytest.raises(CmimArrayError, match="no room under it"):
        small.draw()
    CmimArray(unit=20e-15, group_a=4, group_b=4, rows=2, columns=4, dummies=False).draw()


@pytest.mark.parametrize("rows, columns, counts", [(5, 9, (22, 22)), (3, 9, (13, 13)), (5, 7, (22, 13))])
def test_sides_are_clustered(rows, columns, counts):
    mirrored = [column % 2 == 1 for column in range(columns)]
    grid = cmim_array.placement(rows, columns, counts, mirrored)
    unlike = sum(1 for row in range(rows) for column in range(columns - 1)
                 if None not in (grid[row][column], grid[row][column + 1])
                 and grid[row][column] != grid[row][column + 1])
    unlike += sum(1 for row in range(rows - 1) for column in range(columns)
                  if None not in (grid[row][column], grid[row + 1][column])
                  and grid[row][column] != grid[row + 1][column])
    neighbours = rows * (columns - 1) + (rows - 1) * columns
    print(f"{rows} x {columns} for {counts}: {unlike} unlike neighbours of {neighbours}")
    assert unlike <= neighbours / 3
    assert centre_of(grid, 0) == pytest.approx(centre_of(grid, 1))
