# Capacitor arrays

The section's capacitors are built from identical cap_cmim units in common-centroid arrays. Each integrating capacitor is one array that holds its positive and negative side as two groups of units, so the p and n sides share a centroid and C1 and C2 share one unit. Q depends on C1/C2 alone, and an error common to both arrays cancels in it. The op-amps' Miller capacitors are drawn inside the op-amps, over their devices (see the op-amp document). The phase lead is a resistor in series with each integrating capacitor and needs no capacitor of its own.

All arrays come from one generator, the cap_cmim unit array primitive (`wintab.primitives.cmim_array`, cell `cmim_array`). The section's cells are sizes of it in `wintab.blocks.caparray`.

| cell | unit | units a side | grid, with ring | C a side (schematic, tt) | size (µm) | area (µm²) |
| --- | --- | --- | --- | --- | --- | --- |
| caparray_c1 | 7.835 × 7.84 µm, 93.39 fF | 22 | 5 × 9 in 7 × 11 | 2.0547 pF | 126.1 × 57.3 | 7,222 |
| caparray_c2 | 7.835 × 7.84 µm, 93.39 fF | 13 | 3 × 9 in 5 × 11 | 1.2141 pF | 126.1 × 38.4 | 4,841 |
| cmim_array (default) | 7.835 × 7.84 µm, 93.39 fF | 22 and 13 | 5 × 7 in 7 × 9 | 2.0547 and 1.2141 pF | 102.0 × 57.3 | 5,845 |

C1 and C2 take 12,063 µm² together, within the 12,500 µm² that the area budget gives them. The rows cap_c1_area (7,400 µm²) and cap_c2_area (5,100 µm²) hold each cell to its share. The areas are the figures of `signoff run signoff/biquad.toml -j 2 --only drc,lvs,pex,lef`.

C1 is 22 units (2.055 pF) where the architecture's table gives 1.3 C0 = 2.052 pF. The unit of 93.4 fF was chosen so that 22 and 13 units give Q = sqrt(22/13) = 1.3009.

## Unit

The unit is sized from the kit model, whose capacitance is 1.5 fF/µm² times w l plus 40 aF/µm times the perimeter 2 (w + l) at tt. The generator reads both terms from the kit's `cornerCAP.lib` (cap_typ) and `capacitors_mod.lib` (cmim_core) and picks the near-square w and l on the 5 nm grid nearest the target. For 93.4 fF that is 7.835 µm × 7.84 µm, which gives 92.14 fF of area and 1.25 fF of perimeter, 93.394 fF in all. The MIM corners move the area term by ±10% (cap_wcs and cap_bcs), and both arrays move together.

Each unit is the kit's cmim PCell (`wintab.mimcap`). The top plate is led out on a TopMetal1 strip to a Metal5 island beside the bottom plate and dropped to a short Metal4 pad there. The bottom plate drops to a Metal4 pad under its Metal5 rim on the other side.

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

| placement of C1 | top_p to top_n | top_p to vss | cap_c1_error_pct at tt | cap_q_error_pct at tt | oa1_pm at fast |
| --- | --- | --- | --- | --- | --- |
| checkerboard | 32.5 fF | 66.9 fF | 1.480% | 0.008% | 49.0° |
| clustered | 7.7 fF | 58.4 fF | 1.589% | 0.041% | 50.3° |

Units of one side next to each other couple top plate to bottom plate, which adds to the side's capacitance, so the clustered arrays read about 0.1% higher against their kit units.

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

The integrating arrays carry one ring of dummies with both plates on vss. The ring's dummies are 2.38 µm strips of MIM at the unit's spacing, which give the outer units the same neighbours as the inner ones at a fraction of a full unit's area. At 2.38 µm the PCell's TopMetal1 and the lead strip form one rectangle, and a narrower strip leaves a TopMetal1 notch under 1.64 µm.

## Wiring

The wiring runs on Metal3 and Metal4 under the plates, with no channel between the rows. Under every row of units run seven Metal3 tracks, spread evenly over the row pitch (1.35 µm apart): top_p, vss, top_n, vss, bottom_p, bottom_n, vss. Each top plate's pad runs from its island to its own track only, and each bottom pad drops a Via3 on its own track. The vss tracks keep the two top-plate tracks apart, and every top-plate track has a vss track on both sides, in its own row or the row below. The dummy rows carry one vss track each. The p tracks end on Metal4 trunks at the left edge and the n tracks on trunks at the right, so the two top-plate trunks never run side by side. The vss tracks drop to the substrate ring at both ends.

A first drawing put a Metal4 plane on vss between the plates and the tracks, with nine tracks at 0.6 µm pitch. Each bottom plate of C1 then had 342 fF to vss and each top plate 194 fF, so the plane was dropped and the tracks were spread out. An array that is later placed over a bank or an op-amp needs such a plane, and it then adds about 5 fF to each unit's bottom plate.

## Ports

| port | meaning |
| --- | --- |
| top_p, bottom_p | top and bottom plates of the p side, on Metal4 trunks at the left |
| top_n, bottom_n | top and bottom plates of the n side, on Metal4 trunks at the right |
| vss | substrate ring and dummies, on a Metal3 vss track at the top left |

The primitive names its groups a and b (`top_a`, `bottom_a`, `top_b`, `bottom_b`, `vss`). Each plate port is labelled on the top end of its trunk, and the LEF pins are those labels.

## In the section

Each top plate sits on a summing node, and each bottom plate on the inner node of the phase lead (C1 from s1p to l1p and lead RL1p from l1p to bpp, and the same for C2 with s2p, l2p and lpp). The bottom plate's wiring capacitance therefore lies on the inner node, where it lengthens the lead's time constant from RL C to RL (C + Cb). For a differential signal Cb is the capacitance to vss, plus twice that to the other bottom plate, plus that to the other side's top plate.

| array | Cb, p side | Cb, n side | C a side, schematic | longer time constant |
| --- | --- | --- | --- | --- |
| caparray_c1 | 138 fF | 140 fF | 2,055 fF | 6.8% |
| caparray_c2 | 97 fF | 99 fF | 1,214 fF | 8.2% |

Moving the lead between the summing node and the top plate was drawn and benched with the checkerboard arrays, so that the bottom plates faced the op-amp outputs. The top plate's own wiring (67 fF to vss and 32.5 fF to the other top plate in C1 then, 140 fF for a differential signal) lay on the inner node instead, and the bottom plate's loaded the output directly. Both phase margins fell by about 2°, so the lead stays on the output side.

| configuration, extracted cells | oa1_pm at fast | oa2_pm at fast_mos_slow_rc |
| --- | --- | --- |
| earlier arrays, lead on the output side (the pending list) | 46.2° | 54.2° |
| checkerboard arrays, lead on the output side | 49.0° | 54.8° |
| checkerboard arrays, lead on the summing-node side | 46.5° | 52.9° |
| clustered arrays, lead on the output side (as drawn) | 50.3° | 54.9° |

The figures are from `signoff sim signoff/biquad.toml oa1_loop --corner fast --samples 0` and `signoff sim signoff/biquad.toml oa2_loop --corner fast_mos_slow_rc --samples 0`, with `benches/branches.inc` written by `python -m wintab.blocks.biquad` for each configuration.

The section's schematic holds no plate capacitance, so the leads are sized with it. `wintab.design.filter` centres the leads on the schematic's measured pole Q (`centred_by_slope`, from the tables at two lead lengths) and then shortens each lead to R C / (C + Cb), with Cb of the worse side from the table above (`plate_sized`, `PLATE_CAPACITANCE` of 140 fF and 99 fF). The extracted section then sees the centred time constant.

| lead | centred on the schematic | drawn, sized with Cb | resistance at tt, centred and drawn |
| --- | --- | --- | --- |
| RL1p, RL1n | 1.85 µm | 1.70 µm | 273.5 and 254.0 Ω |
| RL2p, RL2n | 3.32 µm | 3.03 µm | 462.9 and 425.4 Ω |

On the schematic alone the drawn leads therefore read a pole Q about 0.03 higher than the centred ones (see the section document, section Results on the schematic). Moving the lead between the summing node and the top plate instead was measured and rejected, as above.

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
| cap_c1_error_pct | 1 | 1.589 | 1.445 | 1.763 | 1.446 | 1.762 | 1.762 | 1.446 |
| cap_c2_error_pct | 1 | 1.514 | 1.377 | 1.680 | 1.378 | 1.679 | 1.679 | 1.378 |
| cap_q_error_pct | 0.5 | 0.041 | 0.038 | 0.046 | 0.038 | 0.046 | 0.046 | 0.038 |
| cap_c1_mismatch_pct | 0.5 | 0.061 | 0.056 | 0.067 | 0.056 | 0.067 | 0.067 | 0.056 |
| cap_c2_mismatch_pct | 0.5 | 0.070 | 0.064 | 0.077 | 0.064 | 0.077 | 0.077 | 0.064 |

cap_c1_plates and cap_c2_plates read 0 at every corner (`signoff sim signoff/biquad.toml mim_plates_c1` and `mim_plates_c2`). cap_c1_error_pct and cap_c2_error_pct are not met and stand in the pending list with a tool reason. The earlier drawing read 1.535% and 1.556% at tt.

## Plate capacitance

The table gives the wiring capacitance that Magic extracts in each array between its ports, in fF, from `signoff extract signoff/biquad.toml caparray_c1 caparray_c2 caparray_miller_oa1 caparray_miller_oa2`, run before the Miller arrays moved into the op-amps. The previous drawing's figures are given for comparison. Every pair over 1 fF is listed.

| pair | C1 before | C1 now | C2 before | C2 now | Miller OA1 before | Miller OA1 now | Miller OA2 before | Miller OA2 now |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| top_p to vss | 157.2 | 58.4 | 110.2 | 38.0 | 20.3 | 10.6 | 20.4 | 10.6 |
| top_n to vss | 160.0 | 61.2 | 112.8 | 41.4 | 21.3 | 11.0 | 21.4 | 11.0 |
| top_p to top_n | 150.6 | 7.7 | 98.0 | 7.5 | 19.9 | 5.0 | 19.9 | 4.8 |
| bottom_p to vss | 168.9 | 79.3 | 116.6 | 52.2 | 27.1 | 15.6 | 27.3 | 15.7 |
| bottom_n to vss | 171.9 | 81.4 | 119.3 | 54.4 | 28.1 | 15.4 | 28.3 | 15.6 |
| bottom_p to bottom_n | 142.9 | 27.6 | 92.5 | 21.1 | 21.0 | 11.1 | 21.2 | 11.2 |
| top_p to bottom_p | 31.5 | 31.4 | 18.9 | 17.5 | 6.4 | 5.6 | 6.3 | 5.5 |
| top_n to bottom_n | 31.3 | 32.6 | 18.6 | 18.4 | 6.2 | 6.3 | 6.1 | 6.2 |
| top_p to bottom_n | 4.0 | 3.6 | 2.1 | 2.6 | 1.3 | 2.2 | 1.3 | 2.2 |
| top_n to bottom_p | 3.9 | 3.7 | 2.1 | 2.6 | 0.7 | 2.1 | 0.7 | 2.1 |

Each top plate of C1 now carries about 74 fF of wiring for a differential signal (58 fF to vss plus twice the 7.7 fF to the other top plate), where the earlier drawing carried about 0.46 pF. The Miller arrays of that run were drawn by the same generator, and their 2 × 4 grid gave the clustering no like columns to swap.

## Extraction of the perimeter

Magic extracts each MIM as a cap_cmim of its drawn w and l, which the kit model turns into an area and a perimeter term, and it adds wiring capacitance between the plates. Single plates were drawn with the unit's lead-out and extracted on their own with a scratch configuration (`signoff run CONFIG --only pex`, C extraction). Each plate is compared with the model's terms below, with capacitances in fF.

| plate | w × l (µm) | area term 1.5 w l | perimeter term 0.04 · 2 (w + l) | extracted between the plates | extracted / perimeter term |
| --- | --- | --- | --- | --- | --- |
| one unit | 7.835 × 7.84 | 92.14 | 1.254 | 1.289 | 1.03 |
| 2 × 2 units as one plate | 15.67 × 15.68 | 368.56 | 2.508 | 2.138 | 0.85 |
| 4 × 4 units as one plate | 31.34 × 31.36 | 1474.23 | 5.016 | 3.543 | 0.71 |
| 4 × 1 units as one plate | 31.34 × 7.84 | 368.56 | 3.134 | 2.084 | 0.66 |
| 1 × 4 units as one plate | 7.835 × 31.36 | 368.56 | 3.136 | 3.166 | 1.01 |
| 2 × 2 separate units, wired together | 4 × (7.835 × 7.84) | 368.56 | 5.016 | 6.508 | 1.30 |

The extracted excess follows the edges and not the area. The 2 × 2 plate holds four times the unit's area and reads 1.66 times its excess. The 4 × 1 plate keeps the unit's lead-out and adds 47.0 µm of top and bottom edge, and its excess rises by 0.795 fF, which is 0.0169 fF per µm of edge. That is the fringe from the edge of the TopMetal1 plate to the Metal5 rim around the MIM, 42% of the model's 40 aF/µm. The kit model was fitted on the device as the PCell draws it, so its perimeter term already holds this fringe, and the extraction counts it a second time. For one unit the double count is 0.0169 × 31.35 µm = 0.53 fF, or 0.57% of 93.39 fF (0.63% at fast). The 1 × 4 plate adds 47.0 µm of side edge and 1.877 fF, because the lead-out's Metal4 pad grows with the plate there.

In the arrays the extracted wiring between each side's plates is 1.43 fF per unit in C1 (31.4 fF over 22 units) and 1.35 fF in C2. Without the double count C1 would read 1.02% high at tt and 1.13% at fast, and C2 0.94% and 1.05%, so the arrays would still miss the 1% row at fast. The rest, about 0.8 to 0.9 fF per unit, is each unit's own lead-out (island, strip and pad), its neighbours of the same side and the array wiring.

The two error rows therefore stay pending with a tool reason. The own check `wintab.checks.mim_plates` stands in for them. It traces each MIM plate of the drawn GDS to its top and bottom net, sums the plate area and perimeter of each side, does the same for the cap_cmim devices of the extracted netlist, and compares both with the unit count through the model's two terms. The worse side of the worse source is the figure, in % of N units, held to 1% by cap_c1_plates and cap_c2_plates. A missing or unreadable layout or netlist, a plate on no labelled net, a plate whose plates lie on two sides and a side with no plate all fail. You can run it alone:

```
python -m wintab.checks.mim_plates c1=build/gds/caparray_c1.gds:22:7.835:7.84
```

The check does not see the wiring between the plates, which the bench and the section's extracted simulations still carry.
