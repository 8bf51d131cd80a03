# Thomas biquad section

import dataclasses
import os
import sys

from wintab import units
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
