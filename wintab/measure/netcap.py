# Extracted capacitance of named nets

import argparse
import dataclasses
import math
import os
import re
import sys

from wintab.primitives.cmim_array import CmimArrayError, kit_coefficients, model_capacitance

LEAST = 1e-15

# Ground and supply nodes
# Magic names the substrate after the net its taps reach (vss here), and signoff writes an untied one as untied_substrate.
GROUND = frozenset({"vss", "0", "gnd", "untied_substrate", "sub!", "vsubs"})
SUPPLY = frozenset({"vdd"})

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
DEVICES = "DJLMQX"


class NetcapError(ValueError):
    pass


@dataclasses.dataclass
class Extraction:
    cell: str
    coupling: dict
    nets: set
    mims: list
    capacitors: int


def spice_value(text):
    """A SPICE number with an optional scale factor, such as 1.2f, 3meg or 4.5e-15."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def net_of(node):
    """The net of a node, with the pieces NET__* of an "rc" extraction folded into NET."""
    base = node.lower().split("__", 1)[0]
    return base or node.lower()


# Netlist reading

def logical_lines(path):
    """Lines of a netlist with their continuations joined, each with the number of its first line."""
    if not os.path.isfile(path):
        raise NetcapError(f"{path}: no such netlist")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetcapError(f"{path}: cannot read the netlist: {error}") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetcapError(f"{path}:{number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def cell_lines(path, lines, cell=None):
    """The name and lines of the one cell to measure, and the names of every subcircuit defined."""
    blocks = {}
    top = []
    current = None
    for number, line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None or len(words) < 2:
                raise NetcapError(f"{path}:{number}: cannot read {line!r}")
            current = words[1].lower()
            blocks[current] = []
        elif card == ".ends":
            if current is None:
                raise NetcapError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif card in (".end", ".global"):
            continue
        elif current is None:
            top.append((number, line))
        else:
            blocks[current].append((number, line))
    if current is not None:
        raise NetcapError(f"{path}: subcircuit {current} has no .ends")

    # Pick the named cell, the only subcircuit, or the lines outside any
    if cell:
        if cell.lower() not in blocks:
            raise NetcapError(f"{path}: no subcircuit {cell}")
        return cell.lower(), blocks[cell.lower()], set(blocks)
    if top and blocks:
        raise NetcapError(f"{path}: elements outside the subcircuits {', '.join(sorted(blocks))}; name one with --cell")
    if len(blocks) > 1:
        raise NetcapError(f"{path}: subcircuits {', '.join(sorted(blocks))}; name one with --cell")
    if blocks:
        name = next(iter(blocks))
        return name, blocks[name], set(blocks)
    return os.path.basename(path), top, set()


def read_netlist(path, cell=None):
    """Capacitance between every two nets of one flat cell, its nets and its MIM devices."""
    path = str(path)
    name, lines, subcircuits = cell_lines(path, logical_lines(path), cell)
    coupling = {}
    nets = set()
    mims = []
    capacitors = 0
    for number, line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].startswith("."):
            raise NetcapError(f"{path}:{number}: cannot read {line!r}")

        # Sum parasitic capacitors on each pair of nets
        if kind == "C":
            if len(words) != 4:
                raise NetcapError(f"{path}:{number}: expected Cname node node value, got {line!r}")
            try:
                value = spice_value(words[3])
            except ValueError as error:
                raise NetcapError(f"{path}:{number}: cannot read the capacitance of {line!r}: {error}") from error
            first, second = net_of(words[1]), net_of(words[2])
            nets.update((first, second))
            capacitors += 1
            if first == second or (first in GROUND and second in GROUND):
                continue
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value

        # Check that wire resistors join pieces of one net
        # A plain resistor across two signal nets means the pieces were not named NET__*, so the sums would be wrong.
        elif kind == "R":
            if len(words) < 4:
                raise NetcapError(f"{path}:{number}: cannot read {line!r}")
            first, second = net_of(words[1]), net_of(words[2])
            nets.update((first, second))
            if len(words) == 4 and _numeric(words[3]):
                if first != second and first not in GROUND and second not in GROUND:
                    raise NetcapError(f"{path}:{number}: {words[0]} joins nets {first} and {second}")

        # Skip devices and subcircuit calls, keeping cap_cmim apart
        elif kind in DEVICES:
            nodes, model, parameters = _device(words)
            if len(nodes) < 2:
                raise NetcapError(f"{path}:{number}: cannot read {line!r}")
            nets.update(net_of(node) for node in nodes)
            if kind == "X" and model in subcircuits:
                raise NetcapError(f"{path}:{number}: {name} calls subcircuit {model}, so it is not flat")
            if kind == "X" and model in ("cap_cmim", "cap_rfcmim"):
                try:
                    width, length = (spice_value(parameters[key]) * 1e6 for key in ("w", "l"))
                    multiple = spice_value(parameters.get("m", "1"))
                except (KeyError, ValueError) as error:
                    raise NetcapError(f"{path}:{number}: cannot read the size of {line!r}") from error
                mims.append((model, net_of(nodes[0]), net_of(nodes[1]), width, length, multiple))
        else:
            raise NetcapError(f"{path}:{number}: cannot read {line!r}")
    if not capacitors:
        raise NetcapError(f"{path}: {name} holds no capacitor")
    return Extraction(name, coupling, nets, mims, capacitors)


def _numeric(text):
    try:
        spice_value(text)
    except ValueError:
        return False
    return True


def _device(words):
    """Nodes, model and parameters of a device or subcircuit line."""
    text = re.sub(r"\s*=\s*", "=", " ".join(words[1:]))
    fields = text.split()
    parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    plain = [field for field in fields if "=" not in field]
    if len(plain) < 2:
        return [], "", parameters
    return plain[:-1], plain[-1].lower(), parameters


# Figures

def net_figures(extraction, net, least=LEAST, coefficients=None):
    """Capacitance of one net in F: to ground, to vdd, to each other net above least, in total and in MIM."""
    net = net.lower()
    if net in GROUND or net in SUPPLY:
        raise NetcapError(f"{net} is a supply; name a signal net")
    if net not in extraction.nets:
        raise NetcapError(f"net {net} does not occur in {extraction.cell}")
    ground = supply = 0.0
    others = {}
    touched = False
    for pair, value in extraction.coupling.items():
        if net not in pair:
            continue
        touched = True
        other = pair[1] if pair[0] == net else pair[0]
        if other in GROUND:
            ground += value
        elif other in SUPPLY:
            supply += value
        else:
            others[other] = others.get(other, 0.0) + value
    if not touched:
        raise NetcapError(f"no capacitor of {extraction.cell} reaches net {net}")
    figures = {"ground": ground, "vdd": supply, "total": ground + supply + sum(others.values()),
               "others": {other: value for other, value in others.items() if value > least}}

    # Sum the typical model of every cap_cmim on the net
    # The kit's cap_cmim leaves its plates' parasitics to extraction, so the MIM is printed apart and not added to the total.
    mims = [mim for mim in extraction.mims if net in mim[1:3]]
    if any(mim[0] != "cap_cmim" for mim in mims):
        raise NetcapError(f"a cap_rfcmim reaches net {net}; its model is not summed here")
    if mims:
        coefficients = coefficients or kit_coefficients()
        figures["mim"] = sum(multiple * model_capacitance(width, length, coefficients)
                             for _, _, _, width, length, multiple in mims)
    return figures


def pairs(nets):
    """Stems of the nets named in both a p and an n form, such as s1 for s1p and s1n."""
    names = [net.lower() for net in nets]
    return [name[:-1] for name in names if name.endswith("p") and name[:-1] + "n" in names]


def label(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def report(extraction, nets, least=LEAST):
    """Figure names and values in fF, in the order they are printed."""
    lines = []
    totals = {}
    coefficients = None
    for net in nets:
        figures = net_figures(extraction, net, least, coefficients)
        stem = label(net)
        lines.append((f"{stem}_ground_ff", figures["ground"]))
        lines.append((f"{stem}_vdd_ff", figures["vdd"]))
        for other, value in sorted(figures["others"].items(), key=lambda item: (-item[1], item[0])):
            lines.append((f"{stem}_to_{label(other)}_ff", value))
        lines.append((f"{stem}_total_ff", figures["total"]))
        if "mim" in figures:
            lines.append((f"{stem}_mim_ff", figures["mim"]))
        totals[net.lower()] = figures["total"]
    for stem in pairs(nets):
        lines.append((f"{label(stem)}_mismatch_ff", abs(totals[stem + "p"] - totals[stem + "n"])))
    return [(name, value * 1e15) for name, value in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance of named nets in fF")
    parser.add_argument("netlist", nargs="?", help="extracted flat SPICE netlist")
    parser.add_argument("--netlist", dest="netlist_option", metavar="NETLIST", help="the same, as an option")
    parser.add_argument("--cell", help="the subcircuit to measure where the netlist holds several")
    parser.add_argument("--nets", nargs="+", required=True, help="signal nets to report")
    parser.add_argument("--least", default="1e-15", help="smallest coupling printed, in F (default 1e-15)")
    arguments = parser.parse_args(argv)

    # Take the netlist from either place, but only one
    given = [path for path in (arguments.netlist, arguments.netlist_option) if path]
    if len(set(given)) != 1:
        print("error: give exactly one netlist", file=sys.stderr)
        return 1
    try:
        least = spice_value(arguments.least)
    except ValueError as error:
        print(f"error: --least: {error}", file=sys.stderr)
        return 1
    nets = list(dict.fromkeys(net.lower() for net in arguments.nets))

    try:
        print(f"reading {given[0]}", flush=True)
        extraction = read_netlist(given[0], arguments.cell)
        print(f"{extraction.cell}: {extraction.capacitors} capacitors on {len(extraction.nets)} nets, "
              f"{len(extraction.mims)} MIM devices kept apart", flush=True)
        figures = report(extraction, nets, least)
    except (NetcapError, CmimArrayError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
