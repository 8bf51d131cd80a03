# Resistor bank with its decoder

import re

import pytest

from wintab import units
from wintab.blocks import bank
from wintab.primitives.rppd_array import RppdArray

CODES = range(8)


@pytest.fixture(scope="module")
def cell():
    return bank.Bank()


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_ports(cell):
    text = cell.spice()
    assert ".subckt bank top sum b0 b1 b2 vdd vss" in text
    assert text.rstrip().endswith(".ends bank")


def test_only_kit_devices_and_no_multiplier(cell):
    for line in lines(cell.spice()):
        assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd)\b", line), line
        assert not re.search(r"\bm\s*=", line), line


def test_string_and_switches_follow_the_ladder(cell):
    text = cell.spice()
    units_drawn = [line for line in lines(text) if " rppd " in line]
    assert len(units_drawn) == cell.array.taps[-1] + 2 * cell.array.rows
    for index, count in enumerate(cell.array.taps):
        assert re.search(rf"^XR{count} \S+ tap{index} vss rppd", text, re.M)
        switch = re.search(rf"^XS{index} tap{index} g{index} sum vss sg13_lv_nmos w=(\S+)u", text, re.M)
        assert float(switch.group(1)) * count == pytest.approx(10.0 * cell.array.taps[-1], rel=0.005)


@pytest.mark.parametrize("code", CODES)
def test_decoder_truth_table(cell, code):
    print(f"code {code} through the drawn gates")
    inputs = {f"b{bit}": code >> bit & 1 for bit in range(3)}
    levels = bank.evaluate(cell.spice(), inputs, [f"g{index}" for index in CODES])
    assert [levels[f"g{index}"] for index in CODES] == [int(index == code) for index in CODES]


def test_evaluate_finds_a_fight_and_a_float():
    inverter = ("XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                "XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n")
    assert bank.evaluate(inverter, {"a": 0}, ["y"]) == {"y": 1}
    assert bank.evaluate(inverter, {"a": 1}, ["y"]) == {"y": 0}
    fight = inverter + "XQ y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n"
    with pytest.raises(ValueError, match="both rails"):
        bank.evaluate(fight, {"a": 1, "b": 0}, ["y"])
    with pytest.raises(ValueError, match="nothing drives z"):
        bank.evaluate(inverter, {"a": 1}, ["y", "z"])
    with pytest.raises(ValueError, match="no transistor"):
        bank.evaluate("* empty\n", {"a": 1}, ["y"])


@pytest.mark.parametrize("field, value", [
    ("nmos_width", 0.29e-6), ("pmos_width", 5.1e-6), ("stack_width", "wide"),
    ("logic_length", 0.12e-6), ("logic_length", None)])
def test_bad_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        bank.Bank(**{field: value})


def test_bank_needs_eight_taps():
    with pytest.raises(units.QuantityError, match="8"):
        bank.Bank(array=RppdArray(taps=(42, 45, 48, 51, 54, 57, 63), row_units=21))
    with pytest.raises(units.QuantityError, match="RppdArray"):
        bank.Bank(array="rppd")


def test_missing_field_raises():
    with pytest.raises(units.QuantityError, match="missing"):
        bank.Bank.from_dict({"name": "bank"})


def test_decks_match_the_drawn_bank(cell):
    from pathlib import Path
    from wintab.design import filter as design
    root = Path(__file__).resolve().parent.parent
    deck = (root / "benches" / "bank.sp").read_text()
    array = cell.array
    params = dict(re.findall(r"\b([nw]\d)=(\S+)", deck))
    assert [int(params[f"n{index}"]) for index in CODES] == list(array.taps)
    assert [float(params[f"w{index}"]) for index in CODES] == pytest.approx(array.switch_widths())
    unit = f"w={array.unit_width * 1e6:g}u l={array.unit_length * 1e6:g}u"
    assert f"xunit unit vss vss rppd {unit} b=0" in deck
    assert f"ng={array.switch_fingers}" in deck
    corners = (root / "benches" / "device_corners.sp").read_text()
    assert f"xr_unit n_unit vss vss rppd {unit} b=0" in corners
    assert design.DRAWN_UNIT == (round(array.unit_width * 1e6, 4), round(array.unit_length * 1e6, 4))


@pytest.fixture(scope="module")
def drawing(cell):
    print("drawing the bank")
    return cell.draw()


def _instances(drawing):
    counts = {}
    for instance in drawing.cell.each_inst():
        name = instance.cell.basic_name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def test_every_device_placed_once(cell, drawing):
    text = cell.spice()
    counts = _instances(drawing)
    assert counts.get("rppd") == len([line for line in lines(text) if " rppd " in line])
    assert counts.get("nmos") == len([line for line in lines(text) if "sg13_lv_nmos" in line])
    assert counts.get("pmos") == len([line for line in lines(text) if "sg13_lv_pmos" in line])


def test_every_port_labelled(cell, drawing):
    assert set(cell.pins) == set(bank.PORTS)
    texts = {shape.text_string for layer in drawing.layers.values()
             for shape in drawing.cell.shapes(layer).each() if shape.is_text()}
    assert set(bank.PORTS) <= texts
