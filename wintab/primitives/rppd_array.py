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
    row_units: int = units.field(FINGERS, 13)

    # Drain straps above the switches, in um
    strap_width = 0.29

    def __post_init__(self):
        super().__post_init__()
        object.__setattr__(self, "switch_fingers", self._whole("switch_fingers", self.switch_fingers))
        self.taps = self._check_taps(self.taps)
        object.__setattr__(self, "row_units", self._whole("row_units", self.row_units))
        if self.row_units % 2 == 0 or self.taps[-1] % self.row_units:
            raise units.QuantityError(
                f"row_units: {self.row_units} must be odd and divide the {self.taps[-1]} units")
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

    @property
    def rows(self):
        return self.taps[-1] // self.row_units

    def units(self):
        """Units of the string, then a dummy at each end of every row, as (name, a, b)."""
        string = [(f"R{index}", self.node(index - 1), self.node(index))
                  for index in range(1, self.taps[-1] + 1)]
        dummies = [(f"RD{index}", "vss", "vss") for index in range(2 * self.rows)]
        return string + dummies

    def unit_spice(self, name, a, b):
        return (f"X{name} {a} {b} vss rppd w={self.unit_width * 1e6:.4g}u "
                f"l={self.unit_length * 1e6:.4g}u b=0")

    def place(self, index):
        """Row and column of the string unit at a 0-based index; rows alternate direction."""
        row, step = divmod(index, self.row_units)
        column = 1 + (step if row % 2 == 0 else self.row_units - 1 - step)
        return row, column

    def switches(self, gate_prefix="g"):
        return [Mos(f"S{index}", "nmos", width, self.switch_length * 1e6, self.switch_fingers,
                    f"tap{index}", f"{gate_prefix}{index}", "sum", "vss")
                for index, width in enumerate(self.switch_widths())]

    def spice_lines(self, gate_prefix="g"):
        lines = [self.unit_spice(*unit) for unit in self.units()]
        lines += [switch.spice() for switch in self.switches(gate_prefix)]
        return lines

    def string_layout(self, drawing):
        return StringLayout(self, drawing)

    def draw_rows(self, drawing, router, x, y):
        """Switches under their taps, a channel for the gates, then the string above it."""
        string = self.string_layout(drawing)
        taps = string.tap_x(x)

        # Switches with their drains under the taps
        switches = self.switches()
        places = [tap - drain_offset(switch) for switch, tap in zip(switches, taps)]
        order = sorted(range(len(switches)), key=lambda index: places[index])
        for before, after in zip(order, order[1:]):
            if places[before] + switches[before].width() + layout.DEVICE_GAP > places[after]:
                raise RuntimeError(f"{self.name}: switches S{before} and S{after} overlap under their taps")
        gate_pins, top = [], y
        for switch, place in zip(switches, places):
            pins, switch_top = switch.draw(drawing, place, y)
            gate_pins += [pin for pin in pins if pin.net == switch.g]
            top = max(top, switch_top)
        strips = [strap_strips(drawing, switch, place, y) for switch, place in zip(switches, places)]

        # Summing bus across the switches
        bus = (min(places), y + SUM_BUS[0], max(place + switch.width() for switch, place in
                                                 zip(switches, places)), y + SUM_BUS[1])
        drawing.box("Metal3", *bus)
        for sources, _ in strips:
            for source in sources:
                via_column(drawing, 2, source, bus[1] + 0.25, bus[3] - 0.25)
        self.sum_box = bus

        # String above the gate channel, drains strapped up to their taps
        nets = {pin.net for pin in gate_pins} | {"vss"}
        channel_height = 2 * layout.CHANNEL_MARGIN + (len(nets) - 1) * layout.TRACK_PITCH
        occupied = [pin.x for pin in gate_pins] + list(taps)
        vss_pins, landings, string_top = string.draw(x, top + channel_height + 0.6, occupied)
        for (_, drain), landing in zip(strips, landings):
            drawing.box("Metal2", drain - 0.145, y + 0.1, drain + 0.145, landing + 0.145)
            if self.strap_width > 0.29:
                half = self.strap_width / 2
                drawing.box("Metal2", drain - half, top + 0.1, drain + half, landing + 0.145)
        self.top_box = string.top_box
        router.channel(top, gate_pins + vss_pins)
        return string_top

    def draw(self):
        drawing = layout.Drawing(self.name)
        router = layout.Router(drawing)
        self.draw_rows(drawing, router, 3.4, 2.2)
        finish(self, drawing, router, {"top": ("Metal2", self.top_box), "sum": ("Metal3", self.sum_box)})
        return drawing

    def spice(self):
        lines = [f"* {self.name}: rppd unit array with switch taps, written by wintab.primitives.rppd_array",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.spice_lines()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


SEGMENT_WIDTH = units.Quantity("m", 0.5e-6, 20e-6)
SEGMENT_LENGTH = units.Quantity("m", 0.5e-6, 20e-6)
BASE_SEGMENTS = units.Quantity("", 1, 14)

# The kit's rppd body is wider than drawn by this much in um, so a segment of u units is
# drawn (W + WIDTH_OFFSET)/u - WIDTH_OFFSET wide to keep its body at exactly u units.
WIDTH_OFFSET = 0.006
WIDTH_GRID = 0.005


@dataclasses.dataclass
class RppdSegments(RppdArray):
    """The string as a few rppd segments of one length, each as wide as one unit over its unit count.

    Every segment then keeps the same share of head resistance as a unit, so the taps hold their
    unit ratio at every corner with a tenth of the devices.
    """
    name: str = "rppd_segments"
    unit_width: float = units.field(SEGMENT_WIDTH, 10.19e-6)
    unit_length: float = units.field(SEGMENT_LENGTH, 2.0e-6)
    base_segments: int = units.field(BASE_SEGMENTS, 3)

    # A strap 0.29 um wide from the switch to its tap adds about 4 ohm to every code
    strap_width = 0.7

    def __post_init__(self):
        units.Checked.__post_init__(self)
        object.__setattr__(self, "switch_fingers", self._whole("switch_fingers", self.switch_fingers))
        object.__setattr__(self, "base_segments", self._whole("base_segments", self.base_segments))
        self.taps = self._check_taps(self.taps)
        if self.taps[0] % self.base_segments:
            raise units.QuantityError(
                f"base_segments: {self.base_segments} does not divide the {self.taps[0]} units of code 0")
        for count, _, _ in self.segments():
            SEGMENT_WIDTH.parse(f"width of a {count}-unit segment", self.segment_width(count) * 1e-6)
        for width in self.switch_widths():
            SWITCH_WIDTH.parse("switch width", width * 1e-6)

    def segment_width(self, count):
        """Drawn width in um of a segment of count units."""
        width = (self.unit_width * 1e6 + WIDTH_OFFSET) / count - WIDTH_OFFSET
        return round(round(width / WIDTH_GRID) * WIDTH_GRID, 4)

    def segments(self):
        """(units, a, b) of each segment along the string, base pieces first."""
        piece = self.taps[0] // self.base_segments
        counts = [piece] * self.base_segments
        counts += [after - before for before, after in zip(self.taps, self.taps[1:])]
        nodes = ["top"] + [f"n{index}" for index in range(1, self.base_segments)]
        nodes += [f"tap{index}" for index in range(len(self.taps))]
        return [(count, nodes[index], nodes[index + 1]) for index, count in enumerate(counts)]

    def units(self):
        return [(f"R{index}", a, b) for index, (_, a, b) in enumerate(self.segments())]

    def spice_lines(self, gate_prefix="g"):
        lines = [f"X{name} {a} {b} vss rppd w={self.segment_width(count):.4g}u "
                 f"l={self.unit_length * 1e6:.4g}u b=0"
                 for (name, a, b), (count, _, _) in zip(self.units(), self.segments())]
        lines += [switch.spice() for switch in self.switches(gate_prefix)]
        return lines

    def string_layout(self, drawing):
        return SegmentLayout(self, drawing)

    def spice(self):
        lines = [f"* {self.name}: rppd segment string with switch taps, written by wintab.primitives.rppd_array",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.spice_lines()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# Layout
COLUMN_GAP = 0.85
ROW_GAP = 0.9
STRAP = 1.0
CLEARANCE = 0.6
LANDING = 1.0
BRIDGE_GROWTH = 0.5
VIA_PITCH = 0.45
SUM_BUS = (1.0, 4.0)
TOP_REACH = 1.2


def via_row(drawing, low, high, y, number=1):
    """Vias of one level along x from low to high."""
    count = max(1, int((high - low) / VIA_PITCH) + 1)
    for index in range(count):
        drawing.via(number, low + index * VIA_PITCH if count > 1 else (low + high) / 2, y)


def via_column(drawing, number, x, low, high):
    count = max(1, int((high - low) / VIA_PITCH) + 1)
    for index in range(count):
        drawing.via(number, x, low + index * VIA_PITCH)


def drain_offset(switch):
    """x of the first drain strip from the left end of a placed switch."""
    scratch = layout.Drawing("offset")
    pins, _ = switch.draw(scratch, 0.0, 0.0)
    return min(pin.x for pin in pins if pin.net == switch.d)


def strap_strips(drawing, switch, x, y):
    """Widen every source and drain strip of a placed switch, with Via1 along it and Metal2 over it.

    A single via at the strip end measures near 10 ohm, which alone moves a tap ratio by
    0.3%, so each strip carries a column of vias.
    """
    scratch = layout.Drawing("strips")
    pins, _ = switch.draw(scratch, 0.0, 0.0)
    top = y + switch.finger
    sources, drain = [], None
    for pin in pins:
        if pin.net == switch.g:
            continue
        center = x + pin.x
        drawing.box("Metal1", center - 0.105, y + 0.05, center + 0.105, top)
        via_column(drawing, 1, center, y + 0.25, top - 0.6)
        if pin.net == switch.s:
            drawing.box("Metal2", center - 0.145, y + 0.1, center + 0.145, top)
            sources.append(center)
        elif drain is None:
            drain = center
    return sources, drain


def free_x(low, high, occupied, step=0.05):
    """The x nearest the middle of low..high that keeps CLEARANCE from every occupied x."""
    middle = (low + high) / 2
    count = int((high - low) / 2 / step) + 1
    for index in range(2 * count + 1):
        x = round(middle + (index + 1) // 2 * step * (1 if index % 2 else -1), 3)
        if low <= x <= high and all(abs(x - other) >= CLEARANCE for other in occupied):
            occupied.append(x)
            return x
    raise RuntimeError(f"no free x for a stub between {low:.2f} and {high:.2f}")


def draw_devices(drawing, parts, x, y):
    """Place devices left to right from x with Activ at y; return their pins, top and right end."""
    pins, top = [], y
    for part in parts:
        part_pins, part_top = part.draw(drawing, x, y)
        pins += part_pins
        top = max(top, part_top)
        x += part.width() + layout.DEVICE_GAP
    return pins, top, x - layout.DEVICE_GAP


class StringLayout:
    """Rows of identical units, bridged alternately at top and bottom, with a dummy at each row end."""

    def __init__(self, array, drawing):
        self.array = array
        self.drawing = drawing
        w, l = array.unit_width * 1e6, array.unit_length * 1e6
        self.cell = drawing.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"})
        pads = sorted(drawing.shapes_of(self.cell, "Metal1"), key=lambda item: item.bottom)
        self.low_pad, self.high_pad = pads[0], pads[-1]
        self.frame = self.cell.dbbox()
        self.pitch = w + COLUMN_GAP
        self.row_pitch = self.frame.height() + ROW_GAP

    def width(self):
        return (self.array.row_units + 1) * self.pitch + self.frame.width()

    def height(self):
        return self.array.rows * self.row_pitch - ROW_GAP

    def origin(self, x0, y0, row, column):
        return (x0 - self.frame.left + column * self.pitch,
                y0 - self.frame.bottom + row * self.row_pitch)

    def pad(self, x0, y0, row, column, high):
        ox, oy = self.origin(x0, y0, row, column)
        pad = self.high_pad if high else self.low_pad
        return (ox + pad.left, oy + pad.bottom, ox + pad.right, oy + pad.top)

    def nets(self):
        return ["top"] + [f"tap{index}" for index in range(len(self.array.taps))] + ["vss"]

    def draw(self, x0, y0, occupied):
        array, drawing = self.array, self.drawing
        count = array.taps[-1]
        last_column = array.row_units + 1

        # Units and dummies
        for index in range(count):
            drawing.place(self.cell, *self.origin(x0, y0, *array.place(index)))
        for row in range(array.rows):
            for column in (0, last_column):
                drawing.place(self.cell, *self.origin(x0, y0, row, column))

        # Bridges within a row and links between rows
        nodes = {0: self.pad(x0, y0, *array.place(0), high=False),
                 count: self.pad(x0, y0, *array.place(count - 1), high=True)}
        for index in range(count - 1):
            (row, column), (next_row, next_column) = array.place(index), array.place(index + 1)
            if row == next_row:
                high = index % array.row_units % 2 == 0
                first = self.pad(x0, y0, row, min(column, next_column), high)
                second = self.pad(x0, y0, row, max(column, next_column), high)
                box = (first[0], first[1], second[2], second[3])
                # Widen the bridge away from the bodies, because its length in Metal1 alone adds 3% to every unit
                grown = (box[0], box[1] - BRIDGE_GROWTH * (not high), box[2], box[3] + BRIDGE_GROWTH * high)
                drawing.box("Metal1", *grown)
            else:
                lower = self.pad(x0, y0, row, column, high=True)
                upper = self.pad(x0, y0, next_row, next_column, high=False)
                box = (lower[0], lower[1], lower[2], upper[3])
            drawing.box("Metal1", *box)
            nodes[index + 1] = box

        # Top end and tap landings, each with a row of vias
        left, bottom, right, top = nodes[0]
        self.top_box = (left + 0.2, bottom, left + 1.6, top)
        drawing.box("Metal2", *self.top_box)
        via_row(drawing, left + 0.3, left + 1.5, (bottom + top) / 2)
        landings = []
        for position, x in zip(array.taps, self.tap_x(x0)):
            left, bottom, right, top = nodes[position]
            middle = (bottom + top) / 2
            drawing.box("Metal2", x - LANDING, middle - 0.145, x + LANDING, middle + 0.145)
            via_row(drawing, x - LANDING + 0.1, x + LANDING - 0.1, middle)
            landings.append(middle)
        pins = []

        # Dummies strapped to vss on their outer side
        for column in (0, last_column):
            low = self.pad(x0, y0, 0, column, high=False)
            high = self.pad(x0, y0, array.rows - 1, column, high=True)
            left, right = (low[0], low[0] + STRAP) if column == 0 else (low[2] - STRAP, low[2])
            drawing.box("Metal1", left, low[1], right, high[3])
            x = free_x(low[0] + 0.2, low[2] - 0.2, occupied)
            y = (low[1] + low[3]) / 2
            drawing.via(1, x, y)
            pins.append(layout.Pin("vss", x, y))
        return pins, landings, y0 + self.height()

    def tap_x(self, x0):
        """x of each tap: the middle of the gap its bridge crosses, or the middle of the end pad."""
        array = self.array
        count = array.taps[-1]
        xs = []
        for position in array.taps:
            if position == count:
                left, _, right, _ = self.pad(0, 0, *array.place(count - 1), high=True)
                xs.append(x0 + (left + right) / 2)
                continue
            (row, column), (_, next_column) = array.place(position - 1), array.place(position)
            if column == next_column:
                raise RuntimeError(f"tap at {position} units falls on a link between rows")
            first = self.pad(0, 0, row, min(column, next_column), high=False)
            second = self.pad(0, 0, row, max(column, next_column), high=False)
            xs.append(x0 + (first[2] + second[0]) / 2)
        return xs


class SegmentLayout:
    """Segments side by side in one row, bridged alternately at top and bottom."""

    def __init__(self, string, drawing):
        self.string = string
        self.drawing = drawing
        length = string.unit_length * 1e6
        self.cells = []
        for count, _, _ in string.segments():
            width = string.segment_width(count)
            cell = drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})
            pads = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda item: item.bottom)
            self.cells.append((cell, width, pads[0], pads[-1]))
        self.lefts = []
        x = 0.0
        for _, width, _, _ in self.cells:
            self.lefts.append(x)
            x += width + COLUMN_GAP
        self.bottom = -self.cells[0][2].bottom

    def pad(self, x0, y0, index, high):
        _, _, low_pad, high_pad = self.cells[index]
        pad = high_pad if high else low_pad
        left = x0 + self.lefts[index]
        return (left + pad.left, y0 + self.bottom + pad.bottom, left + pad.right, y0 + self.bottom + pad.top)

    def tap_indices(self):
        """Index of the segment that each tap follows."""
        base = self.string.base_segments
        return [base - 1 + index for index in range(len(self.string.taps))]

    def draw(self, x0, y0, occupied):
        drawing = self.drawing
        count = len(self.cells)

        # Segments
        for index, (cell, _, _, _) in enumerate(self.cells):
            drawing.place(cell, x0 + self.lefts[index], y0 + self.bottom)

        # Bridges, widened away from the bodies
        nodes = {0: self.pad(x0, y0, 0, high=False)}
        for index in range(count - 1):
            high = index % 2 == 0
            first = self.pad(x0, y0, index, high)
            second = self.pad(x0, y0, index + 1, high)
            box = (first[0], min(first[1], second[1]), second[2], max(first[3], second[3]))
            drawing.box("Metal1", box[0], box[1] - BRIDGE_GROWTH * (not high), box[2],
                        box[3] + BRIDGE_GROWTH * high)
            nodes[index + 1] = box

        # End pad carried out past the last segment, so that the last switch keeps its pitch
        high = count % 2 == 1
        left, bottom, right, top = self.pad(x0, y0, count - 1, high)
        end = (left, bottom, right + COLUMN_GAP / 2 + LANDING, top)
        drawing.box("Metal1", end[0], end[1] - BRIDGE_GROWTH * (not high), end[2], end[3] + BRIDGE_GROWTH * high)
        nodes[count] = end

        # Top end carried out beside the first pad, because one via on a narrow pad reads 16 ohm
        left, bottom, right, top = nodes[0]
        self.top_box = (left - TOP_REACH, bottom - BRIDGE_GROWTH, right, top)
        drawing.box("Metal1", *self.top_box)
        drawing.box("Metal2", *self.top_box)
        for row in range(2):
            via_row(drawing, self.top_box[0] + 0.2, right - 0.2, self.top_box[1] + 0.2 + row * VIA_PITCH)

        # Tap landings, each with a row of vias
        landings = []
        for index, x in zip(self.tap_indices(), self.tap_x(x0)):
            left, bottom, right, top = nodes[index + 1]
            middle = (bottom + top) / 2
            reach = LANDING
            drawing.box("Metal2", x - reach, middle - 0.145, x + reach, middle + 0.145)
            via_row(drawing, x - reach + 0.1, x + reach - 0.1, middle)
            landings.append(middle)
        top = max(self.pad(x0, y0, index, True)[3] for index in range(count)) + BRIDGE_GROWTH
        return [], landings, top

    def tap_x(self, x0):
        """x of each tap: the middle of the gap its bridge crosses, or the middle of the end pad."""
        xs = []
        count = len(self.cells)
        for index in self.tap_indices():
            if index == count - 1:
                xs.append(x0 + self.pad(0, 0, index, high=False)[2] + COLUMN_GAP / 2)
                continue
            first = self.pad(0, 0, index, high=False)
            second = self.pad(0, 0, index + 1, high=False)
            xs.append(x0 + (first[2] + second[0]) / 2)
        return xs


def finish(cell, drawing, router, fixed, ring_left=0.6, right_margin=1.6, top_margin=1.0):
    """Tie vss tracks to the substrate ring, route, close the ring and label every port."""
    for entry in router.channels:
        if "vss" in entry["tracks"]:
            entry["pins"].append(layout.Pin("vss", ring_left + 0.18, 0, "stack"))
    _, spans = router.finish()
    box = drawing.bbox()
    right, top = box.right + right_margin, box.top + top_margin
    layout.ring(drawing, ring_left, 0.6, right, top, "ptap")
    drawing.box("prBoundary", 0, 0, right + 0.6, top + 0.6)
    cell.ring = (ring_left, 0.6, right, top)

    # Port labels on the first track of each port
    cell.pins = {}
    for port in cell.ports:
        if port in fixed:
            layer, box = fixed[port]
            drawing.label(layer, port, *box)
            cell.pins[port] = (layer, box)
            continue
        for index, entry in enumerate(router.channels):
            if port in entry["tracks"]:
                track_y = entry["tracks"][port]
                xs = spans[(index, port)]
                label = (min(xs) - 0.1, track_y - 0.1, min(xs) + 0.1, track_y + 0.1)
                drawing.label("Metal3", port, *label)
                cell.pins[port] = ("Metal3", label)
                break
        else:
            if port != "vss":
                raise RuntimeError(f"{cell.name}: port {port} has no track")

            # Label the ring itself where no track carries vss
            label = (ring_left + 0.02, 0.62, ring_left + 0.34, 0.94)
            drawing.label("Metal1", port, *label)
            cell.pins[port] = ("Metal1", label)
