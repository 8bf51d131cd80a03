# Op-amp generator

import re

import pytest

from wintab import units
from wintab.blocks import opamp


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
        placed = [name for _, row in cell.floorplan() for name in row]
        assert len(placed) == len(set(placed))
        names = {part.name for part in cell.devices() if not isinstance(part, opamp.Mim)}
        assert names == set(placed)


def test_pair_is_common_centroid(cells):
    for cell in cells:
        rows = [row for well, row in cell.floorplan() if well == "tail"]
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
        for well, row in cell.floorplan():
            if row[0].startswith("R"):
                continue
            assert row[0].startswith("MD") and row[-1].startswith("MD"), row


@pytest.mark.parametrize("field, value", [
    ("first_stage_current", 0.09e-6), ("output_current", 10.1e-3), ("pair_length", "0.12u"),
    ("miller", "garbled"), ("output_current", None)])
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
