# Resistor bank and its shared decoder

import re
from pathlib import Path

import pytest

from wintab import units
from wintab.blocks import bank, decoder
from wintab.design import filter as design
from wintab.primitives.rppd_array import RppdSegments

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
BANK_BUDGET = 1000.0
DECODER_BUDGET = 400.0


@pytest.fixture(scope="module")
def cell():
    return bank.Bank()


@pytest.fixture(scope="module")
def logic():
    return decoder.Decoder()


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_ports(cell, logic):
    assert ".subckt bank top sum g0 g1 g2 g3 g4 g5 g6 g7 vss" in cell.spice()
    assert ".subckt decoder b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss" in logic.spice()
    assert cell.spice().rstrip().endswith(".ends bank")
    assert logic.spice().rstrip().endswith(".ends decoder")


def test_only_kit_devices_and_no_multiplier(cell, logic):
    for line in lines(cell.spice()) + lines(logic.spice()):
        assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rppd)\b", line), line
        assert not re.search(r"\bm\s*=", line), line


def test_bank_has_no_logic(cell):
    assert "sg13_lv_pmos" not in cell.spice()
    assert len([line for line in lines(cell.spice()) if "sg13_lv_nmos" in line]) == 8


def test_string_and_switches_follow_the_ladder(cell):
    text = cell.spice()
    string = cell.string
    segments = [line for line in lines(text) if " rppd " in line]
    print(f"{len(segments)} segments against {string.taps[-1]} units in the first drawing")
    assert len(segments) == string.base_segments + len(string.taps) - 1
    assert string.taps[-1] / len(segments) >= 4
    for index, count in enumerate(string.taps):
        assert re.search(rf"^XR\d+ \S+ tap{index} vss rppd", text, re.M)
        switch = re.search(rf"^XS{index} tap{index} g{index} sum vss sg13_lv_nmos w=(\S+)u", text, re.M)
        assert float(switch.group(1)) * count == pytest.approx(10.0 * string.taps[-1], rel=0.005)


def test_segments_share_one_length_and_scale_their_width(cell):
    string = cell.string
    lengths = set(re.findall(r" rppd w=\S+ l=(\S+)u", cell.spice()))
    assert lengths == {f"{string.unit_length * 1e6:g}"}
    for count, _, _ in string.segments():
        body = string.segment_width(count) + 0.006
        assert body * count == pytest.approx(string.unit_width * 1e6 + 0.006, rel=0.005)


@pytest.mark.parametrize("code", CODES)
def test_decoder_truth_table(logic, code):
    print(f"code {code} through the drawn gates")
    inputs = {f"b{bit}": code >> bit & 1 for bit in range(3)}
    levels = decoder.evaluate(logic.spice(), inputs, [f"g{index}" for index in CODES])
    assert [levels[f"g{index}"] for index in CODES] == [int(index == code) for index in CODES]


def test_evaluate_finds_a_fight_and_a_float():
    inverter = ("XN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                "XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n")
    assert decoder.evaluate(inverter, {"a": 0}, ["y"]) == {"y": 1}
    assert decoder.evaluate(inverter, {"a": 1}, ["y"]) == {"y": 0}
    fight = inverter + "XQ y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n"
    with pytest.raises(ValueError, match="both rails"):
        decoder.evaluate(fight, {"a": 1, "b": 0}, ["y"])
    with pytest.raises(ValueError, match="nothing drives z"):
        decoder.evaluate(inverter, {"a": 1}, ["y", "z"])
    with pytest.raises(ValueError, match="no transistor"):
        decoder.evaluate("* empty\n", {"a": 1}, ["y"])
    with pytest.raises(ValueError, match="no transistor"):
        decoder.evaluate("XN y a vss vss nokit_nmos w=1u\n", {"a": 1}, ["y"])


@pytest.mark.parametrize("field, value", [
    ("nmos_width", 0.29e-6), ("pmos_width", 5.1e-6), ("stack_width", "wide"),
    ("logic_length", 0.12e-6), ("logic_length", None)])
def test_bad_decoder_fields_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        decoder.Decoder(**{field: value})


@pytest.mark.parametrize("change, match", [
    ({"taps": (42, 45, 48, 51, 54, 57, 63)}, "8"),
    ({"base_segments": 4}, "does not divide"),
    ({"base_segments": 2.5}, "whole count"),
    ({"unit_width": 30e-6}, "unit_width"),
    ({"taps": (42, 45, 45, 51, 54, 57, 61, 65)}, "does not grow")])
def test_bad_strings_raise(change, match):
    with pytest.raises(units.QuantityError, match=match):
        bank.Bank(string=RppdSegments(**change))


def test_bank_needs_a_segment_string():
    with pytest.raises(units.QuantityError, match="RppdSegments"):
        bank.Bank(string="rppd")


def test_missing_field_raises():
    with pytest.raises(units.QuantityError, match="missing"):
        bank.Bank.from_dict({"name": "bank"})
    with pytest.raises(units.QuantityError, match="missing"):
        decoder.Decoder.from_dict({"name": "decoder"})


def test_decks_match_the_drawn_bank(cell):
    string = cell.string
    deck = (ROOT / "benches" / "bank.sp").read_text()
    params = dict(re.findall(r"\b(w\d)=(\S+)", deck))
    assert [float(params[f"w{index}"]) for index in CODES] == pytest.approx(string.switch_widths())
    length = f"l={string.unit_length * 1e6:g}u"
    for count in {count for count, _, _ in string.segments()}:
        assert f"rppd w={string.segment_width(count):g}u {length} b=0" in deck
    assert f"ng={string.switch_fingers}" in deck
    assert "xdut top sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank" in deck
    assert design.string_segments(string) == tuple(
        (count, string.segment_width(count), string.unit_length * 1e6) for count, _, _ in string.segments())


def test_decoder_deck_drives_one_bank():
    deck = (ROOT / "benches" / "decoder.sp").read_text()
    assert "xdec b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss decoder" in deck
    assert "xbank top sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank" in deck
    assert deck.count("alterparam bit0=") == 8


def test_section_runs_one_decoder_to_every_bank():
    from wintab.blocks import biquad
    text = biquad.Biquad().spice()
    assert len(re.findall(r"^Xdec b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss decoder$", text, re.M)) == 1
    banks = re.findall(r"^XR\w+ \S+ \S+ g0 g1 g2 g3 g4 g5 g6 g7 vss bank$", text, re.M)
    assert len(banks) == 8


@pytest.fixture(scope="module")
def drawings(cell, logic):
    print("drawing the bank and the decoder")
    return {"bank": cell.draw(), "decoder": logic.draw()}


def _instances(drawing):
    counts = {}
    for instance in drawing.cell.each_inst():
        name = instance.cell.basic_name()
        counts[name] = counts.get(name, 0) + 1
    return counts


@pytest.mark.parametrize("name", ["bank", "decoder"])
def test_every_device_placed_once(cell, logic, drawings, name):
    text = {"bank": cell, "decoder": logic}[name].spice()
    counts = _instances(drawings[name])
    for kind, model in (("rppd", " rppd "), ("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")):
        assert counts.get(kind, 0) == len([line for line in lines(text) if model in line]), kind


@pytest.mark.parametrize("name, ports", [("bank", bank.PORTS), ("decoder", decoder.PORTS)])
def test_every_port_labelled(cell, logic, drawings, name, ports):
    block = {"bank": cell, "decoder": logic}[name]
    drawing = drawings[name]
    assert set(block.pins) == set(ports)
    texts = {shape.text_string for layer in drawing.layers.values()
             for shape in drawing.cell.shapes(layer).each() if shape.is_text()}
    assert set(ports) <= texts


@pytest.mark.parametrize("name, budget", [("bank", BANK_BUDGET), ("decoder", DECODER_BUDGET)])
def test_area_within_budget(drawings, name, budget):
    box = drawings[name].bbox()
    area = box.width() * box.height()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2 against {budget:.0f}")
    assert area <= budget
