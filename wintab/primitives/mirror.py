# Ratioed current mirror

import dataclasses

from wintab import floorplan, units
from wintab.devices import Mos

KINDS = ("nmos", "pmos")


@dataclasses.dataclass(frozen=True)
class Branch:
    name: str
    units: int
    drain: str
    source: str


@dataclasses.dataclass
class Mirror(units.Checked):
    name: str = "mirror"
    kind: str = "nmos"
    unit_width: float = units.field(units.WIDTH, 4e-6)
    length: float = units.field(units.LENGTH, 1e-6)
    fingers: int = units.field(units.COUNT, 1)
    rows: int = units.field(units.COUNT, 1)
    dummies: int = units.field(units.COUNT, 1)
    gate: str = "in"
    bulk: str = "vss"
    branches: tuple = (Branch("MI", 1, "in", "vss"), Branch("MO", 4, "out", "vss"))

    def __post_init__(self):
        super().__post_init__()
        if self.kind not in KINDS:
            raise units.QuantityError(f"kind: {self.kind!r} is not one of {', '.join(KINDS)}")
        if not self.branches:
            raise units.QuantityError(f"{self.name}: branches: a mirror needs at least one branch")
        names = [branch.name for branch in self.branches]
        if len(set(names)) != len(names):
            raise units.QuantityError(f"{self.name}: branches: names repeat in {names}")
        for branch in self.branches:
            count = units.COUNT.parse(f"branches: {branch.name} units", branch.units)
            if count != int(count):
                raise units.QuantityError(f"branches: {branch.name} units {branch.units} is not a whole count")
        if self.rows > self.total_units():
            raise units.QuantityError(f"rows: {self.rows} rows for {self.total_units()} units")

    def total_units(self):
        return sum(branch.units for branch in self.branches)

    def ratio(self, name):
        """Units of the named branch over units of the first (input) branch."""
        for branch in self.branches:
            if branch.name == name:
                return branch.units / self.branches[0].units
        raise KeyError(name)

    @property
    def ports(self):
        nets = [self.gate] + [branch.drain for branch in self.branches]
        nets += [branch.source for branch in self.branches] + [self.bulk]
        return list(dict.fromkeys(nets))

    def unit(self, name, drain, gate, source):
        return Mos(name, self.kind, round(self.unit_width * 1e6, 4), round(self.length * 1e6, 4),
                   self.fingers, drain, gate, source, self.bulk)

    def dummy_names(self):
        prefix = self.branches[0].name
        return [f"{prefix}D_{index + 1}" for index in range(2 * self.dummies * self.rows)]

    def devices(self):
        parts = []
        for branch in self.branches:
            for index in range(branch.units):
                parts.append(self.unit(f"{branch.name}_{index + 1}", branch.drain, self.gate, branch.source))
        for name in self.dummy_names():
            parts.append(self.unit(name, self.bulk, self.bulk, self.bulk))
        return parts

    # Spread each branch's units evenly along the row
    def interleave(self):
        slots = []
        for order, branch in enumerate(self.branches):
            for index in range(branch.units):
                slots.append(((index + 0.5) / branch.units, order, f"{branch.name}_{index + 1}"))
        return [name for _, _, name in sorted(slots)]

    def floorplan(self):
        sequence = self.interleave()
        dummies = self.dummy_names()
        well = self.bulk if self.kind == "pmos" else None
        plan = []
        for row in range(self.rows):
            ends = dummies[2 * self.dummies * row:2 * self.dummies * (row + 1)]
            plan.append((well, ends[:self.dummies] + sequence[row::self.rows] + ends[self.dummies:]))
        return plan

    def spice(self):
        lines = [f"* {self.name}: ratioed current mirror, written by wintab.primitives.mirror",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [part.spice() for part in self.devices()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self):
        parts = {part.name: part for part in self.devices()}
        drawing, self.pins = floorplan.draw_rows(self.name, parts, self.floorplan(), self.ports)
        return drawing


def default():
    """NMOS 1:4, benched at 25 uA into the input."""
    return Mirror()
