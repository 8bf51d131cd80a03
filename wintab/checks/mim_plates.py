# Drawn MIM plates against the unit count

import argparse
import math
import os
import re
import sys

import klayout.db as db

from wintab.primitives.cmim_array import CmimArrayError, kit_coefficients

# Layers from the MIM top plate down to the substrate ring's Metal1, in the order they connect
STACK = [("MIM", (36, 0)), ("Vmim", (129, 0)), ("TopMetal1", (126, 0)), ("TopVia1", (125, 0)),
         ("Metal5", (67, 0)), ("Via4", (66, 0)), ("Metal4", (50, 0)), ("Via3", (49, 0)), ("Metal3", (30, 0)),
         ("Via2", (29, 0)), ("Metal2", (10, 0)), ("Via1", (19, 0)), ("Metal1", (8, 0))]
LABELS = {"Metal4": (50, 2), "Metal3": (30, 2)}


class PlateError(ValueError):
    pass


def read_plates(path):
    """Area (um2), perimeter (um) and count of the MIM plates on each (top, bottom) net pair."""
    if not os.path.isfile(path):
        raise PlateError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlateError(f"{path}: cannot read the layout: {error}") from error
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise PlateError(f"{path}: expected one top cell, found {len(tops)}")
    top = layout.cell(tops[0])
    top.flatten(-1, True)

    # Trace the nets from the labels down the stack
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: netlist.make_layer(layout.layer(*number), name) for name, number in STACK}
    for name, number in LABELS.items():
        text = netlist.make_text_layer(layout.layer(*number), f"{name}_label")
        netlist.connect(regions[name], text)
    for name, _ in STACK:
        netlist.connect(regions[name])
    for (upper, _), (lower, _) in zip(STACK[1:], STACK[2:]):
        netlist.connect(regions[upper], regions[lower])
    netlist.connect(regions["MIM"], regions["Vmim"])
    netlist.extract_netlist()

    # Sum each plate on the nets of its top and its bottom
    plates = {}
    unit = layout.dbu
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*dict(STACK)["MIM"]))).merged().each():
        centre = polygon.bbox().center()
        point = db.DPoint(centre.x * unit, centre.y * unit)
        nets = []
        for layer in ("MIM", "Metal5"):
            net = netlist.probe_net(regions[layer], point)
            if net is None or not net.name:
                raise PlateError(f"{path}: the {layer} of the plate at {point} is on no labelled net")
            nets.append(net.name)
        area, perimeter, count = plates.get(tuple(nets), (0.0, 0.0, 0))
        plates[tuple(nets)] = (area + polygon.area() * unit ** 2, perimeter + polygon.perimeter() * unit, count + 1)
    if not plates:
        raise PlateError(f"{path}: no MIM drawn")
    return plates


def read_devices(path, cell):
    """The same sums from the cap_cmim devices of one subcircuit in a netlist, w and l in um."""
    if not os.path.isfile(path):
        raise PlateError(f"{path}: no such netlist")
    with open(path) as handle:
        text = handle.read()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise PlateError(f"{path}: no subcircuit {cell}")
    plates = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "cap_cmim" not in words:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = (_micrometres(sizes[key]) for key in ("w", "l"))
        except (KeyError, ValueError) as error:
            raise PlateError(f"{path}: cannot read the size of {line.strip()!r}") from error
        area, perimeter, count = plates.get(tuple(words[1:3]), (0.0, 0.0, 0))
        plates[tuple(words[1:3])] = (area + w * l, perimeter + 2 * (w + l), count + 1)
    if not plates:
        raise PlateError(f"{path}: {cell} holds no cap_cmim")
    return plates


def _micrometres(text):
    value = float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{text} is not a positive size")
    return value


def side_errors(plates, units, w, l, coefficients, suffixes=("p", "n")):
    """Error in % of each side's model capacitance from its drawn plates against units of w x l."""
    carea, cjsw = coefficients
    expected = units * (carea * w * l + cjsw * 2 * (w + l))
    errors = {}
    for suffix in suffixes:
        key = (f"top_{suffix}", f"bottom_{suffix}")
        if key not in plates:
            raise PlateError(f"no plate on {key[0]} and {key[1]}")
        area, perimeter, count = plates[key]
        drawn = carea * area + cjsw * perimeter
        errors[suffix] = {"area_pct": 100 * (area / (units * w * l) - 1),
                          "perimeter_pct": 100 * (perimeter / (units * 2 * (w + l)) - 1),
                          "capacitance_pct": 100 * (drawn / expected - 1), "count": count}
    known = {(f"top_{suffix}", f"bottom_{suffix}") for suffix in suffixes} | {("vss", "vss")}
    stray = sorted(set(plates) - known)
    if stray:
        raise PlateError(f"plates on unexpected nets: {stray}")
    return errors


def worst(errors, key):
    """The side whose figure lies farthest from zero, and that figure."""
    side = max(sorted(errors), key=lambda name: abs(errors[name][key]))
    return side, errors[side][key]


def parse_array(text):
    match = re.fullmatch(r"(\w+)=([^:]+):(\d+):([0-9.]+):([0-9.]+)", text)
    if not match:
        raise PlateError(f"{text!r} is not NAME=LAYOUT:UNITS:W:L")
    name, path, units, w, l = match.groups()
    values = int(units), float(w), float(l)
    if values[0] < 1 or not all(math.isfinite(value) and value > 0 for value in values[1:]):
        raise PlateError(f"{text!r}: units, w and l must be positive")
    return name, path, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn MIM area and perimeter of each side against its units")
    parser.add_argument("--netlist", help="extracted netlist whose subcircuit CELL holds the same plates")
    parser.add_argument("--cell", help="the subcircuit to read from the netlist")
    parser.add_argument("arrays", nargs="+", help="NAME=LAYOUT:UNITS:W:L, w and l in um")
    arguments = parser.parse_args(argv)
    if bool(arguments.netlist) != bool(arguments.cell):
        print("error: --netlist and --cell go together", file=sys.stderr)
        return 1
    try:
        coefficients = kit_coefficients()
        for text in arguments.arrays:
            name, path, (units, w, l) = parse_array(text)
            print(f"reading {path}", flush=True)
            sources = [("layout", read_plates(path))]
            if arguments.netlist:
                print(f"reading {arguments.cell} in {arguments.netlist}", flush=True)
                sources.append(("netlist", read_devices(arguments.netlist, arguments.cell)))
            results = []
            for source, plates in sources:
                errors = side_errors(plates, units, w, l, coefficients)
                for side, figures in sorted(errors.items()):
                    print(f"{name} {side} in the {source}: {figures['count']} plates, "
                          f"area {figures['area_pct']:+.4f}%, perimeter {figures['perimeter_pct']:+.4f}%, "
                          f"model {figures['capacitance_pct']:+.4f}%")
                results.append(errors)

            # Report each figure from the worse side of the worse source
            for key in ("area_pct", "perimeter_pct", "capacitance_pct"):
                value = max(abs(worst(errors, key)[1]) for errors in results)
                print(f"{name}_plate_{key} = {value:.6f}")
    except (PlateError, CmimArrayError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
