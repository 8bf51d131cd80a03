# Parts swapped between the section's netlists

import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def blocks(lines):
    """Each subcircuit's name with its first and last line index."""
    found = {}
    name, first = None, None
    for index, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            name, first = match.group(1), index
        elif ENDS.match(line) and name is not None:
            found[name] = (first, index)
            name = None
    return found


def on_nets(node, nets):
    return any(node == net or node.startswith(net + "__") for net in nets)


def swap_cells(lines, folder, cells):
    """The netlist with each named cell's definition taken from FOLDER/CELL.spice."""
    for cell in cells:
        extracted = (Path(folder) / f"{cell}.spice").read_text().splitlines()
        first, last = blocks(extracted)[cell]
        first_here, last_here = blocks(lines)[cell]
        lines = lines[:first_here] + extracted[first:last + 1] + lines[last_here + 1:]
        print(f"{cell}: {last_here - first_here + 1} lines replaced by {last - first + 1}")
    return lines


def set_parameters(lines, settings):
    """The netlist with the named .param values changed."""
    for setting in settings:
        name, value = setting.split("=", 1)
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=\S+")
        changed = 0
        for index, line in enumerate(lines):
            if line.lower().startswith(".param") and pattern.search(line):
                lines[index] = pattern.sub(f"{name}={value}", line)
                changed += 1
        if not changed:
            raise SystemExit(f"no .param line sets {name}")
        print(f"{name} set to {value}")
    return lines


def strip_capacitors(lines, nets):
    """The netlist without any capacitor that has a terminal on a piece of the nets."""
    kept, removed, total = [], 0, 0.0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and (on_nets(fields[1], nets) or on_nets(fields[2], nets)):
            removed += 1
            total += float(fields[3])
            continue
        kept.append(line)
    print(f"{removed} capacitors removed, {total * 1e15:.1f} fF in all")
    return kept


def drop_leads(lines):
    """The extracted netlist with the four phase-lead resistors (the rppd 2 um wide) shorted."""
    kept, dropped = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "rppd" in fields and "w=2u" in fields:
            kept.append(f"R{fields[0]}_short {fields[1]} {fields[2]} 1m")
            dropped += 1
            continue
        kept.append(line)
    print(f"{dropped} leads shorted")
    return kept


def short_pieces(lines, nets):
    """The netlist with every piece of the nets joined to the net itself."""
    def joined(node):
        for net in nets:
            if node == net or node.startswith(net + "__"):
                return net
        return node

    kept, removed, total = [], 0, 0.0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            kept.append(line)
            continue

        # Drop the wire resistors inside one net
        if fields[0][0] in "Rr" and joined(fields[1]) == joined(fields[2]) and on_nets(fields[1], nets):
            removed += 1
            total += float(fields[3])
            continue

        # Rename the pieces on every other element's terminals
        names = [joined(field) if "=" not in field else field for field in fields[1:]]
        if fields[0][0] in "Cc" and names[0] == names[1]:
            continue
        kept.append(" ".join([fields[0]] + names))
    print(f"{removed} wire resistors shorted, {total:.0f} Ohm in all")
    return kept


def main(argv=None):
    parser = argparse.ArgumentParser(description="swap parts of the section between netlists")
    parser.add_argument("mode", choices=["cells", "strip", "short", "noleads"])
    parser.add_argument("source", help="cells.spice of a deck that signoff sim wrote")
    parser.add_argument("target", help="cells.spice to write")
    parser.add_argument("--from", dest="folder", help="folder of the netlists to take the cells from")
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--nets", nargs="*", default=[])
    parser.add_argument("--set", nargs="*", default=[], help="NAME=VALUE of a .param line")
    arguments = parser.parse_args(argv)

    lines = Path(arguments.source).read_text().splitlines()
    if arguments.mode == "cells":
        lines = swap_cells(lines, arguments.folder, arguments.cells)
    elif arguments.mode == "noleads":
        lines = drop_leads(lines)
    elif arguments.mode == "strip":
        lines = strip_capacitors(lines, arguments.nets)
    else:
        lines = short_pieces(lines, arguments.nets)
    lines = set_parameters(lines, arguments.set)
    Path(arguments.target).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
