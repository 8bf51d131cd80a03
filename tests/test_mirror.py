# Ratioed mirror primitive

import re

import pytest

from wintab import units
from wintab.primitives import mirror
from wintab.primitives.mirror import Branch, Mirror

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos) w=(\S+) l=(\S+) ng=(\d+)$")


def instances(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            assert match, line
            rows.append(match.groups())
    return rows


def test_ports_and_ends():
    print("writing the default 1:4 mirror")
    text = mirror.default().spice()
    assert ".subckt mirror in out vss" in text
    assert text.rstrip().endswith(".ends mirror")


def test_only_kit_devices_and_no_multiplier():
    for line in mirror.default().spice().splitlines():
        if line.startswith("X"):
            assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos)\b", line), line
            assert not re.search(r"\bm\s*=", line), line


def test_netlist_holds_the_ratio_the_bench_assumes():
    # The mirror bench divides by 4 times its 25 uA input
    rows = instances(mirror.default().spice())
    inputs = [row for row in rows if row[1:4] == ("in", "in", "vss")]
    outputs = [row for row in rows if row[1:4] == ("out", "in", "vss")]
    assert len(outputs) / len(inputs) == 4
    assert mirror.default().ratio("MO") == 4
    assert len({row[6:] for row in inputs + outputs}) == 1


@pytest.mark.parametrize("rows", [1, 2])
def test_every_unit_placed_once(rows):
    cell = Mirror(rows=rows, branches=(Branch("MI", 2, "in", "vss"), Branch("MO", 6, "out", "vss")))
    placed = [name for _, row in cell.floorplan() for name in row]
    assert len(placed) == len(set(placed))
    assert set(placed) == {part.name for part in cell.devices()}


@pytest.mark.parametrize("rows, dummies", [(1, 1), (2, 1), (2, 2)])
def test_rows_end_in_dummies(rows, dummies):
    cell = Mirror(rows=rows, dummies=dummies)
    names = set(cell.dummy_names())
    for _, row in cell.floorplan():
        assert set(row[:dummies]) <= names and set(row[-dummies:]) <= names, row
        assert not names & set(row[dummies:-dummies]), row


def test_dummies_are_tied_off():
    for part in mirror.default().devices():
        if part.name in mirror.default().dummy_names():
            assert (part.d, part.g, part.s, part.b) == ("vss",) * 4


def test_units_interleave_about_the_middle():
    cell = Mirror(branches=(Branch("MA", 2, "a", "vss"), Branch("MB", 4, "b", "vss"),
                            Branch("MC", 4, "c", "vss")))
    row = cell.floorplan()[0][1][1:-1]
    middle = (len(row) - 1) / 2
    for prefix in ("MA_", "MB_", "MC_"):
        positions = [index for index, name in enumerate(row) if name.startswith(prefix)]
        assert sum(positions) / len(positions) == pytest.approx(middle, abs=0.75), prefix


def test_pmos_rows_sit_in_their_bulk_well():
    cell = Mirror(kind="pmos", gate="vpb", bulk="vdd",
                  branches=(Branch("MP1", 1, "vpb", "vdd"), Branch("MP2", 1, "x", "vdd")))
    assert all(well == "vdd" for well, _ in cell.floorplan())
    assert cell.ports == ["vpb", "x", "vdd"]


@pytest.mark.parametrize("field, value", [
    ("unit_width", 0.14e-6), ("unit_width", 1.01e-3), ("length", "0.12u"), ("length", "garbled"),
    ("fingers", 0), ("fingers", 1001), ("rows", 0), ("dummies", None)])
def test_bad_fields_raise(field, value):
    print(f"checking {field} = {value!r}")
    with pytest.raises(units.QuantityError, match=field):
        Mirror(**{field: value})


def test_more_rows_than_units_raise():
    with pytest.raises(units.QuantityError, match="rows"):
        Mirror(rows=6)


@pytest.mark.parametrize("branches, message", [
    ((), "branches"),
    ((Branch("MI", 1, "in", "vss"), Branch("MI", 2, "out", "vss")), "repeat"),
    ((Branch("MI", 0, "in", "vss"),), "MI units"),
    ((Branch("MI", "two", "in", "vss"),), "MI units"),
    ((Branch("MI", 1.5, "in", "vss"),), "whole"),
])
def test_bad_branches_raise(branches, message):
    with pytest.raises(units.QuantityError, match=message):
        Mirror(branches=branches)


def test_unknown_kind_raises():
    with pytest.raises(units.QuantityError, match="kind"):
        Mirror(kind="npn")


def test_every_port_is_labelled():
    print("drawing the default mirror")
    cell = mirror.default()
    cell.draw()
    assert set(cell.pins) == set(cell.ports)
    assert all(layer == "Metal3" for layer, _ in cell.pins.values())
