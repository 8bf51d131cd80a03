# Integrating capacitor arrays

import dataclasses

from wintab import units
from wintab.primitives.cmim_array import UNIT_CAPACITANCE, CmimArray


@dataclasses.dataclass
class CapArray(units.Checked):
    name: str = "caparray_c1"
    unit: float = units.field(UNIT_CAPACITANCE, 93.4e-15)
    units_per_side: int = units.field(units.COUNT, 22)
    rows: int = units.field(units.COUNT, 5)
    columns: int = units.field(units.COUNT, 9)
    dummies: bool = True

    def __post_init__(self):
        super().__post_init__()
        self.array = CmimArray(name=self.name, unit=self.unit, group_a=self.units_per_side,
                               group_b=self.units_per_side, rows=self.rows, columns=self.columns,
                               dummies=self.dummies, suffixes=("p", "n"))

    @property
    def ports(self):
        return self.array.ports

    @property
    def capacitance(self):
        return self.units_per_side * self.unit

    def spice(self):
        return self.array.spice()

    def draw(self):
        drawing = self.array.draw()
        self.pins = self.array.pins
        return drawing


def c1():
    return CapArray(name="caparray_c1", unit=93.4e-15, units_per_side=22, rows=5, columns=9)


def c2():
    return CapArray(name="caparray_c2", unit=93.4e-15, units_per_side=13, rows=3, columns=9)

