# Unit and range checks

import dataclasses

import pytest

from wintab import units


@dataclasses.dataclass
class Sample(units.Checked):
    current: float = units.field(units.CURRENT, 150e-6)
    length: float = units.field(units.LENGTH, 0.5e-6)
    fingers: int = units.field(units.COUNT, 4)


def test_defaults_and_text():
    sample = Sample(current="150u", length="0.5um", fingers=4)
    assert sample.current == pytest.approx(150e-6)
    assert sample.length == pytest.approx(0.5e-6)
    assert sample.fingers == 4


@pytest.mark.parametrize("value", [0.99e-7, 10.01e-3])
def test_current_just_outside(value):
    with pytest.raises(units.QuantityError) as error:
        Sample(current=value)
    text = str(error.value)
    assert "current" in text and "A" in text and "to" in text


@pytest.mark.parametrize("value", [0.1e-7 * 10, 10e-3])
def test_current_at_limits(value):
    Sample(current=value)


@pytest.mark.parametrize("value", ["0.129u", "1.001mm"])
def test_length_just_outside(value):
    with pytest.raises(units.QuantityError, match="length"):
        Sample(length=value)


@pytest.mark.parametrize("value", ["abc", "1.5.2u", "3 uA extra", "", [1], True, float("nan")])
def test_garbled(value):
    with pytest.raises(units.QuantityError, match="current"):
        Sample(current=value)


def test_wrong_unit_named():
    with pytest.raises(units.QuantityError, match="unit 'V'"):
        Sample(current="1V")


def test_fractional_count():
    with pytest.raises(units.QuantityError, match="fingers"):
        Sample(fingers=2.5)


def test_missing_value():
    with pytest.raises(units.QuantityError, match="current: missing"):
        Sample(current=None)


def test_missing_field_in_description():
    with pytest.raises(units.QuantityError, match="missing field"):
        Sample.from_dict({"current": 1e-4, "length": 1e-6})


def test_unknown_field_in_description():
    with pytest.raises(units.QuantityError, match="unknown field"):
        Sample.from_dict({"current": 1e-4, "length": 1e-6, "fingers": 2, "colour": 1})
