# Op-amp generator

import re

import klayout.db as db
import pytest

from wintab import floorplan, tech, units
from wintab.blocks import opamp

AREA_BUDGET = 4500.0


@pytest.fixture(scope="module")
def cells():
    return [opamp.oa1(), opamp.oa2()]


def test_ports_and_ends(cells):
    for cell in cells:
        text = cell.spice()
        assert f".subckt {cell.name} {' '.join(opamp.PORTS)}" in text
        assert text.rstrip().endswith(f".ends {cell.name}")


def test_only_kit_devices_and_no_multiplier(cells):
    for cell in cells:
        for line in cell.spice().splitlines():
            if line.startswith("X"):
                assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", line), line
                assert not re.search(r"\bm\s*=", line), line


def test_current_ratios(cells):
    oa1, oa2 = cells
    assert oa1.counts()["tail"] * oa1.reference_current == pytest.approx(2 * oa1.first_stage_current)
    assert oa2.counts()["source"] * oa2.source_reference == pytest.approx(oa2.output_current)
    assert oa2.counts()["source"] > oa1.counts()["source"]


def test_every_unit_placed_once(cells):
    for cell in cells:
        placed = [name for _, row in floorplan.rows(cell.floorplan()) for name in row]
        assert len(placed) == len(set(placed))
        names = {part.name for part in cell.devices() if not isinstance(part, opamp.Mim)}
        assert names == set(placed)


def test_pair_is_common_centroid(cells):
    for cell in cells:
        rows = [row for well, row in floorplan.rows(cell.floorplan()) if well == "tail"]
        centroids = {}
        for row_index, row in enumerate(rows):
            for column, name in enumerate(row):
                side = name.split("_")[0]
                if side in ("M1", "M2"):
                    centroids.setdefault(side, []).append((column, row_index))
        for axis in (0, 1):
            first = sum(point[axis] for point in centroids["M1"]) / len(centroids["M1"])
            second = sum(point[axis] for point in centroids["M2"]) / len(centroids["M2"])
            assert first == pytest.approx(second)


def test_rows_end_in_dummies(cells):
    for cell in cells:
        for well, row in floorplan.rows(cell.floorplan()):
            if row[0].startswith("R"):
                continue
            assert row[0].startswith("MD") and row[-1].startswith("MD"), row


@pytest.mark.parametrize("field, value", [
    ("first_stage_current", 0.09e-6), ("output_current", 10.1e-3), ("pair_length", "0.12u"),
    ("miller", "garbled"), ("output_current", None), ("pair_dummy_fingers", 0),
    ("pair_dummy_fingers", 1001), ("sense_segment", 0.12e-6)])
def test_bad_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        opamp.OpAmp(**{field: value})


def test_ratio_that_rounds_to_nothing():
    with pytest.raises(units.QuantityError, match="source"):
        opamp.OpAmp(output_current=10e-6, source_reference=25e-6)


def test_cmfb_diodes_follow_scale_and_count(cells):
    for cell in cells:
        count = cell.counts()
        per_diode = cell.cmfb_current / 2 / cell.diode_units
        assert count["load"] * per_diode == pytest.approx(cell.first_stage_current)
        diodes = [part for part in cell.devices() if part.name.startswith(("M11_", "M12_"))]
        assert len(diodes) == 2 * cell.diode_units
        for part in diodes:
            assert part.w == pytest.approx(cell.load_unit.w * cell.diode_scale, abs=0.006)
            assert part.l == cell.load_unit.l


def test_unscaled_diodes_equal_loads():
    cell = opamp.OpAmp()
    assert cell.diode_unit.w == cell.load_unit.w


@pytest.mark.parametrize("field, value", [
    ("diode_scale", 0.49), ("diode_scale", 2.01), ("diode_scale", "garbled"), ("diode_scale", None),
    ("diode_units", 0)])
def test_bad_diode_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        opamp.OpAmp(**{field: value})


@pytest.fixture(scope="module")
def drawn():
    built = {}
    for make in (opamp.oa1, opamp.oa2):
        for cm_break in (False, True):
            cell = make(cm_break=cm_break)
            built[cell.name] = (cell, cell.draw())
            box = built[cell.name][1].bbox()
            print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, "
                  f"{box.width() * box.height():.0f} um2", flush=True)
    return built


def region(drawing, layer):
    number = tech.LAYERS[layer] if isinstance(layer, str) else layer
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*number)))


def test_area_within_budget(drawn):
    for name, (cell, drawing) in drawn.items():
        box = drawing.bbox()
        assert box.width() * box.height() <= AREA_BUDGET, name


def test_every_port_labelled_on_metal3(drawn):
    for name, (cell, drawing) in drawn.items():
        assert sorted(cell.pins) == sorted(cell.ports), name
        assert all(layer == "Metal3" for layer, _ in cell.pins.values()), name


def test_capacitors_stand_over_the_rows_on_a_plane(drawn):
    for name, (cell, drawing) in drawn.items():
        mims = list(region(drawing, (36, 0)).merged().each())
        assert len(mims) == 4, name
        devices = region(drawing, "Activ").bbox()
        metal4 = region(drawing, "Metal4").merged()
        for mim in mims:
            box = mim.bbox()
            assert devices.contains(box.center()), name
            inner = db.Region(box.enlarged(-800, -800))
            assert (inner - metal4).is_empty(), f"{name}: MIM at {box} is not over its plane"


def test_one_nwell_for_each_well_net(drawn):
    for name, (cell, drawing) in drawn.items():
        wells = list(region(drawing, "NWell").merged().each())
        assert len(wells) == 3, f"{name}: {len(wells)} n-wells"


def test_pair_dummies_keep_their_fingers():
    first, second = opamp.oa1(), opamp.oa2()
    for cell, fingers in ((first, first.pair_unit.ng), (second, 2)):
        dummies = [part for part in cell.devices() if part.name.startswith("MD1_")]
        assert [part.ng for part in dummies] == [fingers] * 4
        for part in dummies:
            assert part.w / part.ng == pytest.approx(cell.pair_unit.w / cell.pair_unit.ng, abs=1e-6)


def test_sense_string_keeps_its_squares():
    for cell in (opamp.oa1(), opamp.oa2()):
        sense = [part for part in cell.devices() if part.name == "RSa"][0]
        squares = sense.segments * sense.l / sense.w
        print(f"{cell.name}: RSa {sense.segments} segments of {sense.l} um, {squares:.1f} squares")
        assert squares * 260.0 == pytest.approx(cell.sense, rel=2e-3)
        assert sense.l <= cell.sense_segment * 1e6 * 1.5
