# rppd unit array with switch taps

import dataclasses

from wintab import layout, units
from wintab.devices import Mos

UNIT_WIDTH = units.Quantity("m", 0.5e-6, 10e-6)
UNIT_LENGTH = units.Quantity("m", 0.5e-6, 20e-6)
SWITCH_WIDTH = units.Quantity("m", 1e-6, 50e-6)
SWITCH_LENGTH = units.Quantity("m", 0.13e-6, 1e-6)
FINGERS = units.Quantity("", 1, 32)
TAP_COUNT = units.Quantity("", 1, 200)

# Switch fingers are snapped to this step so that the PCell draws exactly the netlist width
FINGER_STEP = 0.01


@dataclasses.dataclass
class RppdArray(units.Checked):
    name: str = "rppd_array"
    unit_width: float = units.field(UNIT_WIDTH, 3.36e-6)
    unit_length: float = units.field(UNIT_LENGTH, 0.5e-6)
    taps: tuple = (42, 45, 48, 51, 54, 57, 61, 65)
    switch_width: float = units.field(SWITCH_WIDTH, 10e-6)
    switch_length: float = units.field(SWITCH_LENGTH, 0.13e-6)
    switch_fingers: int = units.field(FINGERS, 2)

    def __post_init__(self):
        super().__post_init__()
        object.__setattr__(self, "switch_fingers", self._whole("switch_fingers", self.switch_fingers))
        self.taps = self._check_taps(self.taps)
        for width in self.switch_widths():
            SWITCH_WIDTH.parse("switch width", width * 1e-6)

    @staticmethod
    def _whole(field, value):
        if value != int(value):
            raise units.QuantityError(f"{field}: {value:g} is not a whole count")
        return int(value)

    def _check_taps(self, taps):
        if taps is None:
            raise units.QuantityError("taps: missing unit counts")
        if isinstance(taps, (str, bytes)) or not hasattr(taps, "__len__"):
            raise units.QuantityError(f"taps: {taps!r} is not a list of unit counts")
        if len(taps) < 2:
            raise units.QuantityError(f"taps: {len(taps)} tap(s), expected at least 2")
        counts = []
        for index, value in enumerate(taps):
            number = TAP_COUNT.parse(f"taps[{index}]", value)
            counts.append(self._whole(f"taps[{index}]", number))
        for index in range(1, len(counts)):
            if counts[index] <= counts[index - 1]:
                raise units.QuantityError(
                    f"taps: {counts[index]} after {counts[index - 1]} does not grow")
        return tuple(counts)

    @property
    def ports(self):
        return ["top", "sum"] + [f"g{index}" for index in range(len(self.taps))] + ["vss"]

    # Switch widths in um, inverse to the unit count of each tap
    def switch_widths(self):
        longest = self.taps[-1]
        widths = []
        for count in self.taps:
            finger = self.switch_width * 1e6 * longest / count / self.switch_fingers
            finger = round(round(finger / FINGER_STEP) * FINGER_STEP, 4)
            widths.append(round(finger * self.switch_fingers, 4))
        return widths

    def node(self, position):
        """Name of the string node after a number of units."""
        if position == 0:
            return "top"
        if position in self.taps:
            return f"tap{self.taps.index(position)}"
        return f"n{position}"

    def units(self, gate_prefix="g"):
        """Units of the string, then one dummy at each end, as (name, a, b)."""
        string = [(f"R{index}", self.node(index - 1), self.node(index))
                  for index in range(1, self.taps[-1] + 1)]
        return [("RD0", "vss", "vss")] + string + [("RD1", "vss", "vss")]

    def unit_spice(self, name, a, b):
        return (f"X{name} {a} {b} vss rppd w={self.unit_width * 1e6:.4g}u "
                f"l={self.unit_length * 1e6:.4g}u b=0")

    def switches(self, gate_prefix="g"):
        return [Mos(f"S{index}", "nmos", width, self.switch_length * 1e6, self.switch_fingers,
                    f"tap{index}", f"{gate_prefix}{index}", "sum", "vss")
                for index, width in enumerate(self.switch_widths())]

    def spice_lines(self, gate_prefix="g"):
        lines = [self.unit_spice(*unit) for unit in self.units()]
        lines += [switch.spice() for switch in self.switches(gate_prefix)]
        return lines

    def spice(self):
        lines = [f"* {self.name}: rppd unit array with switch taps, written by wintab.primitives.rppd_array",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.spice_lines()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
