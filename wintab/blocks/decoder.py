# Shared 3-to-8 decoder

import dataclasses
import re

from wintab import layout, units
from wintab.devices import Mos
from wintab.primitives.rppd_array import finish

BITS = 3
CODES = 2 ** BITS
PORTS = [f"b{bit}" for bit in range(BITS)] + [f"g{code}" for code in range(CODES)] + ["vdd", "vss"]

LOGIC_WIDTH = units.Quantity("m", 0.3e-6, 5e-6)

# Column pitch in um, the least that keeps a drain line 0.21 um from the next gate line on Metal2
COLUMN_PITCH = 1.47
SOURCE = 0.7
DRAIN = 1.21
OVER_PMOS = ("b0", "b1", "b2", "b0n")
LOGIC_LENGTH = units.Quantity("m", 0.13e-6, 1e-6)


@dataclasses.dataclass
class Decoder(units.Checked):
    name: str = "decoder"
    nmos_width: float = units.field(LOGIC_WIDTH, 0.5e-6)
    pmos_width: float = units.field(LOGIC_WIDTH, 1.0e-6)
    stack_width: float = units.field(LOGIC_WIDTH, 1.5e-6)
    logic_length: float = units.field(LOGIC_LENGTH, 0.13e-6)

    @property
    def ports(self):
        return list(PORTS)

    @staticmethod
    def literals(code):
        """Gate inputs of the NOR that selects a code: b_i where bit i is 0, its inverse where 1."""
        return [f"b{bit}n" if code >> bit & 1 else f"b{bit}" for bit in range(BITS)]

    def devices(self):
        length = self.logic_length * 1e6
        nmos, pmos, stack = self.nmos_width * 1e6, self.pmos_width * 1e6, self.stack_width * 1e6
        parts = []

        # Input inverters
        for bit in range(BITS):
            parts.append(Mos(f"MIN{bit}", "nmos", nmos, length, 1, f"b{bit}n", f"b{bit}", "vss", "vss"))
            parts.append(Mos(f"MIP{bit}", "pmos", pmos, length, 1, f"b{bit}n", f"b{bit}", "vdd", "vdd"))

        # One three-input NOR for each code, series PMOS from vdd down to the gate line
        for code in range(CODES):
            inputs = self.literals(code)
            output = f"g{code}"
            chain = ["vdd", f"d{code}a", f"d{code}b", output]
            for index, signal in enumerate(inputs):
                parts.append(Mos(f"MN{code}_{index}", "nmos", nmos, length, 1, output, signal, "vss", "vss"))
                parts.append(Mos(f"MP{code}_{index}", "pmos", stack, length, 1,
                                 chain[index + 1], signal, chain[index], "vdd"))
        return parts

    def draw(self):
        drawing = layout.Drawing(self.name)
        router = PackedRouter(drawing)
        left = 2.2
        well_left, bottom = left - 0.6, 1.6
        parts = self.devices()
        pmos = [part for part in parts if part.kind == "pmos"]
        nmos = [part for part in parts if part.kind == "nmos"]
        columns = [left + index * COLUMN_PITCH for index in range(len(pmos))]

        # PMOS row in an n-well with its ntap ring
        low = bottom + 1.1
        upper = [part.draw(drawing, x, low)[0] for part, x in zip(pmos, columns)]
        row_top = max(low + part.finger + 0.44 for part in pmos)

        # One pSD over the row, because the PCells' own pSD stands 0.30 um apart at this pitch (pSD.b)
        highest = max(part.finger for part in pmos)
        drawing.box("pSD", columns[0] + 0.37, low - 0.3, columns[-1] + 1.54, low + highest + 0.3)
        well_top = row_top + 0.6
        well_right = columns[-1] + pmos[-1].width() + 0.6
        drawing.box("NWell", well_left - 0.24, bottom - 0.24, well_right + 0.24, well_top + 0.24)
        layout.ring(drawing, well_left, bottom, well_right, well_top, "ntap")

        # Tie sources to the well ring and join each series stack below its row
        for index, (part, x) in enumerate(zip(pmos, columns)):
            if part.s == "vdd":
                drawing.box("Metal1", x + SOURCE - 0.08, bottom + 0.3, x + SOURCE + 0.08, low + 0.1)
            if index + 1 < len(pmos) and pmos[index + 1].s == part.d:
                after = columns[index + 1]
                drawing.box("Metal1", x + DRAIN - 0.08, low - 0.5, x + DRAIN + 0.08, low + 0.1)
                drawing.box("Metal1", after + SOURCE - 0.08, low - 0.5, after + SOURCE + 0.08, low + 0.1)
                drawing.box("Metal1", x + DRAIN - 0.08, low - 0.5, after + SOURCE + 0.08, low - 0.25)

        # NMOS row just clear of the ptap bar that takes its sources
        bar = well_top + 0.9
        high = bar + 0.7
        lower = [part.draw(drawing, x, high)[0] for part, x in zip(nmos, columns)]
        for x in columns:
            drawing.box("Metal1", x + SOURCE - 0.08, bar + 0.2, x + SOURCE + 0.08, high + 0.1)

        # Gates and outputs run straight up from each PMOS to the NMOS of its column
        for pins, below in zip(lower, upper):
            nets = {pin.net: pin for pin in pins}
            for pin in below:
                if pin.net in nets and abs(nets[pin.net].x - pin.x) < 1e-6:
                    drawing.box("Metal2", pin.x - 0.1, pin.y - 0.145, pin.x + 0.1, nets[pin.net].y + 0.1)
                else:
                    drawing.box("Metal2", pin.x - 0.1, pin.y - 0.38, pin.x + 0.1, pin.y + 0.38)

        # Gates and drains of the NMOS row down to tracks that cross the vertical lines
        channel = []
        for part, pins in zip(nmos, lower):
            for pin in pins:
                if pin.net == part.s:
                    drawing.box("Metal2", pin.x - 0.1, pin.y - 0.38, pin.x + 0.1, pin.y + 0.38)
                else:
                    channel.append(pin)

        # The gate-only nets run over the PMOS row, and the outputs, which would meet the series
        # nodes' pads there, between the rows
        over = [pin for pin in channel if pin.net in OVER_PMOS]
        router.channel(low - 0.2 - layout.CHANNEL_MARGIN, over)
        router.channel(row_top, [pin for pin in channel if pin.net not in OVER_PMOS])
        ring_piece = (well_left + 0.02, bottom + 0.02, well_left + 0.34, bottom + 0.34)
        finish(self, drawing, router, {"vdd": ("Metal1", ring_piece)}, right_margin=0.8, top_margin=0.6)

        # A ptap bar under the NMOS row ties its sources
        ring_left, _, ring_right, _ = self.ring
        tap_bar(drawing, ring_left, ring_right, bar)
        return drawing

    def spice(self):
        lines = [f"* {self.name}: 3-to-8 decoder for the banks, written by wintab.blocks.decoder",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [part.spice() for part in self.devices()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


class PackedRouter(layout.Router):
    """One channel whose nets share a track wherever their spans leave room."""

    GAP = 0.6

    @classmethod
    def pack(cls, pins):
        """Nets grouped into rows whose spans keep GAP apart."""
        spans = {}
        for pin in pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        rows = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            high = max(high + 0.145, low - 0.145 + 0.8)
            for row in rows:
                if row[-1][1] + cls.GAP <= low - 0.145:
                    row.append((net, high))
                    break
            else:
                rows.append([(net, high)])
        return [[net for net, _ in row] for row in rows]

    def channel(self, bottom, pins, extra=()):
        rows = self.pack(pins)
        tracks = {net: bottom + layout.CHANNEL_MARGIN + index * layout.TRACK_PITCH
                  for index, row in enumerate(rows) for net in row}
        self.channels.append({"pins": list(pins), "tracks": tracks, "extra": {}})
        return bottom + 2 * layout.CHANNEL_MARGIN + max(0, len(rows) - 1) * layout.TRACK_PITCH, tracks


def tap_bar(drawing, x1, x2, y, width=0.36):
    """A ptap strip from x1 to x2 with its bottom at y, joined to the ring at both ends."""
    drawing.box("Activ", x1, y, x2, y + width)
    drawing.box("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + width + 0.03)
    drawing.box("Metal1", x1 + 0.02, y + 0.02, x2 - 0.02, y + width - 0.02)
    start, stop = x1 + width + 0.3, x2 - width - 0.3
    count = int((stop - start) / 0.5) + 1
    for index in range(count):
        drawing.square("Cont", start + index * 0.5, y + width / 2, 0.16)


def evaluate(netlist, inputs, outputs, supply="vdd", ground="vss"):
    """Logic levels of the outputs of a static CMOS netlist, by switch-level relaxation.

    inputs maps nets to 0 or 1. An output driven to both rails, or to neither, raises.
    """
    devices = []
    for line in netlist.splitlines():
        match = MOS_LINE.match(line)
        if match:
            drain, gate, source, model = match.groups()
            devices.append((model.endswith("nmos"), drain, gate, source))
    if not devices:
        raise ValueError("the netlist holds no transistor")
    levels = dict(inputs)
    levels[supply], levels[ground] = 1, 0
    for _ in range(len(devices) + 1):
        reach = {level: _reached(devices, levels, rail, {supply, ground} - {rail})
                 for rail, level in ((supply, 1), (ground, 0))}
        update = {}
        for net in reach[0] | reach[1]:
            if net in inputs or net in (supply, ground):
                continue
            if net in reach[0] and net in reach[1]:
                raise ValueError(f"{net} is driven to both rails")
            update[net] = 1 if net in reach[1] else 0
        if all(levels.get(net) == level for net, level in update.items()):
            break
        levels.update(update)
    missing = [net for net in outputs if net not in levels]
    if missing:
        raise ValueError(f"nothing drives {', '.join(missing)}")
    return {net: levels[net] for net in outputs}


MOS_LINE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\b")


def _reached(devices, levels, rail, stops):
    reached = {rail}
    frontier = [rail]
    while frontier:
        net = frontier.pop()
        for is_nmos, drain, gate, source in devices:
            if levels.get(gate) != (1 if is_nmos else 0):
                continue
            for a, b in ((drain, source), (source, drain)):
                if a == net and b not in reached and b not in stops:
                    reached.add(b)
                    frontier.append(b)
    return reached
