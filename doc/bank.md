# Resistor bank and decoder

Every resistor of the biquad (R1, R2, R3 and Rq on both sides) is one copy of the `bank` cell, so the section holds eight. A bank is a string of ten rppd segments with eight taps and eight NMOS switches that join the taps to the summing-node end. One `decoder` cell serves the whole section. It turns the 3-bit code into eight one-hot gate lines, and the section runs these lines to every bank. Code k closes switch k only, and the string beyond the selected tap carries no current. Code 0 selects the shortest string.

The bank is written by `wintab.blocks.bank` on the segment string of `wintab.primitives.rppd_array` (class `RppdSegments`), and the decoder by `wintab.blocks.decoder`.

## Ports

| cell | port | direction | meaning |
| --- | --- | --- | --- |
| bank | top | inout | driven end of the string |
| bank | sum | inout | summing-node end, the sources of all eight switches |
| bank | g0 to g7 | input | switch gates, one-hot from the decoder |
| bank | vss | supply | substrate and switch bulks |
| decoder | b0, b1, b2 | input | code, 0 V or VDD, b0 least significant |
| decoder | g0 to g7 | output | gate lines, VDD on the selected code and 0 V on the others |
| decoder | vdd, vss | supply | 1.08 to 1.32 V |

The bank has no vdd pin, because it holds no logic.

## Operation

You select code k by setting the binary code on b2 b1 b0. The decoder drives line k to VDD and the seven others to 0 V, and R_k from `top` to `sum` is the string to tap k plus switch k. The string to tap k holds the resistance of 42, 45, 48, 51, 54, 57, 61 or 65 units of the first bank drawing, so the ladder and its nearest-code error are unchanged.

The switches sit at the summing node, which the section holds at vcm = 0.28 VDD. Each switch is as wide as its tap's unit count requires to keep it a fixed fraction of its string: 10 µm at code 7 and 15.48 µm at code 0, each with two fingers of 0.13 µm length. The switch and its string then scale together, and R_k/R_0 stays at the drawn ratio at every corner although the switch does not track rppd.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| units to the tap | 42 | 45 | 48 | 51 | 54 | 57 | 61 | 65 |
| switch width (µm) | 15.48 | 14.44 | 13.54 | 12.74 | 12.04 | 11.40 | 10.66 | 10.00 |

The decoder is one three-input NOR for each code, fed by b_i where bit i of the code is 0 and by its inverse where it is 1. Three inverters make the inverses. NMOS are 0.5 µm, the inverter PMOS 1.0 µm and the series PMOS of the NORs 1.5 µm, all 0.13 µm long.

## String

The string is a base of three equal segments of 14 units each, followed by seven increments of 3, 3, 3, 3, 3, 4 and 4 units, one between each pair of taps. Every segment is 2 µm long, and a segment of u units is (W + 0.006)/u - 0.006 µm wide on the 5 nm grid, where W = 10.19 µm is the width of a one-unit segment and 0.006 µm is the kit's body width offset. All segments therefore keep the same share of head resistance, and the tap ratios follow the sheet and head corners together. A base of one long segment would hold far less head than the increments, and the ladder would then move with temperature.

| segment | units | w (µm) | l (µm) | R at tt (Ω) |
| --- | --- | --- | --- | --- |
| base, three of them | 14 | 0.720 | 2 | 807.6 |
| increments 1 to 5 | 3 | 3.395 | 2 | 173.25 |
| increments 6 and 7 | 4 | 2.545 | 2 | 230.87 |

The segment length sets how much the ladder tracks the corners against how much wiring it gains. Long segments carry a smaller share of head, whose temperature coefficient is opposite to the body's, so the bank spreads more over the corners and the tuning span left at each end shrinks. Short segments must be narrow, and their extracted contacts and bridges add more to every code. At 2 µm the filter module leaves 2.8% and 3.0% at the two ends, and the extracted wiring stays under 0.85% at every corner (see Results). The bank has 10 rppd segments and 8 switches, against 75 rppd units (65 and 10 dummies), 8 switches and 54 decoder transistors in the first drawing.

## Ladder

`wintab.design.filter` computes f-3dB and Q of every code at every corner from R and C before any netlist exists. R_k is the sum of the drawn segments from the kit's sheet and head resistance, plus the extracted wiring for each unit of string, plus the switch scaled from 10 µm. The op-amps, leads and summing-node capacitance enter as in the section model. `python -m wintab.design.filter` prints the ladder at every corner.

| corner | wiring per unit (Ω) | code 0 margin | code 7 margin |
| --- | --- | --- | --- |
| slow | 0.470 | 2.79% | 55.27% |
| slow_cold | 0.335 | 5.30% | 52.22% |
| fast_hot_low | 0.465 | 45.42% | 8.81% |
| slow_mos_fast_rc | 0.465 | 46.97% | 7.94% |
| fast at 1.08 V | 0.330 | 55.96% | 3.04% |

At 1.08 V code 0 keeps 2.79% beyond slow and code 7 keeps 3.04% beyond fast, against the 2% each end must keep. The unit width of 10.19 µm balances the two ends within the 5 nm grid of the base segments. Note that fast at 1.32 V keeps only 1.30% at code 7, which the window does not require. The wiring column is the code 7 less code 0 difference of the extracted bank bench less that of the schematic bench, over 23 units. `centred_unit_width` in the same module repeats the centring when the wiring changes.

The module was held against the section's schematic with `python -m pytest -q -m slow tests/test_filter.py`. At 30 MHz the schematic over the model reads 0.9989 at -2.72 degrees at slow, code 0, and 1.0054 at -3.78 degrees at fast at 1.08 V, code 7.

## Results

R_k of the extracted bank from `top` to `sum`, with `sum` held at 0.28 VDD and 10 µA into `top`, from `signoff sim signoff/biquad.toml bank --corner NAME --samples 0`:

| corner | R_0 | R_1 | R_2 | R_3 | R_4 | R_5 | R_6 | R_7 (Ω) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2519.4 | 2699.8 | 2881.4 | 3062.0 | 3243.4 | 3424.4 | 3666.1 | 3907.3 |
| slow | 2810.4 | 3012.5 | 3215.7 | 3418.0 | 3621.1 | 3823.9 | 4094.6 | 4365.0 |
| fast | 2279.6 | 2442.6 | 2606.6 | 2769.7 | 2933.6 | 3097.0 | 3315.3 | 3532.9 |
| slow_cold | 2787.8 | 2989.0 | 3191.2 | 3392.8 | 3595.0 | 3797.1 | 4067.0 | 4336.5 |
| fast_hot_low | 2337.9 | 2505.3 | 2673.9 | 2841.5 | 3009.9 | 3177.9 | 3402.2 | 3626.0 |
| slow_mos_fast_rc | 2375.5 | 2546.4 | 2718.4 | 2889.6 | 3061.5 | 3233.2 | 3462.4 | 3691.3 |
| fast_mos_slow_rc | 2701.8 | 2895.0 | 3089.2 | 3282.6 | 3476.7 | 3670.3 | 3928.9 | 4186.8 |

The rows below come from the same bench and from `signoff sim signoff/biquad.toml decoder --corner NAME --samples 0`, on the extracted cells. The decoder bench drives one bank through the decoder at every code.

| row | limit | tt | slow | fast | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bank_nearest (%) | 3.6 or less | 3.458 | 3.470 | 3.451 | 3.482 | 3.458 | 3.473 | 3.452 |
| bank_ladder (%) | 1.0 or less | 0.642 | 0.699 | 0.605 | 0.493 | 0.843 | 0.828 | 0.510 |
| bank_onehot (%) | 90 or more | 99.9999 | 99.9992 | 99.9999 | 99.9999 | 99.985 | 99.9992 | 99.9999 |

bank_ladder compares R_k with its segments and the 10 µm switch measured alone in the same run. On the schematic it reads 0.18% to 0.47% over the same corners, which is the switch scaling, and the rest is the extracted contacts, bridges and straps. The first drawing read 1.65% to 2.41% with 65 short units.

| cell | size (µm) | area (µm²) | budget (µm²) |
| --- | --- | --- | --- |
| bank | 37.88 x 20.08 | 760.6 | 1,000 |
| decoder | 44.02 x 8.99 | 395.7 | 400 |

The areas are the bounding boxes that `signoff run signoff/biquad.toml -j 2 --only drc,lvs,pex,lef` reports, and DRC, LVS, PEX and LEF pass for both cells in that run. The eight banks and the decoder take 6,481 µm², against 34,200 µm² for the eight banks of the first drawing.

Circuit equations, counted with `rusage equations` after an operating point at tt in a testbench that holds only the cell and its sources:

| netlist | circuit equations |
| --- | --- |
| bank, schematic | 91 |
| bank, extracted | 214 |
| decoder, schematic | 194 |
| decoder, extracted | 417 |
| section, schematic | 2,246 (6,619 with the first bank drawing) |

## Layout

The bank holds the switches in one row at the bottom, each with its drain under its tap, the gate channel above them and the string in one row above the channel. The segments stand side by side, bridged alternately at top and bottom, and every tap lands on its bridge with a row of vias. The last tap is carried out past the last segment so that its switch keeps the pitch of the others. The straps from the switches to the taps are 0.7 µm wide above the switches, and `top` is labelled on a Metal1 and Metal2 plate beside the first segment with eight vias, because one via on the narrow base segment read 16 Ω. The switch sources meet on a Metal3 bus, on which `sum` is labelled, and a ptap ring surrounds the cell with `vss` labelled on it.

The decoder is 27 columns at 1.47 µm pitch, each a PMOS under the NMOS of the same gate input. The PMOS sit in an n-well with an ntap ring, which takes their sources, and a ptap bar under the NMOS row takes the NMOS sources. Gates and outputs run straight up on Metal2 from each PMOS to its NMOS, and the series PMOS of each NOR are joined on Metal1 below their row. Seven Metal3 tracks cross the vertical lines. Four of them (b0, b1, b2 and b0n) run over the PMOS row, and the other three run between the rows, because the outputs would meet the pads of the series nodes over the PMOS row. The eight outputs share one track, since each spans its own NOR only. One pSD shape covers the PMOS row, because the PCells' own pSD would stand 0.30 µm apart at this pitch. A ptap ring surrounds the cell, `vdd` is labelled on the n-well ring and `vss` on the ptap ring. Note that the pitch is the least that keeps a drain line 0.21 µm from the next column's gate line on Metal2, so a wider device needs a wider pitch.

## Tests

`python -m pytest -q tests/test_bank.py` checks the ports, the segments and switch widths against the ladder, the decoder's logic at all eight codes with a switch-level evaluation of its netlist, both decks against the drawn cells, the placed devices, the labels and both areas against their budgets. The bench arithmetic is held on ideal cells by `tests/test_bench_arithmetic.py`, including a decoder whose second line is lifted to 9% and 11% of VDD, which the bench must read as 91% and 89%, and a decoder with line 5 left open, which the bench reads as 0%. The three files were run with `python -m pytest -q -m slow tests/test_filter.py tests/test_bench_arithmetic.py tests/test_bank.py` and without `-m slow`, and every case passed.
