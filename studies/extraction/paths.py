# Wire resistance of the section's signal paths

import argparse
import collections
import re
import sys
from pathlib import Path

import numpy as np

OUTPUTS = ["bpp", "bpn", "lpp", "lpn"]
INPUTS = ["inp", "inn"]
SUMS = {"s1p": "xoa1", "s1n": "xoa1", "s2p": "xoa2", "s2n": "xoa2"}
PLATES = ["l1p", "l1n", "l2p", "l2n"]


def base(node):
    return node.split("__")[0]


class Netlist:
    """Wire resistors and devices of a flat netlist that Magic extracted with resistance."""

    def __init__(self, path):
        self.wires = collections.defaultdict(list)
        self.devices = []
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields or fields[0][0] in "*.+":
                continue
            if fields[0][0] == "R" and not fields[0].startswith("Rfloat"):
                a, b = fields[1], fields[2]
                if base(a) == base(b):
                    self.wires[base(a)].append((a, b, float(fields[3])))
            elif fields[0][0] == "X":
                pins = [field for field in fields[1:] if "=" not in field]
                params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                self.devices.append((pins[-1], pins[:-1], params))

        # Chain the rppd segments to name the bank of each head
        self.strings = collections.defaultdict(set)
        for model, pins, params in self.devices:
            if model == "rppd":
                self.strings[base(pins[0])].add(base(pins[1]))
                self.strings[base(pins[1])].add(base(pins[0]))

    def bank_of(self, start, net):
        seen, frontier = {net, start}, [start]
        for _ in range(4):
            following = []
            for node in frontier:
                match = re.match(r"(x\w+?)_tap0$", node)
                if match:
                    return match.group(1)
                following += [other for other in self.strings[node] if other not in seen]
                seen.update(self.strings[node])
            frontier = following
        return "unknown"

    def terminals(self, net):
        """Device pins on the pieces of one net, grouped by what they are."""
        groups = collections.defaultdict(list)
        for model, pins, params in self.devices:
            for index, pin in enumerate(pins):
                if base(pin) != net:
                    continue
                if model.startswith("sg13_lv"):
                    if index == 1:
                        groups["gate " + base(pins[0]).split("_")[0]].append(pin)
                    elif index in (0, 2) and "_tap" in base(pins[2 - index]):
                        groups["switch " + base(pins[2 - index])].append(pin)
                    elif index in (0, 2):
                        groups["output stage"].append(pin)
                elif model == "rppd" and index < 2:
                    other = base(pins[1 - index])
                    if params.get("w") == "2u":
                        groups["lead"].append(pin)
                    elif params.get("w") == "0.72u":
                        groups["head " + self.bank_of(other, net)].append(pin)
                elif model == "cap_cmim" and index < 2:
                    groups["top plates" if index == 0 else "bottom plates"].append(pin)
        return groups

    def _laplacian(self, net, extra):
        nodes = sorted({node for a, b, _ in self.wires[net] for node in (a, b)} | set(extra))
        index = {node: number for number, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for a, b, ohm in self.wires[net]:
            conductance = 1.0 / max(ohm, 1e-6)
            i, j = index[a], index[b]
            matrix[i, i] += conductance
            matrix[j, j] += conductance
            matrix[i, j] -= conductance
            matrix[j, i] -= conductance
        return matrix, index

    def between(self, net, first, second):
        """Resistance between two groups of pins, each group joined."""
        matrix, index = self._laplacian(net, first + second)
        fixed = {index[node]: 1.0 for node in first}
        fixed.update({index[node]: 0.0 for node in second})
        free = np.array([i for i in range(len(index)) if i not in fixed])
        held = np.array(list(fixed))
        voltage = np.zeros(len(index))
        voltage[held] = [fixed[i] for i in held]
        if len(free):
            voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)] + 1e-12 * np.eye(len(free)),
                                            -matrix[np.ix_(free, held)] @ voltage[held])
        current = sum(matrix[index[node]] @ voltage for node in set(first))
        return 1.0 / current

    def spread(self, net, sources, sinks):
        """Series resistance of a current that the sinks share equally, the sources joined."""
        matrix, index = self._laplacian(net, sources + sinks)
        grounded = {index[node] for node in sources}
        free = np.array([i for i in range(len(index)) if i not in grounded])
        drawn = np.zeros(len(index))
        for node in sinks:
            drawn[index[node]] -= 1.0 / len(sinks)
        voltage = np.zeros(len(index))
        voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)] + 1e-12 * np.eye(len(free)), drawn[free])
        return -float(np.mean([voltage[index[node]] for node in sinks]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire resistance of the section's signal paths")
    parser.add_argument("netlist", help="the section's extracted flat netlist")
    arguments = parser.parse_args(argv)
    netlist = Netlist(arguments.netlist)
    print(f"read {arguments.netlist}")

    # Measure from each output stage to the bank heads, the lead and the pin
    for net in OUTPUTS:
        groups = netlist.terminals(net)
        stage = groups["output stage"]
        for name in sorted(key for key in groups if key.startswith("head") or key == "lead"):
            print(f"{net}: output stage to {name}: {netlist.between(net, stage, groups[name]):.1f} Ohm")
        print(f"{net}: output stage to pin: {netlist.between(net, stage, [net]):.1f} Ohm")

    # Measure from the input pins to the R1 heads
    for net in INPUTS:
        groups = netlist.terminals(net)
        for name in sorted(key for key in groups if key.startswith("head")):
            print(f"{net}: pin to {name}: {netlist.between(net, [net], groups[name]):.1f} Ohm")

    # Reduce each summing node to a tee of the code-0 switch, the pair's gates and the top plates
    for net, amplifier in SUMS.items():
        groups = netlist.terminals(net)
        gates, tops = groups["gate " + amplifier], groups["top plates"]
        gates_to_tops = netlist.spread(net, gates, tops)
        for name in sorted(key for key in groups if key.startswith("switch") and key.endswith("tap0")):
            switch = groups[name]
            to_gates = netlist.between(net, switch, gates)
            to_tops = netlist.spread(net, switch, tops)
            print(f"{net}: {name}: to gates {to_gates:.1f}, to top plates {to_tops:.1f}, "
                  f"gates to top plates {gates_to_tops:.1f}; tee arms switch {(to_gates + to_tops - gates_to_tops) / 2:.1f}, "
                  f"gates {(to_gates + gates_to_tops - to_tops) / 2:.1f}, top plates {(to_tops + gates_to_tops - to_gates) / 2:.1f} Ohm")

    # Measure from each lead to its array's bottom plates
    for net in PLATES:
        groups = netlist.terminals(net)
        print(f"{net}: lead to bottom plates: {netlist.spread(net, groups['lead'], groups['bottom plates']):.1f} Ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
