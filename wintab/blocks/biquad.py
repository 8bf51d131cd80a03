# Thomas biquad section

import dataclasses
import os
import sys

from wintab import layout, tech, units
from wintab.assembly import Assembly
from wintab.blocks import bank, bias, caparray, decoder, opamp
from wintab.devices import Resistor

PORTS = ["inp", "inn", "lpp", "lpn", "bpp", "bpn", "b0", "b1", "b2", "vcm", "vdd", "vss"]

# Each bank as (name, driven end, summing node); R3 is crossed to invert
BANKS = [
    ("R1p", "inp", "s1p"), ("R1n", "inn", "s1n"),
    ("RQp", "bpp", "s1p"), ("RQn", "bpn", "s1n"),
    ("R3p", "lpn", "s1p"), ("R3n", "lpp", "s1n"),
    ("R2p", "bpp", "s2p"), ("R2n", "bpn", "s2n"),
]

# Integrating branches for the op-amp loop benches as (subcircuit, capacitor, lead prefix, ports)
BRANCHES = [
    ("branch_c1", "XC1", "RL1", ["bpp", "bpn", "s1p", "s1n", "vss"]),
    ("branch_c2", "XC2", "RL2", ["lpp", "lpn", "s2p", "s2n", "vss"]),
]
BRANCHES_FILE = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", "..", "benches", "branches.inc"))

# Floor plan, in um
GAP = 5.0
LEAD_GAP = 7.0
EDGE = 8.0
CHANNEL = 6.5
RAIL = 1.6
RAIL_GAP = 0.6
BANK_GAP = 1.5

# Nets in the order they are routed, the summing nodes first while the grid is empty
ROUTE_ORDER = ["s1p", "s1n", "s2p", "s2n", "l1p", "l1n", "l2p", "l2n", "bpp", "bpn", "lpp", "lpn",
               "vcm", "ibp1", "ibo1", "ibp2", "ibo2"] + [f"g{code}" for code in range(8)] + \
              ["b0", "b1", "b2", "inp", "inn", "vdd", "vss"]

LEAD_WIDTH = units.Quantity("m", 0.5e-6, 10e-6)
LEAD_LENGTH = units.Quantity("m", 0.5e-6, 50e-6)


@dataclasses.dataclass
class Biquad(units.Checked):
    name: str = "biquad"

    # Phase lead in series with each integrating capacitor, rppd w x l
    lead1_width: float = units.field(LEAD_WIDTH, 2e-6)
    lead1_length: float = units.field(LEAD_LENGTH, 1.58e-6)
    lead2_width: float = units.field(LEAD_WIDTH, 2e-6)
    lead2_length: float = units.field(LEAD_LENGTH, 2.82e-6)

    @property
    def ports(self):
        return list(PORTS)

    def cells(self):
        """Every subcell the section instantiates, each once."""
        return [opamp.oa1(), opamp.oa2(), bias.bias(), decoder.Decoder(), bank.Bank(), caparray.c1(), caparray.c2()]

    def instances(self):
        first, second, reference, logic, resistor, c1, c2 = self.cells()
        lines = []

        # Bias and vcm
        lines.append(_instance("Xbias", {"ibp1": "ibp1", "ibp2": "ibp2", "ibo1": "ibo1", "ibo2": "ibo2",
                                         "vcm": "vcm", "vdd": "vdd", "vss": "vss"}, reference))

        # Lossy integrator, output on the bandpass pins
        lines.append(_instance("Xoa1", {"inp": "s1n", "inn": "s1p", "outp": "bpp", "outn": "bpn", "vcm": "vcm",
                                        "ibp": "ibp1", "ibo": "ibo1", "vdd": "vdd", "vss": "vss"}, first))

        # Integrator, output on the lowpass pins
        lines.append(_instance("Xoa2", {"inp": "s2n", "inn": "s2p", "outp": "lpp", "outn": "lpn", "vcm": "vcm",
                                        "ibp": "ibp2", "ibo": "ibo2", "vdd": "vdd", "vss": "vss"}, second))

        # One decoder for every bank
        lines.append(_instance("Xdec", {port: port for port in logic.ports}, logic))

        # Banks
        gate_lines = {f"g{code}": f"g{code}" for code in range(decoder.CODES)}
        for name, driven, summing in BANKS:
            lines.append(_instance(f"X{name}", {"top": driven, "sum": summing, **gate_lines, "vss": "vss"},
                                   resistor))

        # Integrating capacitors, top plate on the summing node
        lines.append(_instance("XC1", {"top_p": "s1p", "bottom_p": "l1p", "top_n": "s1n", "bottom_n": "l1n",
                                       "vss": "vss"}, c1))
        lines.append(_instance("XC2", {"top_p": "s2p", "bottom_p": "l2p", "top_n": "s2n", "bottom_n": "l2n",
                                       "vss": "vss"}, c2))
        return lines

    def leads(self):
        one = (round(self.lead1_width * 1e6, 3), round(self.lead1_length * 1e6, 3))
        two = (round(self.lead2_width * 1e6, 3), round(self.lead2_length * 1e6, 3))
        return [
            Resistor("RL1p", 1, *one, "bpp", "l1p"), Resistor("RL1n", 1, *one, "bpn", "l1n"),
            Resistor("RL2p", 1, *two, "lpp", "l2p"), Resistor("RL2n", 1, *two, "lpn", "l2n"),
        ]

    def branches(self):
        """Each integrating capacitor with its two leads, as the section draws them, in a subcircuit."""
        lines = []
        for name, capacitor, lead, ports in BRANCHES:
            body = [line for line in self.instances() if line.split()[0] == capacitor]
            body += [part.spice() for part in self.leads() if part.name.startswith(lead)]
            if len(body) != 3:
                raise ValueError(f"{name}: expected {capacitor} and two {lead} leads, found {len(body)} parts")
            nets = {net for line in body for net in _nets(line)}
            if set(ports) - nets:
                raise ValueError(f"{name}: ports {sorted(set(ports) - nets)} touch no part")

            # A net inside the branch that another part also uses would be cut off in the benches
            others = {net for line in self.instances() if line.split()[0] != capacitor for net in _nets(line)}
            if (nets - set(ports)) & others:
                raise ValueError(f"{name}: nets {sorted((nets - set(ports)) & others)} leave the branch")
            lines += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
        return lines

    def spice(self):
        lines = [f"* {self.name}: Thomas biquad section, written by wintab.blocks.biquad",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.instances()
        lines += [part.spice() for part in self.leads()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self):
        first, second, reference, logic, resistor, c1, c2 = self.cells()
        drawings = {cell.name: cell.draw() for cell in (first, second, reference, logic, resistor, c1, c2)}
        leads = {name: Lead(f"lead_{name.lower()}", *size) for name, size in
                 (("RL1", (self.lead1_width, self.lead1_length)), ("RL2", (self.lead2_width, self.lead2_length)))}
        lead_drawings = {name: lead.draw() for name, lead in leads.items()}

        # Column widths and the core's height
        def size(cell, turned=False):
            box = drawings[cell.name].cell.dbbox()
            return (box.height(), box.width()) if turned else (box.width(), box.height())

        bank_width, bank_height = size(resistor)
        first_width, first_height = size(first)
        second_width, second_height = size(second)
        c1_width, c1_height = size(c1, turned=True)
        c2_width, c2_height = size(c2, turned=True)
        bias_width, bias_height = size(reference)
        logic_width, logic_height = size(logic)
        first_axis = _axis(first)
        second_axis = _axis(second)
        half = max(c1_height / 2, c2_height / 2, 3 * bank_height,
                   second_axis + BANK_GAP + bank_height, second_height - second_axis + BANK_GAP + bank_height)

        x_logic = EDGE
        x_bank = x_logic + max(bias_width, logic_width) + GAP
        x_first = x_bank + bank_width + GAP
        x_c1 = x_first + first_width + GAP
        x_second = x_c1 + c1_width + LEAD_GAP
        x_c2 = x_second + second_width + GAP
        right = x_c2 + c2_width + LEAD_GAP + EDGE
        bottom_core = 2 * (RAIL + RAIL_GAP) + RAIL_GAP + CHANNEL
        axis = bottom_core + half
        top = axis + half + CHANNEL + 2 * (RAIL + RAIL_GAP) + RAIL_GAP

        block = Assembly(self.name, 0.3, 0.3, right - 0.3, top - 0.3)
        self.assembly = block

        # Cells
        block.place("Xbias", reference, drawings[reference.name], x_logic, axis - bias_height / 2)
        block.place("Xdec", logic, drawings[logic.name], x_logic, axis + half - logic_height)
        column = {"R3": 0, "RQ": 1, "R1": 2}
        for name, _, _ in BANKS:
            kind, half_name = name[:2], name[-1]
            if kind == "R2":
                # Mirrored about the axis, clear of OA2 on its taller side
                offset = max(second_axis, second_height - second_axis) + BANK_GAP
                y = axis + offset if half_name == "p" else axis - offset - bank_height
                x = x_second
            else:
                y = axis + column[kind] * bank_height if half_name == "p" \
                    else axis - (column[kind] + 1) * bank_height
                x = x_bank
            block.place(f"X{name}", resistor, drawings[resistor.name], x, y, mirror=half_name == "n")
        block.place("Xoa1", first, drawings[first.name], x_first, axis - first_axis)
        block.place("Xoa2", second, drawings[second.name], x_second, axis - second_axis)
        block.place("XC1", c1, drawings[c1.name], x_c1, axis - c1_height / 2, rotation=270)
        block.place("XC2", c2, drawings[c2.name], x_c2, axis - c2_height / 2, rotation=270)

        # Leads beside the arrays' outer corners, at the bottom plates' ends
        for name, x_array, width, height in (("RL1", x_c1, c1_width, c1_height), ("RL2", x_c2, c2_width, c2_height)):
            lead_box = lead_drawings[name].cell.dbbox()
            x = x_array + width + (LEAD_GAP - lead_box.width()) / 2
            block.place(f"{name}p", leads[name], lead_drawings[name], x, axis + height / 2 - lead_box.height() - 1.0)
            block.place(f"{name}n", leads[name], lead_drawings[name], x, axis - height / 2 + 1.0, mirror=True)

        # Supply rails, vss outside, and their straps at both ends
        rails = {"vss": [(RAIL_GAP, RAIL_GAP + RAIL), (top - RAIL_GAP - RAIL, top - RAIL_GAP)],
                 "vdd": [(2 * RAIL_GAP + RAIL, 2 * (RAIL_GAP + RAIL)),
                         (top - 2 * (RAIL_GAP + RAIL), top - 2 * RAIL_GAP - RAIL)]}
        straps = {"vss": [(RAIL_GAP, RAIL_GAP + RAIL), (right - RAIL_GAP - RAIL, right - RAIL_GAP)],
                  "vdd": [(2 * RAIL_GAP + RAIL, 2 * (RAIL_GAP + RAIL)),
                          (right - 2 * (RAIL_GAP + RAIL), right - 2 * RAIL_GAP - RAIL)]}
        self.pins = {}
        for net in ("vss", "vdd"):
            for low, high in rails[net]:
                block.rail(net, "Metal3", (RAIL_GAP, low, right - RAIL_GAP, high))
            for low, high in straps[net]:
                block.rail(net, "Metal4", (low, RAIL_GAP, high, top - RAIL_GAP))
                for rail_low, rail_high in rails[net]:
                    block.via_array("Via3", (low, rail_low, high, rail_high))
            low, high = rails[net][0]
            self.pins[net] = ("Metal3", (RAIL_GAP + 4.0, low, RAIL_GAP + 5.0, high))

        # Ports at the edges
        edge_pins = {
            "inp": ("left", axis + 2 * bank_height + 15.0), "inn": ("left", axis - 2 * bank_height - 15.0),
            "b0": ("left", axis + half - 3.0), "b1": ("left", axis + half - 4.2), "b2": ("left", axis + half - 5.4),
            "vcm": ("left", axis - half + 6.0),
            "lpp": ("right", axis + 6.0), "lpn": ("right", axis - 6.0),
            "bpp": ("right", axis + 18.0), "bpn": ("right", axis - 18.0),
        }
        for port, (side, y) in edge_pins.items():
            x = 2 * (RAIL + RAIL_GAP) + 0.8 if side == "left" else right - 2 * (RAIL + RAIL_GAP) - 0.8
            _, box = block.node_pin(port, "Metal3", x, y, 0.0 if side == "left" else right)
            self.pins[port] = ("Metal3", (box.left, box.bottom, box.right, box.top))

        # Summing nodes: every bank's sum, the op-amp input by both ends of its track, the top plates
        for suffix, first_input, second_input in (("p", "inn", "inn"), ("n", "inp", "inp")):
            side = "top" if suffix == "p" else "bottom"
            for kind in ("R1", "RQ", "R3"):
                block.terminal(f"s1{suffix}", f"X{kind}{suffix}", "sum", None, "Metal4")
            block.joined(f"s1{suffix}", ("Xoa1", first_input, "left", "Metal3"),
                         ("Xoa1", first_input, "right", "Metal3"))
            block.terminal(f"s1{suffix}", "XC1", f"top_{suffix}", side, "Metal4")
            block.terminal(f"s2{suffix}", f"XR2{suffix}", "sum", None, "Metal4")
            block.joined(f"s2{suffix}", ("Xoa2", second_input, "left", "Metal3"),
                         ("Xoa2", second_input, "right", "Metal3"))
            block.terminal(f"s2{suffix}", "XC2", f"top_{suffix}", side, "Metal4")

            # Bottom plates through the leads
            block.terminal(f"l1{suffix}", "XC1", f"bottom_{suffix}", side, "Metal4")
            block.terminal(f"l1{suffix}", f"RL1{suffix}", "b", None, "Metal3")
            block.terminal(f"l2{suffix}", "XC2", f"bottom_{suffix}", side, "Metal4")
            block.terminal(f"l2{suffix}", f"RL2{suffix}", "b", None, "Metal3")

        # Outputs: op-amp, the banks they drive, the lead and the pin
        for suffix in ("p", "n"):
            other = "n" if suffix == "p" else "p"
            block.joined(f"bp{suffix}", ("Xoa1", f"out{suffix}", "left", "Metal3"),
                         ("Xoa1", f"out{suffix}", "right", "Metal3"))
            block.terminal(f"bp{suffix}", f"XRQ{suffix}", "top", "left", "Metal3")
            block.terminal(f"bp{suffix}", f"XR2{suffix}", "top", "left", "Metal3")
            block.terminal(f"bp{suffix}", f"RL1{suffix}", "a", None, "Metal3")
            block.joined(f"lp{suffix}", ("Xoa2", f"out{suffix}", "left", "Metal3"),
                         ("Xoa2", f"out{suffix}", "right", "Metal3"))
            block.terminal(f"lp{suffix}", f"XR3{other}", "top", "left", "Metal3")
            block.terminal(f"lp{suffix}", f"RL2{suffix}", "a", None, "Metal3")
            block.terminal(f"in{suffix}", f"XR1{suffix}", "top", "left", "Metal3")

        # Bias lines and vcm
        for port, amplifier, amplifier_port in (("ibp1", "Xoa1", "ibp"), ("ibo1", "Xoa1", "ibo"),
                                                ("ibp2", "Xoa2", "ibp"), ("ibo2", "Xoa2", "ibo")):
            block.terminal(port, "Xbias", port, "right", "Metal3")
            block.terminal(port, amplifier, amplifier_port, "left", "Metal3")
        block.terminal("vcm", "Xbias", "vcm", "right", "Metal3")
        block.terminal("vcm", "Xoa1", "vcm", "left", "Metal3")
        block.terminal("vcm", "Xoa2", "vcm", "left", "Metal3")

        # Code lines from the decoder to every bank
        for code in range(decoder.CODES):
            block.terminal(f"g{code}", "Xdec", f"g{code}", "top", "Metal3")
            for name, _, _ in BANKS:
                block.terminal(f"g{code}", f"X{name}", f"g{code}", None, "Metal4")
        for code in range(3):
            block.terminal(f"b{code}", "Xdec", f"b{code}", "left", "Metal3")

        # Supplies of every cell
        for placed, port, side in (("Xbias", "vdd", "left"), ("Xbias", "vss", "left"), ("Xoa1", "vdd", "left"),
                                   ("Xoa1", "vss", "left"), ("Xoa2", "vdd", "left"), ("Xoa2", "vss", "left"),
                                   ("Xdec", "vdd", None), ("Xdec", "vss", "left"),
                                   ("XC1", "vss", "top"), ("XC2", "vss", "top")):
            block.terminal(port, placed, port, side, "Metal3")
        for name, _, _ in BANKS:
            block.terminal("vss", f"X{name}", "vss", "left", "Metal3")

        block.route(ROUTE_ORDER)

        # Labels and boundary
        for port, (layer, box) in self.pins.items():
            block.drawing.label(layer, port, *box)
        block.drawing.box("prBoundary", 0, 0, right, top)
        return block.drawing


class Lead:
    """A phase-lead resistor as a small cell, its ends brought up to Metal2 pads."""

    ports = ["a", "b"]

    def __init__(self, name, width, length):
        self.name = name
        self.resistor = Resistor(name, 1, round(width * 1e6, 3), round(length * 1e6, 3), "a", "b")

    def draw(self):
        drawing = layout.Drawing(self.name)
        pins, _ = self.resistor.draw(drawing, 0.0, 0.0)
        self.pins = {}
        for pin in pins:
            box = (pin.x - 0.19, pin.y - 0.19, pin.x + 0.19, pin.y + 0.19)
            drawing.box("Metal2", *box)
            self.pins[pin.net] = ("Metal2", box)
        return drawing


def _axis(amplifier):
    """Height of the middle of an op-amp's two input tracks above its bottom."""
    ys = [(box[1] + box[3]) / 2 for port in ("inp", "inn") for box in [amplifier.pins[port][1]]]
    return sum(ys) / 2


def _nets(line):
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1]


def _instance(name, nets, cell):
    missing = [port for port in cell.ports if port not in nets]
    unknown = [port for port in nets if port not in cell.ports]
    if missing or unknown:
        raise ValueError(f"{name}: ports of {cell.name} missing {missing}, unknown {unknown}")
    return f"{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def branches_text(section=None):
    section = section or Biquad()
    lines = ["* Generated by wintab.blocks.biquad (python -m wintab.blocks.biquad) from the Biquad defaults; "
             "do not edit",
             "* C1 and C2 with their leads, for the op-amp loop benches"]
    return "\n".join(lines + section.branches()) + "\n"


def check_branches(path=BRANCHES_FILE):
    """Raise unless the file holds exactly what the generator writes now."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; run python -m wintab.blocks.biquad")
    with open(path) as handle:
        if handle.read() != branches_text():
            raise ValueError(f"{path} is stale; run python -m wintab.blocks.biquad and commit it")


def main(argv=None):
    path = (argv if argv is not None else sys.argv[1:]) or [BRANCHES_FILE]
    with open(path[0], "w") as handle:
        handle.write(branches_text())
    print(f"wrote {os.path.normpath(path[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
