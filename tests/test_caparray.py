# Integrating capacitor arrays

import re
from pathlib import Path

import pytest

from wintab import units
from wintab.blocks import caparray
from wintab.primitives.cmim_array import CmimArrayError, kit_coefficients, model_capacitance

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["top_p", "bottom_p", "top_n", "bottom_n", "vss"]
EXPECTED = {"caparray_c1": (22, 93.4e-15, True), "caparray_c2": (13, 93.4e-15, True)}


@pytest.fixture(scope="module")
def cells():
    built = [caparray.c1(), caparray.c2()]
    for cell in built:
        cell.draw()
        print(f"{cell.name}: {cell.array.w} x {cell.array.l} um units, "
              f"{cell.capacitance * 1e12:.4f} pF a side", flush=True)
    return built


def centre_of(grid, group):
    cells = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line)
             if value == group]
    return (sum(cell[0] for cell in cells) / len(cells), sum(cell[1] for cell in cells) / len(cells))


def test_names_and_ports(cells):
    assert [cell.name for cell in cells] == list(EXPECTED)
    for cell in cells:
        text = cell.spice()
        assert f".subckt {cell.name} {' '.join(PORTS)}" in text
        assert text.rstrip().endswith(f".ends {cell.name}")
        assert cell.ports == PORTS


def test_only_kit_devices_and_no_multiplier(cells):
    for cell in cells:
        for line in cell.spice().splitlines():
            if line.startswith("X"):
                assert re.fullmatch(r"X\S+ \S+ \S+ cap_cmim w=[0-9.]+u l=[0-9.]+u", line), line
                assert not re.search(r"\bm\s*=", line), line


def test_unit_counts_and_values(cells):
    coefficients = kit_coefficients()
    for cell in cells:
        count, unit, dummies = EXPECTED[cell.name]
        plates = [tuple(line.split()[1:3]) for line in cell.spice().splitlines() if line.startswith("X")]
        assert plates.count(("top_p", "bottom_p")) == count
        assert plates.count(("top_n", "bottom_n")) == count
        assert (plates.count(("vss", "vss")) > 0) == dummies
        drawn = model_capacitance(cell.array.w, cell.array.l, coefficients)
        assert drawn == pytest.approx(unit, rel=5e-4)


def test_sides_share_one_centroid(cells):
    for cell in cells:
        grid = cell.array.full_grid()
        assert centre_of(grid, 0) == pytest.approx(centre_of(grid, 1))
        drawn = []
        for group in (0, 1):
            points = [(x, y) for value, x, y in cell.array.units if value == group]
            drawn.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
        print(f"{cell.name}: MIM centroids {drawn[0]} and {drawn[1]} um")
        assert drawn[0] == pytest.approx(drawn[1], abs=1e-6)


def test_dummy_ring_on_the_integrating_arrays(cells):
    for cell in cells[:2]:
        grid = cell.array.full_grid()
        border = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
        assert all(value is None for value in border), cell.name


def test_bench_units_match_the_cells(cells):
    deck = (ROOT / "benches" / "caparray.sp").read_text()
    for cell in cells:
        assert f"cap_cmim w={cell.array.w:g}u l={cell.array.l:g}u" in deck, cell.name
        assert re.search(rf"^x\w+ \w+ \w+ \w+ \w+ vss {cell.name}$", deck, re.M), cell.name
    for count in (22, 13):
        assert f"({count}*" in deck
    assert "(22/13)" in deck


@pytest.mark.parametrize("field, value", [
    ("unit", 2.4e-15), ("unit", 8.5e-12), ("unit", "garbled"), ("units_per_side", 0),
    ("units_per_side", 1001), ("units_per_side", None), ("rows", "5x"), ("columns", -1)])
def test_bad_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        caparray.CapArray(**{field: value})


def test_grid_that_does_not_hold_the_units():
    with pytest.raises(CmimArrayError, match="do not fit"):
        caparray.CapArray(units_per_side=23, rows=5, columns=9)


def test_missing_field():
    values = {"name": "caparray_c2", "unit": 93.4e-15, "units_per_side": 13, "rows": 3, "columns": 9}
    with pytest.raises(units.QuantityError, match="dummies"):
        caparray.CapArray.from_dict(values)
    assert caparray.CapArray.from_dict({**values, "dummies": True}).capacitance == pytest.approx(13 * 93.4e-15)


def test_areas_within_their_rows():
    import tomllib
    with open(ROOT / "signoff" / "biquad.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limits = {name: rows[f"cap_{name[-2:]}_area"]["max"] for name in ("caparray_c1", "caparray_c2")}
    assert sum(limits.values()) == 12500
    for cell in (caparray.c1(), caparray.c2()):
        box = cell.draw().bbox()
        area = box.width() * box.height()
        print(f"{cell.name}: {box.width():.3f} x {box.height():.3f} um, {area:.1f} um2 of {limits[cell.name]}")
        assert area <= limits[cell.name]
        assert rows[f"cap_{cell.name[-2:]}_area"]["figure"] == f"{cell.name}.area_um2"


def test_each_side_has_its_own_edge(cells):
    for cell in cells:
        middle = sum(cell.pins["vss"][1][0::2]) / 2
        box = cell.array.draw().bbox()
        centre = (box.left + box.right) / 2
        sides = {net: (shape[0] + shape[2]) / 2 < centre for net, (_, shape) in cell.pins.items()}
        print(cell.name, {net: "left" if left else "right" for net, left in sides.items()})
        assert sides["top_p"] and sides["bottom_p"] and not sides["top_n"] and not sides["bottom_n"]
        assert middle < centre


def test_each_lead_out_sits_on_its_own_track(cells):
    import klayout.db as db
    for cell in cells:
        drawing = cell.array.draw()
        layers = {name: db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*number))).merged()
                  for name, number in (("MIM", (36, 0)), ("Metal5", (67, 0)), ("Metal4", (50, 0)),
                                       ("Via3", (49, 0)), ("TopVia1", (125, 0)))}
        islands = layers["Metal5"].not_interacting(layers["MIM"])
        units = [island for island in islands.each() if island.bbox().height() == 620]
        print(f"{cell.name}: {len(units)} one-via islands of {islands.count()}")
        assert len(units) == cell.array.rows * cell.array.columns + 2 * cell.array.rows

        # The top pad is the island alone, with its Via3 on the track under the TopVia1
        for island in units:
            box = island.bbox()
            pad = layers["Metal4"].interacting(db.Region(box))
            assert pad.count() == 1 and pad.bbox() == box, box
            vias = layers["Via3"].interacting(db.Region(box))
            assert vias.count() == 1 and vias.bbox().center().y == box.center().y, box
            assert layers["TopVia1"].interacting(db.Region(box)).count() == 1, box


def test_trunks_of_a_side_stand_apart(cells):
    for cell in cells:
        edges = {net: (shape[0], shape[2]) for net, (layer, shape) in cell.pins.items() if layer == "Metal4"}
        for suffix in ("p", "n"):
            top, bottom = edges[f"top_{suffix}"], edges[f"bottom_{suffix}"]
            gap = max(top[0], bottom[0]) - min(top[1], bottom[1])
            print(f"{cell.name}: trunks of {suffix} {gap:.2f} um apart")
            assert gap == pytest.approx(0.8)
