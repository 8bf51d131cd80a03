# Wintab

Wintab (Wideband INtegrator Tiles And Biquads) is a Python library of typed layout primitives on IHP SG13G2 and a tunable channel filter section built from them, for a receiver baseband. The section is a fully differential active-RC Thomas biquad with an f-3dB of 40 MHz set by a 3-bit code, a Q of 1.3 and a 1.2 V supply. Every cell is a dataclass whose fields carry a unit and a checked range, and every cell writes its own SPICE subcircuit, GDS and LEF.

## Setting up

You need the tools below on the machine. The project installs its Python packages itself.

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and every specification row |
| ngspice 45 | benches and the gm/ID tables |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, PCells and rule decks |

Two commands do all the work on a fresh clone:

```
make signoff   # builds every layout and netlist from source, then signs them off
make test      # runs the tests
```

`make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/biquad.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, which CI prints. The CI script `.ci/run` makes a venv with klayout and pytest, builds, signs off both configurations and runs the tests.

## Layout

| path | contents |
| --- | --- |
| `wintab/units.py` | quantities with a unit and a checked range |
| `wintab/tech.py` | SG13G2 layers and the rules the own geometry needs |
| `wintab/layout.py` | transistor and resistor rows, Metal3 channels and Metal4 trunks |
| `wintab/mimcap.py` | MIM capacitors brought down to Metal4 |
| `wintab/gmid.py` | gm/ID tables and device sizing |
| `wintab/primitives/cmim_array.py` | the cap_cmim unit array with its common-centroid placement |
| `wintab/blocks/opamp.py` | the two-stage op-amp, in the sizes OA1 and OA2, with its Miller capacitors over its devices |
| `wintab/blocks/bias.py` | the constant-gm and Vsg/R references and the vcm divider |
| `wintab/primitives/mirror.py` | the ratioed current mirror |
| `wintab/floorplan.py` | rows of parts with their channels, wells and rings |
| `wintab/dense.py` | rows with their tracks over the devices, for the bias |
| `wintab/blocks/bank.py` | the resistor bank, a string of rppd segments with its switches |
| `wintab/blocks/decoder.py` | the 3-to-8 decoder that drives the eight banks |
| `wintab/primitives/rppd_array.py` | the rppd unit array with switch taps |
| `wintab/design/filter.py` | f0, Q and the code ladder from R and C, and the centred leads |
| `wintab/measure/polefit.py` | the pole Q of each code, fitted to the ac bench's complex response |
| `wintab/blocks/caparray.py` | the C1 and C2 capacitor arrays |
| `wintab/checks/mim_plates.py` | the drawn MIM of each array against the kit model's unit count |
| `wintab/blocks/biquad.py` | the section's netlist and floor plan from its cells, and `benches/branches.inc` |
| `wintab/assembly.py` | cells placed in a block, and each pin brought out to the router's grid |
| `wintab/maze.py` | the grid router on Metal2 to Metal5 that joins the section's nets |
| `wintab/measure/netcap.py` | the extracted capacitance of named nets, to ground, to vdd and to every other net |
| `wintab/views/` | LEF writer and floorplan picture |
| `benches/` | ngspice benches that `signoff` runs |
| `studies/` | configurations and decks of design studies, run with `signoff sim` |
| `tests/faults/` | deliberate test bugs that the `[[fault]]` entries plant |
| `data/gmid/` | gm/ID tables written by `tools/gmid_sweep.py` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

`make` writes every view under `build/` (`gds/`, `spice/`, `lef/`). `make gmid` regenerates the gm/ID tables, which takes a few minutes of ngspice. `make branches` rewrites `benches/branches.inc`, the section's C1 and C2 with their leads for the op-amp loop benches, which you commit whenever the section's leads or arrays change.

## Floorplan pictures

A floorplan picture is drawn from a GDS with `python3 -m wintab.views.picture GDS PNG [--cell NAME] [--width PIXELS] [--require-instances]`. It shows NWell, Activ, GatPoly, Metal1 to Metal5, MIM and TopMetal1 in muted colours, the outline and cell name of every first-level instance (with the instance name if the GDS carries one in property 61), the prBoundary (189/4) or else the bounding box, a scale bar and a layer legend. The default width is 1600 pixels. The command prints a markdown table of the instances' bounding-box areas and the cell's own area, which you can quote beside the picture. It exits with an error for a missing or unreadable file, a cell that is not in the file and, with `--require-instances`, a cell that places no instances.

For example, `make views` followed by `python3 -m wintab.views.picture build/gds/opamp_oa1.gds opamp_oa1.png` draws OA1. Commit a picture only when a document shows it, never the GDS. `make floorplan` draws the section's picture, `doc/section_floorplan.png`, which the section document shows.
