# Capacitor arrays

The section's capacitors are built from identical cap_cmim units in common-centroid arrays. Each integrating capacitor is one array that holds its positive and negative side as two groups of units, so the p and n sides share a centroid and C1 and C2 share one unit. Q depends on C1/C2 alone, and an error common to both arrays cancels in it. The op-amps' Miller capacitors are drawn inside the op-amps, over their devices (see the op-amp document). The phase lead is a resistor in series with each integrating capacitor and needs no capacitor of its own.

All arrays come from one generator, the cap_cmim unit array primitive (`wintab.primitives.cmim_array`, cell `cmim_array`). The section's cells are sizes of it in `wintab.blocks.caparray`.

| cell | unit | units a side | grid, with ring | C a side (schematic, tt) | size (µm) | area (µm²) |
| --- | --- | --- | --- | --- | --- | --- |
| caparray_c1 | 7.835 × 7.84 µm, 93.39 fF | 22 | 5 × 9 in 7 × 11 | 2.0547 pF | 125.7 × 57.3 | 7,199 |
| caparray_c2 | 7.835 × 7.84 µm, 93.39 fF | 13 | 3 × 9 in 5 × 11 | 1.2141 pF | 125.7 × 38.4 | 4,826 |
| cmim_array (default) | 7.835 × 7.84 µm, 93.39 fF | 22 and 13 | 5 × 7 in 7 × 9 | 2.0547 and 1.2141 pF | 101.6 × 57.3 | 5,822 |

C1 and C2 take 12,025 µm² together, within the 12,500 µm² that the area budget gives them. The rows cap_c1_area (7,400 µm²) and cap_c2_area (5,100 µm²) hold each cell to its share. The areas are the figures of `signoff run signoff/biquad.toml -j 2 --only drc,lvs,pex,lef`.

C1 is 22 units (2.055 pF) where the architecture's table gives 1.3 C0 = 2.052 pF. The unit of 93.4 fF was chosen so that 22 and 13 units give Q = sqrt(22/13) = 1.3009.

## Unit

The unit is sized from the kit model, whose capacitance is 1.5 fF/µm² times w l plus 40 aF/µm times the perimeter 2 (w + l) at tt. The generator reads both terms from the kit's `cornerCAP.lib` (cap_typ) and `capacitors_mod.lib` (cmim_core) and picks the near-square w and l on the 5 nm grid nearest the target. For 93.4 fF that is 7.835 µm × 7.84 µm, which gives 92.14 fF of area and 1.25 fF of perimeter, 93.394 fF in all. The MIM corners move the area term by ±10% (cap_wcs and cap_bcs), and both arrays move together.

Each unit is the kit's cmim PCell (`wintab.mimcap`). The top plate is led out on a TopMetal1 strip 1.64 µm wide (TM1.a) through one TopVia1 to a Metal5 island of 0.70 × 0.62 µm, 0.30 µm beside the bottom plate's rim, and dropped through two Via4 to a Metal4 pad that covers the island alone. The bottom plate drops to a Metal4 pad under its Metal5 rim on the other side.

The lead-out sits at a different height in each group, so that every island lies straight over its own top-plate track (see Wiring). The p units' strip starts at the foot of the top plate, and the n units' strip is raised by two track pitches (2.69 µm). The dummies of the unit rows are raised by one pitch onto a vss track. The MIM, the plates and the footprint are the same in every unit, and only the strip, the island and its pad move.

| lead-out | island (µm) | TopVia1 | strip (µm) | own wiring a unit, C1 n side |
| --- | --- | --- | --- | --- |
| as drawn | 0.70 × 0.62, over its own track | 1 | 1.64 | 0.78 fF |
| previous drawing | 0.70 × 1.46, at the foot of every unit | 2 | 2.10 | 0.98 fF |

The own wiring is the capacitance between a unit's own top and bottom pieces in the array, from the split extraction in Extraction of the perimeter, and 0.53 fF of it is Magic's double count of the plate's edge. Most of the lead-out's share is the island's Metal5 edge facing the rim at 0.30 µm, so the shorter island with one TopVia1 saved 0.13 to 0.16 fF a unit. Raising the n units' lead-out saved another 0.08 fF a unit, because their pad no longer runs up beside their own bottom plate to top_n. The steps are in the attempts document Capacitor arrays: lead-out variants. The ring rows keep two TopVia1 (see Dummy ring).

## Placement

Units of the two groups are placed in pairs that mirror through the centre of the array, so each group's centroid lies on the centre. A group with an odd count takes the centre cell. When both groups are odd (C2, 13 and 13) the centre cell is an inner dummy and each group takes one triple of cells whose offsets from the centre add up to zero. Pairs are spread over the grid in proportion to the group counts.

Every other column is drawn mirrored, so neighbouring units face top pad to top pad or bottom pad to bottom pad, and no unit's lead-out couples to its neighbour's bottom plate. Mirroring shifts the MIM within the pitch, so the generator swaps pairs between the groups until the mirrored columns are shared evenly.

Last, pairs are swapped between the groups, only between columns of the same mirroring, as long as the number of unlike neighbours falls (a unit above another counts 3, side by side 2). The TopMetal1 plates of neighbouring units couple their top plates, and a checkerboard made nearly every neighbour a p and n pair. Each side now gathers in two opposite corners of the grid. Every pair still mirrors through the centre, so linear gradients still cancel, and the swaps keep each pair's mirrored shift. The drawn MIM centroids of both sides coincide exactly in every section array. In the default 22 and 13 array they are 0.09 µm apart, the best that those counts allow.

```
caparray_c1         caparray_c2
BBBBBAAAA           BBBABBAAA
BBBBBAAAA           AABB.BAAA
AAAB.BAAA           AAAABBBBB
AAAABBBBB
AAAABBBBB
```

A is the p side, B the n side and the dot the inner dummy, without the ring.

Units of one side next to each other couple top plate to bottom plate, which adds to the side's capacitance. On the previous drawing the clustered arrays therefore read about 0.1% higher against their kit units than a checkerboard, and cut top_p to top_n in C1 from 32.5 to 7.7 fF (see the attempts document Capacitor arrays: two-via lead-out, section Placement). In the arrays as drawn, the like neighbours give 2.2 fF of C1's n side (1.65 fF from the units above and below, 0.54 fF from those beside).

## Spacing

The kit's MIM spacing rule (MIM.b) is 0.60 µm, but two units of different nets cannot come that close. The bottom plate's Metal5 must enclose the MIM by 0.60 µm (MIM.c), the PCell's TopMetal1 lies 0.14 µm inside the MIM, and TopMetal1 needs 1.64 µm of space (TM1.b). The pitches are therefore set by those rules.

| gap | value | set by |
| --- | --- | --- |
| between columns | 1.70 µm between footprints | TM1.b between facing lead strips |
| between rows | 0.40 µm between footprints, 1.60 µm MIM to MIM | TM1.b between the bottom ring row's TopMetal1 and the row above |
| column pitch | 12.015 µm | unit footprint 10.315 µm plus the gap |
| row pitch | 9.44 µm | unit footprint 9.04 µm plus the gap |

A gap of 0.30 µm where bottom pads face each other was also drawn. With the checkerboard placement it brought bottom_p to bottom_n in C1 from 74 to 94 fF and left the top-plate figures as they were, so every column gap is 1.70 µm and the columns stay on one pitch.

## Dummy ring

The integrating arrays carry one ring of dummies with both plates on vss. The ring's dummies are 2.38 µm strips of MIM at the unit's spacing, which give the outer units the same neighbours as the inner ones at a fraction of a full unit's area. The ring rows keep the lead-out with two TopVia1 on a 2.10 µm strip, because at 2.38 µm the PCell's TopMetal1 and that strip form one rectangle, and the 1.64 µm strip would leave a TopMetal1 notch under 1.64 µm.

## Wiring

The wiring runs on Metal3 and Metal4 under the plates, with no channel between the rows. Under every row of units run seven Metal3 tracks 0.20 µm wide at a pitch of 1.345 µm, from the foot of the row: vss, top_p, vss, top_n, vss, bottom_p, bottom_n. The first top_p track lies under the p units' islands, so each island drops its Via3 straight onto its own track, and each bottom pad drops a Via3 on its own track. The vss tracks keep the two top-plate tracks apart, and every top-plate track has a vss track on both sides. The dummy rows carry one vss track each. The p tracks end on Metal4 trunks at the left edge and the n tracks on trunks at the right, so the two top-plate trunks never run side by side. The vss tracks drop to the substrate ring at both ends.

The trunks are 0.20 µm wide at a pitch of 1.0 µm, so the top and bottom trunks of one side stand 0.80 µm apart along the whole height of the array. Their coupling adds to the side's own capacitance, and the narrower trunks took 0.8 fF off it in C1 without making the array wider. A pitch of 2 µm took 1.8 fF off, but the longer bottom tracks added 0.4 to 0.5 fF from each bottom plate to vss. The tracks were narrowed from 0.30 µm as well, which took 0.55 fF off each side's own capacitance in C1, 2.0 to 3.2 fF off each plate's wiring to vss and 1.5 fF off bottom_p to bottom_n. The steps are in the attempts document Capacitor arrays: lead-out variants.

On a unit too short for the track comb to reach its island, the comb keeps to the footprint and the pads run on from the island to their tracks.

A first drawing put a Metal4 plane on vss between the plates and the tracks, with nine tracks at 0.6 µm pitch. Each bottom plate of C1 then had 342 fF to vss and each top plate 194 fF, so the plane was dropped and the tracks were spread out. An array that is later placed over a bank or an op-amp needs such a plane, and it then adds about 5 fF to each unit's bottom plate.

## Ports

| port | meaning |
| --- | --- |
| top_p, bottom_p | top and bottom plates of the p side, on Metal4 trunks 0.20 µm wide at the left |
| top_n, bottom_n | top and bottom plates of the n side, on Metal4 trunks 0.20 µm wide at the right |
| vss | substrate ring and dummies, on a Metal3 vss track at the top left |

The primitive names its groups a and b (`top_a`, `bottom_a`, `top_b`, `bottom_b`, `vss`). Each plate port is labelled on the top end of its trunk, and the LEF pins are those labels.

## In the section

Each top plate sits on a summing node, and each bottom plate on the inner node of the phase lead (C1 from s1p to l1p and lead RL1p from l1p to bpp, and the same for C2 with s2p, l2p and lpp). The bottom plate's wiring capacitance therefore lies on the inner node, where it lengthens the lead's time constant from RL C to RL (C + Cb). For a differential signal Cb is the capacitance to vss, plus twice that to the other bottom plate, plus that to the other side's top plate.

| array | Cb, p side | Cb, n side | C a side, schematic | longer time constant |
| --- | --- | --- | --- | --- |
| caparray_c1 | 132 fF | 134 fF | 2,055 fF | 6.5% |
| caparray_c2 | 93 fF | 95 fF | 1,214 fF | 7.8% |

Cb is taken from the table in Plate capacitance. The previous drawing had 138 and 140 fF in C1 and 97 and 99 fF in C2.

Moving the lead between the summing node and the top plate was drawn and benched with the checkerboard arrays, so that the bottom plates faced the op-amp outputs. The top plate's own wiring (67 fF to vss and 32.5 fF to the other top plate in C1 then, 140 fF for a differential signal) lay on the inner node instead, and the bottom plate's loaded the output directly. Both phase margins fell by about 2°, so the lead stays on the output side.

| configuration, extracted cells | oa1_pm at fast | oa2_pm at fast_mos_slow_rc |
| --- | --- | --- |
| earlier arrays, lead on the output side (the pending list) | 46.2° | 54.2° |
| checkerboard arrays, lead on the output side | 49.0° | 54.8° |
| checkerboard arrays, lead on the summing-node side | 46.5° | 52.9° |
| clustered arrays, lead on the output side | 50.3° | 54.9° |
| clustered arrays, leads sized with Cb (1.70 and 3.03 µm) | 50.7° | 54.6° |
| one-via lead-out, leads sized with Cb (as drawn) | 50.9° | 54.7° |

The figures are from `signoff sim signoff/biquad.toml oa1_loop --corner fast --samples 0` and `signoff sim signoff/biquad.toml oa2_loop --corner fast_mos_slow_rc --samples 0`, with `benches/branches.inc` written by `python -m wintab.blocks.biquad` for each configuration. They were taken with the op-amps and the loop benches before the phase-margin repair, whose banks were single resistors (see the op-amp document for the present margins). The first four rows are of the two-via lead-out.

The section's schematic holds no plate capacitance, so the leads are sized with it. `wintab.design.filter` centres the leads on the schematic's measured pole Q (`centred_by_slope`, from the tables at two lead lengths) and then shortens each lead to R C / (C + Cb), with Cb of the worse side of the one-via arrays (`plate_sized`, `PLATE_CAPACITANCE` of 134.0 fF and 95.3 fF).

| lead | centred on the schematic | drawn, sized with Cb | resistance at tt, centred and drawn |
| --- | --- | --- | --- |
| RL1p, RL1n | 1.70 µm | 1.58 µm | 253.8 and 238.6 Ω |
| RL2p, RL2n | 3.06 µm | 2.82 µm | 429.6 and 398.3 Ω |

On the schematic alone the drawn leads therefore read a pole Q about 0.02 higher than the centred ones (see the section document, section Phase lead). Moving the lead between the summing node and the top plate instead was measured and rejected, as above.

## Using the generator

```python
from wintab.blocks import caparray
from wintab.primitives.cmim_array import CmimArray

c2 = caparray.c2()
c2.spice()                 # subcircuit text
drawing = c2.draw()        # klayout drawing; c2.pins holds the port shapes
CmimArray(unit=93.4e-15, group_a=22, group_b=13, rows=5, columns=7)
```

The grid must hold exactly the units, plus the centre cell when no group is odd. Two odd groups need an odd number of rows and of columns, at least 3 × 5. Every field is checked, and a value out of range, unreadable or missing raises `QuantityError`. A grid that cannot hold the groups raises `CmimArrayError`. `make views` writes all three cells under `build/`.

## Verification

`benches/caparray.sp` drives the top plate of each side in turn at 10 MHz with every other plate held at AC ground and takes the current that returns through that side's own bottom plate. The figure is the capacitance between the two plates, and coupling to other nets or to vss stays out of it. The same run measures one kit unit of each size, and every array is compared with its unit count times that unit.

| row | figure | limit | derivation |
| --- | --- | --- | --- |
| cap_c1_error_pct, cap_c2_error_pct | worse side against N kit units | 1% | Q goes as sqrt(C1/C2), so 1% on each keeps the Q error within the 1% worst-case budget for the capacitor ratio even with opposite signs |
| cap_q_error_pct | sqrt((C1/C2)/(22/13)) - 1, worse side | 0.5% | the typical Q budget for the capacitor ratio |
| cap_c1_mismatch_pct, cap_c2_mismatch_pct | p side against n side | 0.5% | the cmim_ratio row of the primitive |
| cap_c1_plates, cap_c2_plates | drawn MIM of the worse side through the model's terms, against N units | 1% | stands in for the two error rows (see Extraction of the perimeter) |
| cap_c1_area, cap_c2_area | cell area | 7,400 and 5,100 µm² | the 12,500 µm² budget for C1 and C2 |

## Results

Every figure is from `signoff sim signoff/biquad.toml caparray --corner NAME --samples 0` on the extracted netlists (C extraction). An array sees only the MIM corner and temperature, so each crossing reads within 0.001% of slow or fast.

| figure (%) | limit | tt | slow | fast | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cap_c1_error_pct | 1 | 1.294 | 1.178 | 1.437 | 1.179 | 1.436 | 1.436 | 1.179 |
| cap_c2_error_pct | 1 | 1.232 | 1.121 | 1.367 | 1.122 | 1.366 | 1.366 | 1.122 |
| cap_q_error_pct | 0.5 | 0.036 | 0.033 | 0.040 | 0.033 | 0.040 | 0.040 | 0.033 |
| cap_c1_mismatch_pct | 0.5 | 0.016 | 0.014 | 0.017 | 0.014 | 0.017 | 0.017 | 0.014 |
| cap_c2_mismatch_pct | 0.5 | 0.027 | 0.024 | 0.030 | 0.024 | 0.030 | 0.030 | 0.024 |

cap_c1_plates and cap_c2_plates read 0 at every corner (`signoff sim signoff/biquad.toml mim_plates_c1 --samples 0` and `mim_plates_c2`). cap_c1_error_pct and cap_c2_error_pct are not met and stand in the pending list. The previous drawing's figures are in the attempts document Capacitor arrays: two-via lead-out.

Each error reading holds the design's own wiring and the fringe that Magic counts twice (see Extraction of the perimeter). Magic's share is the double-counted fringe of one unit, 0.0169 fF/µm × 2 × (7.835 + 7.84) µm = 0.5298 fF, over the kit unit that the same run prints (`unit_ff`, 93.394 fF at tt, 102.65 fF at slow and 84.16 fF at fast). The design's share is the reading less Magic's share.

| figure (%) | tt | slow | fast |
| --- | --- | --- | --- |
| Magic's share, 100 × 0.5298 fF / unit_ff | 0.567 | 0.516 | 0.630 |
| cap_c1_error_pct, design's share | 0.727 | 0.662 | 0.807 |
| cap_c2_error_pct, design's share | 0.665 | 0.605 | 0.738 |
| cap_c1_error_pct, design's share, previous drawing | 1.021 | 0.929 | 1.133 |
| cap_c2_error_pct, design's share, previous drawing | 0.947 | 0.861 | 1.050 |

The design's share is now under 1% at tt, slow and fast, and the double count alone keeps both rows over their limit.

## Plate capacitance

The table gives the wiring capacitance that Magic extracts in each array between its ports, in fF, from the netlists of `signoff run signoff/biquad.toml --only drc,lvs,pex,lef -j 2` (its `netlists` folder). The previous drawing's figures come from `signoff run signoff/biquad.toml --only pex -j 2` on that drawing. Every pair over 1 fF is listed.

| pair | C1 before | C1 now | C2 before | C2 now |
| --- | --- | --- | --- | --- |
| top_p to vss | 58.4 | 53.8 | 38.0 | 35.3 |
| top_n to vss | 61.2 | 54.5 | 41.4 | 37.0 |
| top_p to top_n | 7.7 | 6.7 | 7.5 | 6.4 |
| bottom_p to vss | 79.3 | 76.9 | 52.2 | 50.8 |
| bottom_n to vss | 81.4 | 78.8 | 54.4 | 52.8 |
| bottom_p to bottom_n | 27.6 | 25.8 | 21.1 | 19.9 |
| top_p to bottom_p | 31.4 | 26.3 | 17.5 | 14.6 |
| top_n to bottom_n | 32.6 | 26.6 | 18.4 | 15.0 |
| top_p to bottom_n | 3.6 | 3.6 | 2.6 | 2.6 |
| top_n to bottom_p | 3.7 | 3.4 | 2.6 | 2.4 |
| Cb, p side | 138.2 | 131.9 | 96.9 | 93.1 |
| Cb, n side | 140.2 | 134.0 | 99.2 | 95.3 |

Cb is the differential bottom-plate capacitance of In the section (to vss, plus twice that to the other bottom plate, plus that to the other side's top plate). Each top plate of C1 now carries about 68 fF of wiring for a differential signal (54.5 fF to vss plus twice the 6.7 fF to the other top plate), where the previous drawing carried 76.5 fF. Every pair listed fell but top_p to bottom_n of C2, which rose by 0.02 fF.

## Extraction of the perimeter

Magic extracts each MIM as a cap_cmim of its drawn w and l, which the kit model turns into an area and a perimeter term, and it adds wiring capacitance between the plates. Single plates were drawn with the previous drawing's two-via lead-out and extracted on their own with a scratch configuration (`signoff run CONFIG --only pex`, C extraction). Each plate is compared with the model's terms below, with capacitances in fF.

| plate | w × l (µm) | area term 1.5 w l | perimeter term 0.04 · 2 (w + l) | extracted between the plates | extracted / perimeter term |
| --- | --- | --- | --- | --- | --- |
| one unit | 7.835 × 7.84 | 92.14 | 1.254 | 1.289 | 1.03 |
| 2 × 2 units as one plate | 15.67 × 15.68 | 368.56 | 2.508 | 2.138 | 0.85 |
| 4 × 4 units as one plate | 31.34 × 31.36 | 1474.23 | 5.016 | 3.543 | 0.71 |
| 4 × 1 units as one plate | 31.34 × 7.84 | 368.56 | 3.134 | 2.084 | 0.66 |
| 1 × 4 units as one plate | 7.835 × 31.36 | 368.56 | 3.136 | 3.166 | 1.01 |
| 2 × 2 separate units, wired together | 4 × (7.835 × 7.84) | 368.56 | 5.016 | 6.508 | 1.30 |

The extracted excess follows the edges and not the area. The 2 × 2 plate holds four times the unit's area and reads 1.66 times its excess. The 4 × 1 plate keeps the unit's lead-out and adds 47.0 µm of top and bottom edge, and its excess rises by 0.795 fF, which is 0.0169 fF per µm of edge. That is the fringe from the edge of the TopMetal1 plate to the Metal5 rim around the MIM, 42% of the model's 40 aF/µm. The kit model was fitted on the device as the PCell draws it, so its perimeter term already holds this fringe, and the extraction counts it a second time. For one unit the double count is 0.0169 × 31.35 µm = 0.53 fF, or 0.57% of 93.39 fF (0.63% at fast). The 1 × 4 plate adds 47.0 µm of side edge and 1.877 fF, because the lead-out's Metal4 pad grows with the plate there.

In the arrays the extracted wiring between each side's plates is now 1.21 fF per unit in C1 (26.6 fF over 22 units on the n side) and 1.15 fF in C2 (15.0 fF over 13), where the previous drawing had 1.48 and 1.41 fF. Of that, 0.53 fF is the double count, and the rest is each unit's own lead-out (island, strip and pad), its neighbours of the same side and the array wiring.

The table splits the wiring between the plates of the worse side (n) of each array. It comes from a scratch copy of each array in which every unit's pads and every row's tracks are nets of their own (the Via3 on the pads and trunks left out and each piece labelled), extracted with `signoff extract CONFIG probe` and a scratch configuration (C extraction). Its totals equal the port figures of Plate capacitance. Figures are in fF.

| part | C1 before | C1 now | C2 before | C2 now |
| --- | --- | --- | --- | --- |
| each unit's own pads, with the double count (0.53 fF a unit) | 21.67 | 17.25 | 12.80 | 10.19 |
| top-plate tracks under bottom plates of the same side | 5.33 | 4.78 | 3.30 | 2.96 |
| trunks and tracks of the same side | 3.06 | 2.26 | 1.40 | 1.03 |
| units above and below | 1.79 | 1.65 | 0.45 | 0.41 |
| units beside | 0.54 | 0.54 | 0.30 | 0.30 |
| top pads over the bottom-plate track | 0.25 | 0.12 | 0.14 | 0.06 |
| total, top_n to bottom_n | 32.64 | 26.60 | 18.38 | 14.96 |

A top-plate track passes under the bottom plate of every unit of its side that lies between its trunk and the far end of its row, about 0.25 fF a unit. That part is the largest that is left.

The two error rows stay pending, because the double count alone keeps them over 1%. The own check `wintab.checks.mim_plates` stands in for them. It traces each MIM plate of the drawn GDS to its top and bottom net, sums the plate area and perimeter of each side, does the same for the cap_cmim devices of the extracted netlist, and compares both with the unit count through the model's two terms. The worse side of the worse source is the figure, in % of N units, held to 1% by cap_c1_plates and cap_c2_plates. A missing or unreadable layout or netlist, a plate on no labelled net, a plate whose plates lie on two sides and a side with no plate all fail. You can run it alone:

```
python -m wintab.checks.mim_plates c1=build/gds/caparray_c1.gds:22:7.835:7.84
```

The check does not see the wiring between the plates, which the bench and the section's extracted simulations still carry.
