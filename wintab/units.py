# Quantities with units and checked ranges

import dataclasses
import math
import re

PREFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9,
}

NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)\s*([A-Za-z%]*)\s*$")


class QuantityError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Quantity:
    """A value in SI base units with the unit it is read in and its allowed range."""
    unit: str
    low: float
    high: float

    def parse(self, field, value):
        if value is None:
            raise QuantityError(f"{field}: missing value, expected {self.describe()}")
        if isinstance(value, bool):
            raise QuantityError(f"{field}: {value!r} is not a number, expected {self.describe()}")
        if isinstance(value, (int, float)):
            number = float(value)
        elif isinstance(value, str):
            number = self._parse_text(field, value)
        else:
            raise QuantityError(f"{field}: {value!r} is not a number, expected {self.describe()}")
        if math.isnan(number) or not (self.low <= number <= self.high):
            raise QuantityError(
                f"{field}: {format_si(number, self.unit)} is outside {self.describe()}")
        return number

    def _parse_text(self, field, text):
        match = NUMBER.match(text)
        if not match:
            raise QuantityError(f"{field}: cannot read {text!r}, expected {self.describe()}")
        number, prefix, unit = match.groups()
        if unit and unit != self.unit:
            raise QuantityError(
                f"{field}: {text!r} has unit {unit!r}, expected {self.describe()}")
        return float(number) * PREFIXES[prefix]

    def describe(self):
        return f"{format_si(self.low, self.unit)} to {format_si(self.high, self.unit)}"


def format_si(value, unit=""):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}".strip()
    exponent = int(math.floor(math.log10(abs(value)) / 3) * 3)
    exponent = max(-15, min(9, exponent))
    prefix = {v: k for k, v in PREFIXES.items()}[10.0 ** exponent] if exponent else ""
    return f"{value / 10.0 ** exponent:.4g} {prefix}{unit}".strip()


# Quantities used by the cells
LENGTH = Quantity("m", 0.13e-6, 1e-3)
WIDTH = Quantity("m", 0.15e-6, 1e-3)
CURRENT = Quantity("A", 1e-7, 10e-3)
CAPACITANCE = Quantity("F", 1e-15, 100e-12)
RESISTANCE = Quantity("Ohm", 1.0, 10e6)
FREQUENCY = Quantity("Hz", 1.0, 100e9)
VOLTAGE = Quantity("V", 0.0, 1.5)
GAIN_DB = Quantity("dB", 0.0, 200.0)
ANGLE = Quantity("deg", 0.0, 180.0)
NOISE = Quantity("V/rtHz", 1e-12, 1e-6)
COUNT = Quantity("", 1, 1000)
RATIO = Quantity("", 0.0, 1000.0)


def field(quantity, default):
    """A dataclass field that carries a quantity; the default is checked too."""
    return dataclasses.field(default=default, metadata={"quantity": quantity})


def check(instance):
    """Parse and check every quantity field of a dataclass instance in place."""
    for item in dataclasses.fields(instance):
        quantity = item.metadata.get("quantity")
        if quantity is None:
            continue
        value = quantity.parse(item.name, getattr(instance, item.name))
        if quantity.unit == "" and quantity is COUNT:
            if value != int(value):
                raise QuantityError(f"{item.name}: {value:g} is not a whole count")
            value = int(value)
        object.__setattr__(instance, item.name, value)


class Checked:
    """Mixin: a dataclass whose quantity fields are checked on creation.

    from_dict reads a whole description, so a field left out is an error there
    rather than a silent default.
    """

    def __post_init__(self):
        check(self)

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise QuantityError(f"{cls.__name__}: unknown field(s) {sorted(unknown)}")
        missing = [item.name for item in dataclasses.fields(cls) if item.name not in values]
        if missing:
            raise QuantityError(f"{cls.__name__}: missing field(s) {missing}")
        return cls(**values)
