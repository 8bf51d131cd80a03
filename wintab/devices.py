# Kit devices as SPICE lines and placed PCells

import dataclasses

from wintab import tech
from wintab.layout import Pin
from wintab.mimcap import place_mim


@dataclasses.dataclass
class Mos:
    """One transistor as a kit PCell with a gate strap above its fingers."""
    name: str
    kind: str
    w: float
    l: float
    ng: int
    d: str
    g: str
    s: str
    b: str
    lead: float = 0.55

    # The gate via needs the strip pitch clear of the stubs beside it to sit over a finger
    LEAD_FREE_LENGTH = 0.44

    @property
    def finger(self):
        return self.w / self.ng

    def spice(self):
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {model} "
                f"w={self.w:.4g}u l={self.l:.4g}u ng={self.ng}")

    def width(self):
        cell_width = self.ng * (self.l + 0.38) + 0.3
        return self.lead + cell_width

    def draw(self, drawing, x, y):
        """Place with the left end of the strap at x and the bottom of Activ at y."""
        params = {"w": f"{self.w:.4g}u", "l": f"{self.l:.4g}u", "ng": str(self.ng)}
        if self.lead not in (0, 0.55):
            raise ValueError(f"{self.name}: lead is {self.lead} um, not 0 or 0.55")
        if self.lead == 0 and self.l < self.LEAD_FREE_LENGTH:
            raise ValueError(f"{self.name}: a gate via over a finger needs L {self.LEAD_FREE_LENGTH} um or more")
        cell = drawing.pcell(self.kind, params)
        origin = x + self.lead
        drawing.place(cell, origin, y)
        strips = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda item: item.left)
        strips = _distinct(strips)
        gates = sorted(_distinct(drawing.shapes_of(cell, "GatPoly")), key=lambda item: item.left)
        if len(strips) != self.ng + 1 or len(gates) != self.ng:
            raise RuntimeError(f"{self.name}: unexpected PCell geometry "
                               f"({len(strips)} strips, {len(gates)} gates)")
        top = y + self.finger
        pins = []

        # Via on each source and drain strip
        for index, strip in enumerate(strips):
            center = origin + strip.center().x
            net = self.s if index % 2 == 0 else self.d
            drawing.box("Metal1", center - 0.105, top - 0.29, center + 0.105, top)
            drawing.via(1, center, top - 0.145)
            pins.append(Pin(net, center, top - 0.145))

        # Gate strap with contacts and one via at its left end, or over the middle finger
        centers = [origin + gate.center().x for gate in gates]
        if self.lead:
            left = x
            contacts = [x + 0.15] + centers
            gate_x = x + 0.15
        else:
            left = origin + gates[0].left
            contacts = centers
            gate_x = tech.snap(centers[len(centers) // 2])
        right = max(origin + gates[-1].right, contacts[-1] + 0.16)
        drawing.box("GatPoly", left, top + 0.14, right, top + 0.44)
        for gate in gates:
            drawing.box("GatPoly", origin + gate.left, top, origin + gate.right, top + 0.44)
        for center in contacts:
            drawing.box("Cont", center - 0.08, top + 0.21, center + 0.08, top + 0.37)
        drawing.box("Metal1", left + 0.005, top + 0.19, right, top + 0.42)
        drawing.via(1, gate_x, top + 0.305)
        pins.append(Pin(self.g, gate_x, top + 0.305))
        return pins, top + 0.44


@dataclasses.dataclass
class Resistor:
    """An rppd string of equal segments in series, joined by Metal1 bridges."""
    name: str
    segments: int
    w: float
    l: float
    a: str
    b: str
    bulk: str = "vss"

    # Least pitch. The kit's PCell draws EXTBlock and SalBlock 0.2 um past the body on each
    # side, and a lower end pin's Metal1 reaches 0.48 um past the body.
    PITCH = 1.7
    BLOCK_OVERHANG = 0.2
    PIN_REACH = 0.48

    def nodes(self):
        return [self.a] + [f"{self.name.lower()}_{index}" for index in range(1, self.segments)] + [self.b]

    def spice(self):
        nodes = self.nodes()
        return "\n".join(
            f"X{self.name}_{index} {nodes[index]} {nodes[index + 1]} {self.bulk} rppd "
            f"w={self.w:.4g}u l={self.l:.4g}u b=0"
            for index in range(self.segments))

    def pitch(self):
        """At least 1.7 um, and wider where the segments' EXTBlock and SalBlock would come too close."""
        space = max(tech.RULES["EXTB.b"], tech.RULES["Sal.b"])
        return max(self.PITCH, tech.snap(self.w + 2 * self.BLOCK_OVERHANG + space))

    def width(self):
        last = max(self.PITCH, self.w + self.PIN_REACH)
        return (self.segments - 1) * self.pitch() + last + 0.2

    def draw(self, drawing, x, y):
        cell = drawing.pcell("rppd", {"w": f"{self.w:.4g}u", "l": f"{self.l:.4g}u"})
        pads = sorted(drawing.shapes_of(cell, "Metal1"), key=lambda item: item.bottom)
        low_pad, high_pad = pads[0], pads[-1]
        offset = -low_pad.bottom
        origins = [x + 0.2 + index * self.pitch() for index in range(self.segments)]
        for origin in origins:
            drawing.place(cell, origin, y + offset)

        # Bridge alternate ends
        for index in range(self.segments - 1):
            pad = high_pad if index % 2 == 0 else low_pad
            left = origins[index] + pad.left
            right = origins[index + 1] + pad.right
            drawing.box("Metal1", left, y + offset + pad.bottom, right, y + offset + pad.top)

        # End pins, the lower one taken up beside the body
        pins = []
        ends = [(origins[0], low_pad, self.a)]
        last_pad = high_pad if self.segments % 2 == 1 else low_pad
        ends.append((origins[-1], last_pad, self.b))
        for origin, pad, net in ends:
            middle = y + offset + pad.center().y
            if pad is low_pad:
                reach = origin + pad.right + 0.5
                drawing.box("Metal1", origin + pad.left, y + offset + pad.bottom,
                            reach, y + offset + pad.top)
                drawing.via(1, reach - 0.145, middle)
                pins.append(Pin(net, reach - 0.145, middle))
            else:
                # Snap the centre, or a width on an odd 5 nm step leaves the via 185 nm wide
                center = tech.snap(origin + pad.center().x)
                drawing.via(1, center, middle)
                pins.append(Pin(net, center, middle))
        return pins, y + offset + high_pad.top


@dataclasses.dataclass
class Mim:
    """A cap_cmim, top plate first, brought down to Metal4 pads."""
    name: str
    w: float
    l: float
    top: str
    bottom: str

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} cap_cmim w={self.w:.4g}u l={self.l:.4g}u"

    def draw(self, drawing, x, y):
        pins = place_mim(drawing.layout, drawing.cell, x, y, self.w, self.l)
        return pins


def _distinct(boxes):
    unique = []
    for item in boxes:
        if not any(item == other for other in unique):
            unique.append(item)
    merged = []
    for item in sorted(unique, key=lambda box: (box.left, box.bottom)):
        if merged and merged[-1].overlaps(item):
            merged[-1] = merged[-1] + item
        else:
            merged.append(item)
    return merged
