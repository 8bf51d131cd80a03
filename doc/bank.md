# Resistor bank

The bank is the tunable resistor of the section. Every resistor of the biquad (R1, R2, R3 and Rq on both sides) is one copy of the `bank` cell, so the section holds eight. Each bank is a string of 65 identical rppd units with eight taps, eight NMOS switches from the taps to the summing-node end, and a 3-to-8 one-hot decoder. Code k closes switch k only, and the string beyond the selected tap carries no current. Code 0 selects the shortest string.

The string is built on the rppd unit array primitive (`wintab.primitives.rppd_array`, cell `rppd_array`), which is the same string and switches without the decoder. The bank adds the decoder in `wintab.blocks.bank`.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| top | inout | driven end of the string |
| sum | inout | summing-node end, the sources of all eight switches |
| b0, b1, b2 | input | code, 0 V or VDD, b0 least significant |
| vdd | supply | decoder supply |
| vss | supply | substrate, switch bulks and the dummy units |

The `rppd_array` cell has `top`, `sum`, `vss` and one gate port `g0` to `g7` for each switch in place of the code pins.

## Operation

You select code k by setting the binary code on b2 b1 b0. The decoder drives gate k to VDD and the seven others to 0 V. R_k from `top` to `sum` is the 42, 45, 48, 51, 54, 57, 61 or 65 units of the tap plus its switch.

The switches sit at the summing node, which the section holds at vcm = 0.28 VDD, so their gate drive is VDD less about 0.3 V at every supply. Each switch is as wide as its tap's unit count requires to keep it a fixed fraction of its string: 10 µm at code 7 and 15.48 µm at code 0, 100.3 µm in all, each with two fingers of 0.13 µm length. The switch and its string then scale together, and R_k/R_0 stays at the drawn unit ratio at every corner although the switch does not track rppd.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| units N_k | 42 | 45 | 48 | 51 | 54 | 57 | 61 | 65 |
| switch width (µm) | 15.48 | 14.44 | 13.54 | 12.74 | 12.04 | 11.40 | 10.66 | 10.00 |

The decoder is one three-input NOR for each code, fed by b_i where bit i of the code is 0 and by its inverse where it is 1. Three inverters make the inverses. NMOS are 0.5 µm, the inverter PMOS 1.0 µm and the series PMOS of the NORs 1.5 µm, all 0.13 µm long.

## Unit choice

The unit is w 3.36 µm by l 0.5 µm, about 59.4 Ω at tt, of which the two contact heads are about 21 Ω. The heads have a temperature coefficient of -950 ppm/K against +170 ppm/K for the body, so the short unit moves less over the corners than a long rppd resistor. Note that every unit, heads included, is the same PCell, because a head that differed between taps would move the tap ratio with temperature.

The ladder is quantised by whole units. The nearest code is at most (s - 1)/(s + 1) from a target between two codes, where s is the largest step, and the ladder may use 3.6% of the 5% tuning window for this. For each count at code 0 the study below takes the widest span whose nearest-code error stays within 3.5%, which keeps 0.1% for the switches and wiring, and centres the unit width on the two end margins at 1.08 V. The string area counts the units and their dummies at the drawn pitch. It is computed by `python -m wintab.design.filter` from the device corners below.

| N_0 | counts | nearest-code error | span N_7/N_0 | unit w (µm) | code 0 margin | code 7 margin | string area (µm²) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 20 | 20 to 27 | 2.44% | 1.350 | 1.51 | -1.22% | -1.24% | 193 |
| 25 | 25 to 36 | 3.45% | 1.440 | 1.95 | 3.09% | 3.17% | 305 |
| 30 | 30 to 45 | 3.45% | 1.500 | 2.39 | 5.21% | 5.47% | 441 |
| 35 | 35 to 52 | 3.37% | 1.486 | 2.79 | 4.96% | 4.66% | 572 |
| 40 | 40 to 61 | 3.45% | 1.525 | 3.23 | 6.29% | 6.39% | 752 |
| 42 | 42 to 65 | 3.45% | 1.548 | 3.42 | 7.15% | 7.17% | 839 |
| 45 | 45 to 69 | 3.39% | 1.533 | 3.65 | 6.54% | 6.73% | 939 |
| 50 | 50 to 77 | 3.45% | 1.540 | 4.08 | 7.06% | 6.92% | 1148 |

Under 25 units the 7% steps cannot be kept within the error budget and the span closes, and above 42 units the margins stop growing while the area does. The bank uses 42 units at code 0. Its steps run from 5.3% to 7.1%, so R_7/R_0 is 1.548 rather than 1.07^7 = 1.606. Note that the drawn unit (3.36 µm) was centred before the extracted wiring was known, and the study's 3.42 µm is the width that would balance the margins on the extracted bank.

## Ladder

`wintab.design.filter` computes f0, Q and f-3dB of every code at every corner from R and C before any netlist exists. R_k is the units of the tap with their extracted wiring plus the switch scaled from 10 µm, C1 and C2 are 22 and 13 MIM units, and the section's finite gain-bandwidth, DC gain and phase lead are taken as a factor of 0.92 on f-3dB. The device figures come from `benches/device_corners.sp`, run with `signoff sim signoff/biquad.toml device_corners --schematic --corner NAME` at the seven corners and with `--at vdd=1.08` at fast.

| corner | unit (Ω) | 10 µm switch (Ω) | MIM unit (fF) | wiring per unit (Ω) |
| --- | --- | --- | --- | --- |
| tt | 59.39 | 131.6 | 93.45 | 0.99 |
| slow | 62.17 | 221.2 | 102.71 | 1.24 |
| fast | 56.52 | 90.9 | 84.21 | 0.82 |
| slow_cold | 64.16 | 240.6 | 102.65 | 0.82 |
| fast_hot_low | 54.30 | 156.0 | 84.26 | 1.24 |
| slow_mos_fast_rc | 54.30 | 221.2 | 84.26 | 1.24 |
| fast_mos_slow_rc | 64.16 | 90.9 | 102.65 | 0.82 |
| fast at 1.08 V | 56.52 | 149.3 | 84.21 | 0.82 |

Because the heads fall with temperature, the worst corners at 1.08 V are slow_cold for code 0 and fast_hot_low for code 7, not slow and fast. With the drawn unit the module gives a nearest-code error of 3.45%, and code 0 keeps 5.13% beyond slow_cold and code 7 keeps 9.24% beyond fast_hot_low, against the 2% each end must keep.

## Results

R_k of the extracted bank from `top` to `sum`, with `sum` held at 0.28 VDD and 10 µA into `top`, from `signoff sim signoff/biquad.toml bank --corner NAME` (fast at 1.08 V with `--at vdd=1.08`):

| corner | R_0 | R_1 | R_2 | R_3 | R_4 | R_5 | R_6 | R_7 (Ω) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2624.7 | 2811.6 | 2999.8 | 3187.1 | 3375.0 | 3563.2 | 3813.7 | 4064.4 |
| slow | 2805.7 | 3006.3 | 3208.2 | 3409.3 | 3610.8 | 3813.0 | 4081.9 | 4351.3 |
| fast | 2472.9 | 2648.7 | 2825.7 | 3001.8 | 3178.5 | 3355.5 | 3590.9 | 3826.5 |
| slow_cold | 2879.7 | 3086.3 | 3294.2 | 3501.5 | 3709.2 | 3917.6 | 4194.8 | 4472.6 |
| fast_hot_low | 2437.6 | 2611.1 | 2785.9 | 2959.9 | 3134.3 | 3309.2 | 3541.7 | 3774.6 |
| slow_mos_fast_rc | 2475.2 | 2652.2 | 2830.5 | 3008.0 | 3185.9 | 3364.5 | 3601.9 | 3839.8 |
| fast_mos_slow_rc | 2793.7 | 2992.3 | 3192.3 | 3391.3 | 3590.8 | 3790.8 | 4056.7 | 4322.9 |
| fast at 1.08 V | 2507.4 | 2686.2 | 2866.3 | 3045.5 | 3225.2 | 3405.4 | 3645.0 | 3885.0 |

The rows below are from `signoff run signoff/biquad.toml` and `signoff run signoff/primitives.toml` on the extracted cells (build/signoff/*/spec/values.csv).

| row | figure | limit | tt | slow | fast |
| --- | --- | --- | --- | --- | --- |
| bank_nearest | nearest_error_pct | 3.6 or less | 3.44 | 3.45 | 3.43 |
| bank_ladder | ladder_error_pct | 1.0 or less | 1.82 | 2.09 | 1.65 |
| bank_onehot | decode_margin_pct | 90 or more | 100.0 | 100.0 | 100.0 |
| rppd_taps | tap_error_pct | 1.0 or less | 0.06 | 0.21 | 0.03 |

bank_ladder is not met. It compares R_k with the unit and the switch measured alone, and every extracted unit reads about 1 Ω (1.4% to 2.4% of the unit) above the unit alone, from its Metal1 bridges and the contacts of its heads as Magic extracts them. The offset is the same for every unit, so the tap ratios hold (rppd_taps), and the filter module carries it as the wiring term above. Widening the bridges away from the bodies took it from 3.3% to 1.8% at tt.

The bank cell measures 4,277 µm² and the `rppd_array` cell 2,038 µm². Eight banks therefore take about 34,000 µm², more than the section's expected 25,000 µm² in all, and most of the bank is routing channel for the decoder.

## Layout

The decoder PMOS sit in an n-well with an ntap ring at the bottom, the decoder NMOS above them, and the switches above those, each with its drain under its tap. The string is five rows of 13 units, bridged alternately at top and bottom and joined at the row ends, with a dummy unit at each end of every row strapped to vss. A ptap ring surrounds the cell, and a ptap bar under the NMOS row keeps it within 20 µm of a tie (LU.b).

Every tap is carried down to its switch drain on a Metal2 strap with a row of five vias at the tap and a column of vias along the drain. The switch sources meet on a 3 µm Metal3 bus across the switches, on which `sum` is labelled. A single via measures near 10 Ω in the extraction, which would move a tap ratio by 0.3% on its own, so you should keep these via rows if you edit the wiring. `top` is labelled on Metal2 over the first unit's lower head.
