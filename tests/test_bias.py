# Bias cell generator

import re
from collections import Counter

import pytest

from wintab import units
from wintab.blocks import bias

AREA_BUDGET = 2500.0


@pytest.fixture(scope="module")
def cell():
    return bias.bias()


@pytest.fixture(scope="module")
def netlist(cell):
    return cell.spice()


def drains(text, gate):
    """Count transistor units by drain net for one gate net."""
    counts = Counter()
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("X") and fields[5].startswith("sg13_lv") and fields[2] == gate:
            counts[fields[1]] += 1
    return counts


def test_ports_and_ends(netlist):
    print("writing the bias netlist")
    assert ".subckt bias ibp1 ibp2 ibo1 ibo2 vcm vdd vss" in netlist
    assert netlist.rstrip().endswith(".ends bias")


def test_only_kit_devices_and_no_multiplier(netlist):
    for line in netlist.splitlines():
        if line.startswith("X"):
            assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", line), line
            assert not re.search(r"\bm\s*=", line), line


def test_reference_mirror_counts(cell, netlist):
    counts = drains(netlist, "vnb")
    assert counts["vnb"] == 2
    assert counts["vpb"] == 2 * cell.beta_ratio
    assert counts["ibp1"] == counts["ibp2"] == 4
    # 25 uA out of a 12.5 uA reference branch
    assert counts["ibp1"] / counts["vnb"] == pytest.approx(25e-6 / 12.5e-6)


def test_sink_mirror_counts(netlist):
    counts = drains(netlist, "nbo")
    assert counts["ibo1"] == counts["ibo2"] == 4
    assert counts["sense"] == 2
    assert counts["pref"] == 1


def test_vcm_divider_by_hand(cell, netlist):
    top = len(re.findall(r"^XRT_\d+ .* rppd ", netlist, re.M))
    bottom = len(re.findall(r"^XRB_\d+ .* rppd ", netlist, re.M))
    units_seen = set(re.findall(r"^XR[TB]_\d+ .* (w=\S+ l=\S+)", netlist, re.M))
    print(f"divider: {top} units above vcm, {bottom} below")
    assert len(units_seen) == 1
    assert bottom / (top + bottom) == pytest.approx(0.28, abs=1e-9)
    assert cell.vcm_ratio() == pytest.approx(0.28, abs=1e-9)


def test_divider_source_resistance(cell):
    top = cell.divider_top * cell.divider_unit
    bottom = cell.divider_bottom * cell.divider_unit
    assert top * bottom / (top + bottom) == pytest.approx(12e3, rel=0.05)


def test_every_unit_placed_once(cell):
    placed = [name for _, row in cell.floorplan() for name in row]
    assert len(placed) == len(set(placed))
    names = {part.name for part in cell.devices() if not isinstance(part, bias.Mim)}
    assert names == set(placed)


def test_mirror_rows_end_in_dummies(cell):
    for mirror in cell.mirrors().values():
        dummies = set(mirror.dummy_names())
        for _, row in mirror.floorplan():
            assert row[0] in dummies and row[-1] in dummies, row


@pytest.mark.parametrize("field, value", [
    ("output_current", 10.1e-3), ("unit_current", 0.09e-6), ("nmos_length", "0.12u"),
    ("sink_width", 0.14e-6), ("sense_resistor", "garbled"), ("beta_ratio", 1001),
    ("divider_bottom", 0), ("kick", None), ("compensation", 101e-12)])
def test_bad_fields_raise(field, value):
    print(f"checking {field} = {value!r}")
    with pytest.raises(units.QuantityError, match=field):
        bias.Bias(**{field: value})


def test_current_off_the_unit_grid_raises():
    with pytest.raises(units.QuantityError, match="output current"):
        bias.Bias(output_current=26e-6)


@pytest.fixture(scope="module")
def drawing(cell):
    print("drawing the bias cell")
    return cell.draw()


def test_every_port_is_labelled(cell, drawing):
    assert set(cell.pins) == set(bias.PORTS)
    assert all(layer == "Metal3" for layer, _ in cell.pins.values())


def test_area_within_budget(drawing):
    box = drawing.bbox()
    area = box.width() * box.height()
    print(f"bias: {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2 against {AREA_BUDGET:.0f}")
    assert area <= AREA_BUDGET


def test_capacitors_lie_over_the_devices(drawing):
    devices = drawing.cell.dbbox_per_layer(drawing.layers["Activ"])
    mim = drawing.layout.layer(36, 0)
    plates = []
    iterator = drawing.cell.begin_shapes_rec(mim)
    while not iterator.at_end():
        plates.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    print(f"{len(plates)} plates over devices from y {devices.bottom:.2f} to {devices.top:.2f}")
    assert len(plates) == 2
    for plate in plates:
        assert devices.contains(plate.p1) and devices.contains(plate.p2)


def test_pair_shares_the_mirror_well(cell):
    parts = {part.name: part for part in cell.devices()}
    assert parts["MPA"].b == parts["MPB"].b == parts["MP1_1"].b == "vdd"
    wells = {well for well, row in cell.floorplan() if "MPA" in row or "MP1_1" in row}
    assert wells == {"vdd"}
