# Build every cell's views under build/

import argparse
import os
import sys

from wintab.blocks import bank, bias, biquad, caparray, decoder, opamp
from wintab.primitives import mirror, rppd_array
from wintab.primitives.cmim_array import CmimArray
from wintab.views.lef import write_lef

DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT",
              "vcm": "INPUT", "ibp": "INPUT", "ibo": "INPUT", "vdd": "INOUT", "vss": "INOUT",
              "vs": "OUTPUT", "vsg": "INPUT", "top": "INOUT", "sum": "INOUT",
              "b0": "INPUT", "b1": "INPUT", "b2": "INPUT",
              **{f"g{index}": "INPUT" for index in range(decoder.CODES)},
              "top_a": "INOUT", "bottom_a": "INOUT", "top_b": "INOUT", "bottom_b": "INOUT",
              "top_p": "INOUT", "bottom_p": "INOUT", "top_n": "INOUT", "bottom_n": "INOUT"}

# Cells whose ports differ in direction from the op-amp's
CELL_DIRECTIONS = {
    "bias": {"ibp1": "OUTPUT", "ibp2": "OUTPUT", "ibo1": "OUTPUT", "ibo2": "OUTPUT", "vcm": "OUTPUT"},
    "mirror": {"in": "INPUT", "out": "OUTPUT"},
    "decoder": {f"g{index}": "OUTPUT" for index in range(decoder.CODES)},
    "biquad": {"lpp": "OUTPUT", "lpn": "OUTPUT", "bpp": "OUTPUT", "bpn": "OUTPUT", "vcm": "OUTPUT"},
}


def cells():
    return [opamp.oa1(), opamp.oa2(), opamp.oa1(cm_break=True), opamp.oa2(cm_break=True),
            bias.bias(), mirror.default(), decoder.Decoder(), bank.Bank(), rppd_array.RppdArray(),
            CmimArray(), caparray.c1(), caparray.c2(), biquad.Biquad()]


# Cells with a schematic and no layout yet
def schematics():
    return []


def build(root, names=None):
    for folder in ("gds", "spice", "lef"):
        os.makedirs(os.path.join(root, folder), exist_ok=True)
    drawn = {cell.name for cell in cells()}
    for cell in cells() + schematics():
        if names and cell.name not in names:
            continue
        print(f"building {cell.name}", flush=True)
        with open(os.path.join(root, "spice", f"{cell.name}.spice"), "w") as handle:
            handle.write(cell.spice())
        if cell.name not in drawn:
            continue
        drawing = cell.draw()
        drawing.write(os.path.join(root, "gds", f"{cell.name}.gds"))
        directions = {**DIRECTIONS, **CELL_DIRECTIONS.get(cell.name, {})}
        write_lef(drawing, cell.pins, directions, os.path.join(root, "lef", f"{cell.name}.lef"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write GDS, SPICE and LEF of every cell")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    build(arguments.out, arguments.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
