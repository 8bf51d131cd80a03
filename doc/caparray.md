# Capacitor arrays

The section's capacitors are built from identical cap_cmim units in common-centroid arrays. Each integrating capacitor is one array that holds both its positive and negative side as two groups of units, so the p and n sides share a centroid and C1 and C2 share one unit. Q depends on C1/C2 alone, and an error common to both arrays cancels in it. The op-amps' Miller capacitors get small arrays of their own unit. The phase lead is a resistor in series with each integrating capacitor and needs no capacitor of its own.

All arrays come from one generator, the cap_cmim unit array primitive (`wintab.primitives.cmim_array`, cell `cmim_array`). The section's cells are sizes of it in `wintab.blocks.caparray`.

| cell | unit | units a side | grid with ring | C a side (schematic, tt) | size (µm) | area (µm²) |
| --- | --- | --- | --- | --- | --- | --- |
| caparray_c1 | 7.835 × 7.84 µm, 93.39 fF | 22 | 5 × 9 in 7 × 11 | 2.0547 pF | 141.6 × 99.5 | 14,088 |
| caparray_c2 | 7.835 × 7.84 µm, 93.39 fF | 13 | 3 × 9 in 5 × 11 | 1.2141 pF | 141.6 × 71.7 | 10,154 |
| caparray_miller_oa1 | 9.345 × 9.345 µm, 132.49 fF | 4 | 2 × 4, no ring | 529.95 fF | 63.5 × 33.1 | 2,100 |
| caparray_miller_oa2 | 9.43 × 9.435 µm, 134.97 fF | 4 | 2 × 4, no ring | 539.87 fF | 63.9 × 33.2 | 2,123 |
| cmim_array (default) | 7.835 × 7.84 µm, 93.39 fF | 22 and 13 | 5 × 7 in 7 × 9 | 2.0547 and 1.2141 pF | 117.6 × 99.5 | 11,697 |

C1 is 22 units (2.055 pF) where the architecture's table gives 1.3 C0 = 2.052 pF. The unit of 93.4 fF was chosen so that 22 and 13 units give Q = sqrt(22/13) = 1.3009, and the arrays realise the unit counts. The four section arrays take 28,465 µm², about four times the 7,000 µm² that the architecture's area budget allows for them, mostly because of the dummy rings and the wiring channels.

## Unit

The unit is sized from the kit model, whose capacitance is 1.5 fF/µm² times w l plus 40 aF/µm times the perimeter 2 (w + l) at tt. The generator reads both terms from the kit's `cornerCAP.lib` (cap_typ) and `capacitors_mod.lib` (cmim_core) and picks the near-square w and l on the 5 nm grid nearest the target. For 93.4 fF that is 7.835 µm × 7.84 µm, which gives 92.14 fF of area and 1.25 fF of perimeter, 93.394 fF in all. The MIM corners move the area term by ±10% (cap_wcs and cap_bcs), and both arrays move together.

Each unit is the kit's cmim PCell with both plates brought down to Metal4 pads (`wintab.mimcap`). The top plate's pad is on one side of the unit and the bottom plate's on the other.

## Placement

Units of the two groups are placed in pairs that mirror through the centre of the array, so each group's centroid lies on the centre. A group with an odd count takes the centre cell. When both groups are odd (C2, 13 and 13) the centre cell is an inner dummy and each group takes one triple of cells whose offsets from the centre add up to zero. Pairs are spread over the grid in proportion to the group counts.

Every other column is drawn mirrored, so neighbouring units face top pad to top pad or bottom pad to bottom pad. Without mirroring, a unit's top pad couples to its neighbour's bottom plate, and an earlier layout of the default array read a ratio error of 0.18% at tt (`signoff sim signoff/primitives.toml carray --corner tt`). Mirroring shifts the MIM by 1.285 µm within the pitch, so the generator swaps pairs between the groups until the mirrored columns are shared evenly. The drawn MIM centroids of both sides then coincide exactly in every section array. In the default 22 and 13 array they are 0.09 µm apart, the best that those counts allow.

The integrating arrays carry a ring of dummy units with both plates on vss. The Miller arrays have none, because the op-amps are not sensitive to a small error in Cc.

## Wiring

Under every row of units runs a channel of seven Metal3 tracks: vss, the two top-plate nets, vss, the two bottom-plate nets and vss. Each unit's two Metal4 pads run down across the whole channel and drop a Via3 on their own track only, so every unit has the same wiring and crosses the same tracks. The vss tracks at both edges keep each channel away from the plate edges of the rows beside it. Top-plate tracks end on Metal4 trunks on the left and bottom-plate tracks on trunks on the right, and the vss tracks drop to the substrate ring at both ends. Because the wiring per unit is the same everywhere, the extracted capacitance stays in proportion to the unit count.

## Ports

| port | meaning |
| --- | --- |
| top_p, top_n | top plates (TopMetal1) of the p and n sides, on a Metal4 trunk at the left |
| bottom_p, bottom_n | bottom plates (Metal5) of the p and n sides, on a Metal4 trunk at the right |
| vss | substrate ring and dummies, on Metal3 at the top left |

The primitive names its groups a and b (`top_a`, `bottom_a`, `top_b`, `bottom_b`, `vss`). Each port is labelled on the top end of its trunk, and the LEF pins are those labels.

## Using the generator

```python
from wintab.blocks import caparray
from wintab.primitives.cmim_array import CmimArray

c2 = caparray.c2()
c2.spice()                 # subcircuit text
drawing = c2.draw()        # klayout drawing; c2.pins holds the port shapes
CmimArray(unit=93.4e-15, group_a=22, group_b=13, rows=5, columns=7)
```

The grid must hold exactly the units, plus the centre cell when no group is odd. Two odd groups need an odd number of rows and of columns, at least 3 × 5. Every field is checked, and a value out of range, unreadable or missing raises `QuantityError`. A grid that cannot hold the groups raises `CmimArrayError`. `make views` writes all five cells under `build/`.

## Verification

`benches/caparray.sp` drives the top plate of each side in turn at 10 MHz with every other plate held at AC ground and takes the current that returns through that side's own bottom plate. The figure is the capacitance between the two plates, and coupling to other nets or to vss stays out of it. The same run measures one kit unit of each size, and every array is compared with its unit count times that unit. `benches/carray.sp` measures the primitive the same way.

| row | figure | limit | derivation |
| --- | --- | --- | --- |
| cap_c1_error_pct, cap_c2_error_pct | worse side against N kit units | 1% | Q goes as sqrt(C1/C2), so 1% on each keeps the Q error within the 1% worst-case budget for the capacitor ratio even with opposite signs |
| cap_q_error_pct | sqrt((C1/C2)/(22/13)) - 1, worse side | 0.5% | the typical Q budget for the capacitor ratio |
| cap_c1_mismatch_pct, cap_c2_mismatch_pct | p side against n side | 0.5% | the cmim_ratio row of the primitive |
| cap_miller_oa1_error_pct, cap_miller_oa2_error_pct | worse side against 4 own kit units | 2% | GBW goes as 1/Cc, and 2% on Cc moves the excess-phase Q error by about 0.5% |
| cmim_ratio (locked) | (C_A/C_B)/(22/13) - 1 | 0.5% | |

The hand check in `tests/test_cmim_array.py` holds the unit's w and l against 93.4 fF from the model's area and perimeter terms, and `tests/test_caparray.py` does the same for the Miller unit.

## Results

Every figure is from `signoff sim signoff/biquad.toml caparray --corner NAME` or `signoff sim signoff/primitives.toml carray --corner NAME` on the extracted netlists (C extraction). On the schematic (`--schematic`) every error and mismatch is below 1e-13% at all seven corners.

| figure (%) | limit | tt | slow | fast | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cap_c1_error_pct | 1 | 1.535 | 1.397 | 1.704 | 1.398 | 1.703 | 1.703 | 1.398 |
| cap_c2_error_pct | 1 | 1.556 | 1.416 | 1.727 | 1.417 | 1.726 | 1.726 | 1.417 |
| cap_q_error_pct | 0.5 | 0.0103 | 0.0094 | 0.0114 | 0.0094 | 0.0114 | 0.0114 | 0.0094 |
| cap_c1_mismatch_pct | 0.5 | 0.0133 | 0.0121 | 0.0147 | 0.0121 | 0.0147 | 0.0147 | 0.0121 |
| cap_c2_mismatch_pct | 0.5 | 0.0211 | 0.0192 | 0.0234 | 0.0193 | 0.0234 | 0.0234 | 0.0193 |
| cap_miller_oa1_error_pct | 2 | 1.203 | 1.094 | 1.335 | 1.095 | 1.334 | 1.334 | 1.095 |
| cap_miller_oa2_error_pct | 2 | 1.173 | 1.067 | 1.302 | 1.068 | 1.301 | 1.301 | 1.068 |
| carray ratio_error_pct | 0.5 | 0.0242 | 0.0220 | 0.0268 | 0.0221 | 0.0268 | 0.0268 | 0.0221 |

An array sees only the MIM corner and temperature, so each crossing reads within 0.002% of slow or fast. The extracted wiring does not follow the MIM corner, which is why the errors are largest at fast, where the units are 10% smaller.

cap_c1_error_pct and cap_c2_error_pct are not met and stand in the pending list. Extraction adds about 1.43 fF per unit between the plates. A single unit extracted alone with `signoff extract` already carries 1.29 fF, which is close to the 1.25 fF perimeter term of the kit model, so the extraction probably counts the top plate's fringe a second time. The wiring of the array adds the other 0.14 fF per unit. The excess is the same fraction in C1 and C2, so Q is unaffected (cap_q_error_pct is 0.011% at worst), but f0 of the extracted section will come out about 1.5% low.
