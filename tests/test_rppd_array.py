# rppd unit array with switch taps

import re

import pytest

from wintab import units
from wintab.primitives.rppd_array import RppdArray

UNIT = re.compile(r"^X(\S+) (\S+) (\S+) vss rppd (w=\S+ l=\S+ b=0)$")
SWITCH = re.compile(r"^X(S\d+) (\S+) (\S+) sum vss sg13_lv_nmos w=(\S+)u l=0.13u ng=(\d+)$")


@pytest.fixture(scope="module")
def array():
    return RppdArray()


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_ports(array):
    text = array.spice()
    ports = "top sum g0 g1 g2 g3 g4 g5 g6 g7 vss"
    assert f".subckt rppd_array {ports}" in text
    assert text.rstrip().endswith(".ends rppd_array")


def test_only_kit_devices_and_no_multiplier(array):
    for line in lines(array.spice()):
        assert re.search(r"\b(sg13_lv_nmos|rppd)\b", line), line
        assert not re.search(r"\bm\s*=", line), line


def test_units_identical(array):
    sizes = {UNIT.match(line).group(4) for line in lines(array.spice()) if " rppd " in line}
    assert sizes == {"w=3.36u l=0.5u b=0"}


def test_taps_after_their_unit_counts(array):
    print("walking the string from top")
    chain = {}
    for line in lines(array.spice()):
        match = UNIT.match(line)
        if match and match.group(2) != "vss":
            chain[match.group(2)] = match.group(3)
    node, count, found = "top", 0, {}
    while node in chain:
        node = chain[node]
        count += 1
        if node.startswith("tap"):
            found[int(node[3:])] = count
    assert [found[index] for index in range(8)] == list(array.taps)
    assert count == array.taps[-1]


def test_switch_widths_inverse_to_counts(array):
    switches = [SWITCH.match(line) for line in lines(array.spice()) if "nmos" in line]
    assert [match.group(2) for match in switches] == [f"tap{index}" for index in range(8)]
    widths = [float(match.group(4)) for match in switches]
    for width, count in zip(widths, array.taps):
        assert width * count == pytest.approx(10.0 * array.taps[-1], rel=0.005)
    assert widths[-1] == pytest.approx(10.0)
    assert sum(widths) == pytest.approx(100.3, abs=0.5)
    assert {match.group(5) for match in switches} == {"2"}


@pytest.mark.parametrize("field, value", [
    ("unit_width", 0.49e-6), ("unit_width", "garbled"), ("unit_length", 20.1e-6),
    ("switch_width", None), ("switch_fingers", 33), ("switch_fingers", 2.5)])
def test_bad_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        RppdArray(**{field: value})


@pytest.mark.parametrize("taps, match", [
    ((42, 45, 45, 51), "does not grow"), ((42, 201), r"taps\[1\]"), ((0, 45), r"taps\[0\]"),
    ("42 45", "not a list"), (None, "missing"), ((42,), "at least 2"), ((42, 45.5), "whole")])
def test_bad_taps_raise(taps, match):
    with pytest.raises(units.QuantityError, match=match):
        RppdArray(taps=taps)


def test_missing_field_raises():
    with pytest.raises(units.QuantityError, match="missing"):
        RppdArray.from_dict({"name": "rppd_array", "unit_width": 3.36e-6})


def test_every_device_placed_once(array):
    print("drawing the array")
    drawing = array.draw()
    counts = {}
    for instance in drawing.cell.each_inst():
        counts[instance.cell.basic_name()] = counts.get(instance.cell.basic_name(), 0) + 1
    devices = lines(array.spice())
    assert counts == {"rppd": len([line for line in devices if " rppd " in line]),
                      "nmos": len([line for line in devices if "sg13_lv_nmos" in line])}
    assert set(array.pins) == set(array.ports)


@pytest.mark.parametrize("row_units", [12, 11])
def test_rows_must_fill(row_units):
    with pytest.raises(units.QuantityError, match="row_units"):
        RppdArray(row_units=row_units)
