# Resistor bank

import dataclasses

from wintab import layout, units
from wintab.blocks.decoder import CODES
from wintab.primitives.rppd_array import RppdSegments, finish

PORTS = ["top", "sum"] + [f"g{code}" for code in range(CODES)] + ["vss"]


@dataclasses.dataclass
class Bank(units.Checked):
    name: str = "bank"
    string: RppdSegments = dataclasses.field(default_factory=RppdSegments)

    def __post_init__(self):
        super().__post_init__()
        if not isinstance(self.string, RppdSegments):
            raise units.QuantityError(f"string: {self.string!r} is not an RppdSegments")
        if len(self.string.taps) != CODES:
            raise units.QuantityError(f"string: {len(self.string.taps)} taps, expected {CODES}")

    @property
    def ports(self):
        return list(PORTS)

    def draw(self):
        drawing = layout.Drawing(self.name)
        router = layout.Router(drawing)
        self.string.draw_rows(drawing, router, 2.4, 1.6)
        finish(self, drawing, router, {"top": ("Metal2", self.string.top_box),
                                       "sum": ("Metal3", self.string.sum_box)})
        return drawing

    def spice(self):
        lines = [f"* {self.name}: rppd resistor bank, written by wintab.blocks.bank",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.string.spice_lines()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
