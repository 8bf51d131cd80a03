# Op-amp: figures of the drawings before the phase-margin repair

These sections were the op-amp document's record of the compact drawing, the common-mode feedback and the nulling resistor before the repair of the phase margin. Every figure was taken with the earlier loop benches, which held each bank as one 3.2 kΩ rppd resistor and 0.25 pF (OA1) or 0.1 pF (OA2) on the summing node, and read one network instead of the two end codes. The op-amps of that time had the input pair of OA1 at gm/ID 22 and 150 µA a side, a 100 µA CMFB, RZ 680 Ω (OA1) and 850 Ω (OA2) between the output and the Miller capacitor's bottom plate, and CC 530 fF and 540 fF.

## Margins before and after the compact redraw

The redraw changed the schematic only in OA1's RZ, OA2's pair dummies and sense segments, and the shapes of the MIMs. The schematic figures in the sections below were not run again after it.

Every own row was run on the extracted cells of both drawings, with the same `benches/branches.inc` (the section's C1 and C2 arrays behind the centred leads), with `signoff sim signoff/biquad.toml BENCH --corner NAME --samples 0` after `make views`. Before is the former drawing with RZ 660 Ω for OA1, and after is the compact drawing with RZ 680 Ω. Each cell gives the figure before and after the redraw.

| figure | tt | slow | fast | slow_cold | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- |
| OA1 dc_gain_db | 44.14, 44.25 | 40.36, 40.49 | 45.61, 45.73 | 45.86, 45.95 | 46.79, 46.90 |
| OA2 dc_gain_db | 44.47, 44.58 | 40.32, 40.48 | 46.01, 46.12 | 46.27, 46.38 | 47.22, 47.33 |
| OA1 gbw_mhz | 597.2, 597.19 | 407.96, 408.36 | 818.04, 817.45 | 661.51, 662.50 | 713.92, 713.72 |
| OA2 gbw_mhz | 606.0, 610.51 | 408.93, 412.32 | 837.84, 843.69 | 689.75, 695.69 | 742.89, 746.85 |
| OA1 pm_deg | 49.72, 50.12 | 53.67, 54.12 | 46.24, 46.62 | 50.43, 50.52 | 49.71, 49.75 |
| OA2 pm_deg | 57.42, 57.60 | 61.76, 61.87 | 54.49, 54.69 | 54.94, 54.87 | 54.18, 54.12 |
| OA1 cm_pm_deg | 50.67, 52.47 | 55.01, 56.62 | 46.99, 48.85 | 54.76, 57.12 | 56.02, 58.06 |
| OA2 cm_pm_deg | 51.49, 62.20 | 56.24, 64.29 | 47.72, 60.20 | 55.92, 66.30 | 56.01, 68.37 |
| OA1 vn_nv | 5.695, 5.687 | 7.148, 7.139 | 4.613, 4.606 | 4.872, 4.862 | 4.613, 4.606 |
| OA2 vn_nv | 5.142, 5.138 | 6.517, 6.511 | 4.131, 4.127 | 4.343, 4.334 | 4.131, 4.127 |
| OA1 out_cm_mv | 4.32, 2.82 | -1.26, -1.98 | 5.38, 3.66 | 1.45, 0.93 | 5.39, 3.67 |
| OA2 out_cm_mv | 3.70, 3.13 | -2.41, -1.54 | 4.94, 4.08 | 0.32, 1.07 | 4.96, 4.09 |
| OA1 idd_ua | 951.9, 959.3 | 942.4, 949.2 | 969.6, 978.0 | 917.8, 927.4 | 969.6, 978.0 |
| OA2 idd_ua | 1004.1, 1010.4 | 994.4, 1000.3 | 1022.6, 1029.5 | 969.8, 978.9 | 1022.6, 1029.5 |

Most margins grow. OA2's common-mode margin grows by 8 to 12°. OA2 differs from OA1 in its two-finger pair dummies, which put far less gate capacitance on the tail, and in its CMFB pair beside the loads, and the two were not run apart. Three figures move the wrong way:

- OA2's differential margin is 0.07° smaller at slow_cold and 0.06° smaller at fast_mos_slow_rc. Neither 830 Ω nor 870 Ω restores both (54.77° and 54.05° at 830 Ω, 54.90° and 54.17° at 870 Ω), so RZ stays at 850 Ω. Note that Magic's RC extraction is not repeatable to this level: two extractions of the same OA2 layout read 54.88° and 54.87° at slow_cold and 54.17° and 54.12° at fast_mos_slow_rc.
- OA1's output common mode moves about 1.5 mV down at every corner, which is 0.7 mV closer to the -10 mV limit at slow and further from the +10 mV limit at tt and fast. Each op-amp also draws 6 to 10 µA more. Both are probably the tails' row, which is 23 µm shorter and reads closer to its ratio, the same shift that Common-mode accuracy records for the bias units of two fingers.
- OA1's gain-bandwidth product is 0.01 MHz lower (597.19 against 597.2 MHz).

With RZ at 660 Ω the compact OA1 read 0.16° less at slow_cold and 0.17° less at fast_mos_slow_rc than the former drawing. At 680 Ω every OA1 margin is at least the former figure, and OA1's differential margin grows by 0.04 to 0.45°. The compact drawing puts 9.2 fF between OA1's first-stage output and its output (xa to outp in the extracted netlist at fast, 4.5 fF before), a path beside CC and RZ, and the larger RZ gives back the lead that this path takes.

## Results of the compact drawing

Every figure below is on the extracted cells of the compact drawing, with the dense C1 and C2 arrays behind the section's leads of 1.70 µm and 3.03 µm in the loop benches, from the sign-off run `signoff run signoff/biquad.toml -j 4`. The phase-margin rows also run at slow_cold and fast_mos_slow_rc, where OA1 reads 53.7° and 52.4° and OA2 55.7° and 54.7°, and the common-mode rows, where OA1 reads 58.3° and 59.4° and OA2 66.6° and 68.8°.

| figure | target | OA1 tt | OA1 slow | OA1 fast | OA2 tt | OA2 slow | OA2 fast |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_gain_db | 50 or more | 44.2 | 40.5 | 45.7 | 44.6 | 40.5 | 46.1 |
| gbw_mhz | 600 or more at tt | 603.5 | | | 613.6 | | |
| pm_deg | 55 or more | 55.1 | 59.9 | 50.7 | 60.0 | 64.8 | 56.6 |
| cm_pm_deg | 45 or more | 53.7 | 57.8 | 50.0 | 62.6 | 64.6 | 60.6 |
| vn_nv | 7.5 or less | 5.69 | 7.14 | 4.61 | 5.14 | 6.51 | 4.13 |
| out_cm_mv | -10 to 10 | 2.8 | -2.0 | 3.7 | 3.1 | -1.5 | 4.1 |
| area_um2 | 4,500 or less | 4,401 | | | 4,475 | | |

The dense arrays carry about 74 fF of wiring on each summing node where the former arrays carried 0.46 pF, and the shorter leads add phase lead. Against the same op-amps with the former arrays and leads of 1.90 µm and 3.41 µm, OA1's phase margin rose by 2.6° to 5.8° and its gain-bandwidth product at tt from 597.2 to 603.5 MHz, so the gbw row is met. OA1's phase margin is still missed at fast (50.7°), slow_cold and fast_mos_slow_rc, and OA2's at fast_mos_slow_rc (54.70°). These rows stood on the pending list with their worst figures then.

The DC-gain rows were missed at every corner, as they still are. The second stage drives about 1.6 kΩ of network per side, so its loaded gain is near 5, and at the slow corner the first-stage loads sit only about 60 mV above saturation, because their drains are at the second stage's gate voltage (0.39 V). These attempts were recorded on the schematic, and each has its own short record, which the two rows name as out of reach:

| attempt | DC gain tt / slow / fast (OA1) | why it was not kept |
| --- | --- | --- |
| loads 3/1.5 µm to 6/3 µm | 45.1 to 46.0 / 41.5 to 42.5 / 46.3 to 47.2 | the load capacitance on the CMFB node cut the common-mode margin to 1.7° to 35.8° |
| NMOS cascodes on the loads | 45.6 to 50.1 / 40.6 to 42.4 / 50.1 to 52.3 | the cascode leaves saturation at slow, and GBW fell to 552 MHz |
| longer pair (0.7 and 1 µm), wider or longer second stage | up to 45.3 / 41.1 / 46.9 | fast phase margin fell to 51.8° |
| cross-coupled NMOS pair on the first-stage outputs | 57.9 / 51.9 / 56.6 | its gm cancels 70 to 80% of the output conductance, and at 15% more width it reaches 100% and the first stage latches, so mismatch alone could latch it |

A PMOS cascode on the input pair was not tried. The gm/ID tables at the slow corner give a gds/ID of 0.12 1/V for the pair against 0.28 1/V for the loads, and the loads are near the edge of saturation there, so removing the pair's share would raise the slow gain by about 3 dB at most.

The supply current of each op-amp is the loop bench's idd_ua less its two 25 µA references, from the same runs.

| supply current (µA) | tt | slow | fast |
| --- | --- | --- | --- |
| OA1 | 909 | 899 | 928 |
| OA2 | 960 | 950 | 980 |

The two together draw 1.87 mA at tt, against the architecture's 1.7 mA for the op-amps. The output stages run at 250 and 275 µA a side (200 and 300 µA in the plan) to reach the gain-bandwidth product, and each CMFB takes 100 µA (50 µA in the plan) for the common-mode accuracy. Each op-amp draws 52 to 58 µA more than with the former 50 µA CMFB, which is the added CMFB tail and a few µA more in the tails of the narrower bias row.

## Nulling resistor

The differential margin was short at two crossings, OA2 at slow_cold and fast_mos_slow_rc, and OA1 was at the limit at fast_mos_slow_rc. The nulling zero moves with rppd and MIM while the second-stage gm moves with the MOS corner, so a large RZ places too much lead at slow RC and fast MOS, where the loop crosses highest (about 490 MHz for OA1 and 420 MHz for OA2). A small RZ costs common-mode margin, because the CMFB loop closes through the same Miller path, and on OA1 it also costs differential margin at fast, where rppd is low. RZ was therefore set between the two, at 660 Ω for OA1 and 850 Ω for OA2, with the Miller capacitors and output stages left as they were. With the compact drawing OA1's RZ became 680 Ω (see Margins before and after the compact redraw).

The schematic reads up to 6° more margin than the extracted cell (OA2 at fast_mos_slow_rc, 58.5° against 52.3° at 1025 Ω), and its best RZ is higher, so every value was settled on the extracted cells. Each figure below is from `signoff sim signoff/biquad.toml BENCH --corner NAME` on the extracted cells after `make views`, except where the schematic is named. The loop bench gives gbw_mhz and pm_deg, and the cmloop bench cm_pm_deg.

| op-amp | change | gbw_mhz tt | pm_deg tt / fast / slow_cold / fast_mos_slow_rc | cm_pm_deg fast / slow_mos_fast_rc | result |
| --- | --- | --- | --- | --- | --- |
| OA2 | schematic, RZ 400 to 1800 Ω | 664 to 666 | best at 800 Ω: 66.0 / 62.7 / 62.9 / 62.0 | | schematic only |
| OA2 | RZ 1025 Ω (before) | 610.7 | 64.5 / 60.2 / 53.8 / 52.2 | 48.6 / 48.6 | misses at two crossings |
| OA2 | RZ 640 Ω | 610.8 | 63.7 / 60.4 / 60.5 / 59.2 | 44.5 / 45.4 | common-mode margin under 45° at fast |
| OA2 | RZ 640 Ω, output sources at gm/ID 8 | 611.3 | 64.0 / 60.6 / 60.7 / 59.5 | 43.5 / 44.7 | common-mode margin under 45° |
| OA2 | RZ 760 Ω | 610.7 | 64.7 / 61.1 / 59.6 / 58.2 | 45.9 / 46.4 | met, 0.9° of common-mode margin |
| OA2 | RZ 850 Ω | 610.7 | 65.1 / 61.2 / 58.1 / 56.6 | 46.8 / 47.2 | kept |
| OA1 | RZ 690 Ω (before) | 605.0 | 60.8 / 55.6 / 56.9 / 55.0 | 48.0 / 45.7 | no margin at fast_mos_slow_rc |
| OA1 | RZ 560 Ω | 605.3 | 59.5 / 55.0 / 58.4 / 56.9 | | fast at the limit |
| OA1 | RZ 820 Ω | 604.8 | 60.7 / 55.0 / 53.5 / 51.4 | | misses at the crossings |
| OA1 | RZ 620 Ω, driver gm/ID 13 | 587.6 | 60.6 / 56.5 / 60.4 / 58.9 | | GBW under 600 MHz |
| OA1 | RZ 620 Ω, output 275 µA a side | 613.0 | 60.4 / 55.2 / 57.1 / 55.2 | | no gain in margin |
| OA1 | RZ 650 Ω, driver gm/ID 14, 275 µA, sources at gm/ID 8 | 608.5 | 61.3 / 56.6 / 58.8 / 56.8 | 46.6 / 44.2 | common-mode margin under 45° at slow_mos_fast_rc, 50 µA more |
| OA1 | RZ 700 Ω, driver gm/ID 12, 325 µA a side | 607.8 | 62.5 / 57.4 / 59.1 / 56.5 | 48.6 / 45.7 | met, but 150 µA more |
| OA1 | RZ 620 Ω, driver L 0.13 µm | 584.0 | 64.5 / 59.2 / 63.2 / 61.4 | | GBW under 600 MHz, DC gain 33.5 dB at slow |
| OA1 | RZ 660 Ω | 605.1 | 60.6 / 55.6 / 57.4 / 55.6 | 47.6 / 45.4 | kept |

Every row of this table was run with the former 50 µA CMFB, and with the former loop benches, which held C1 and C2 as single MIM devices behind leads of 0.74 µm and 1.44 µm. The later tables of this record hold the figures of the compact drawing. A wider output stage buys about one more degree for 150 µA, which was left out to keep the supply current where it is.

## Leads and arrays of the section

The loop benches formerly held C1 and C2 as single MIM devices of the same value (36.93 µm and 28.4 µm square) behind leads of 0.74 µm and 1.44 µm (131 Ω and 221 Ω at tt), while the section used 1.96 µm and 3.51 µm and its own arrays. The section columns of the table were run with those leads, before the leads were centred on the pole Q at 1.90 µm and 3.41 µm. The section Results of the compact drawing holds the dense arrays and the leads of 1.70 µm and 3.03 µm. The table compares the two benches at each corner of the op-amp rows. The schematic columns are from `signoff sim signoff/biquad.toml oa1_loop oa2_loop oa1_cmloop oa2_cmloop --schematic --corner NAME`, and the extracted columns from the same command without `--schematic`, after `make views`. The middle extracted column holds the arrays behind the former leads, from a `benches/branches.inc` written with lead lengths of 0.74 µm and 1.44 µm for that run only.

| row | corner | schematic, former | schematic, section | extracted, former | extracted, arrays and former leads | extracted, section |
| --- | --- | --- | --- | --- | --- | --- |
| oa1_pm | tt | 60.22 | 56.85 | 59.98 | 53.13 | 49.56 |
| oa1_pm | slow | 64.31 | 61.01 | 65.02 | 57.27 | 53.53 |
| oa1_pm | fast | 56.01 | 52.74 | 55.16 | 49.40 | 46.08 |
| oa1_pm | slow_cold | 60.58 | 57.86 | 57.15 | 53.19 | 50.30 |
| oa1_pm | fast_mos_slow_rc | 59.49 | 57.00 | 55.31 | 52.21 | 49.58 |
| oa2_pm | tt | 66.24 | 61.64 | 64.71 | 61.74 | 57.25 |
| oa2_pm | slow | 70.30 | 65.74 | 69.83 | 66.29 | 61.58 |
| oa2_pm | fast | 63.04 | 58.52 | 60.99 | 58.56 | 54.33 |
| oa2_pm | slow_cold | 62.73 | 59.47 | 58.19 | 57.93 | 54.80 |
| oa2_pm | fast_mos_slow_rc | 61.88 | 58.89 | 56.62 | 56.87 | 54.05 |
| oa1_cm_pm | tt | 54.72 | 55.33 | 52.66 | 49.70 | 50.71 |
| oa1_cm_pm | slow | 59.34 | 59.74 | 56.86 | 54.35 | 55.02 |
| oa1_cm_pm | fast | 50.44 | 51.20 | 48.89 | 45.81 | 47.06 |
| oa1_cm_pm | slow_cold | 60.67 | 61.35 | 56.55 | 53.56 | 54.83 |
| oa1_cm_pm | fast_mos_slow_rc | 60.78 | 61.45 | 58.13 | 54.78 | 56.08 |
| oa2_cm_pm | tt | 53.55 | 54.11 | 51.74 | 50.57 | 51.54 |
| oa2_cm_pm | slow | 59.14 | 59.47 | 56.91 | 55.72 | 56.27 |
| oa2_cm_pm | fast | 48.65 | 49.40 | 47.54 | 46.53 | 47.79 |
| oa2_cm_pm | slow_cold | 60.01 | 60.67 | 55.77 | 54.64 | 55.98 |
| oa2_cm_pm | fast_mos_slow_rc | 58.13 | 58.92 | 55.70 | 54.59 | 56.08 |
| oa1_gbw | tt | 644.9 | 644.0 | 607.3 | 599.2 | 597.1 |
| oa2_gbw | tt | 659.0 | 658.3 | 611.4 | 607.6 | 605.9 |

dc_gain_db and out_cm_mv did not move by more than 0.01 at any corner. On the schematic the arrays read the same as the single MIM devices (OA1's pm_deg 60.20° against 60.22° at tt with the former leads), and the longer leads take 2.5 to 4.6° of differential margin. The lead and the summing node's capacitance form a pole in the feedback factor, which the longer lead moves down toward the crossover. On the schematic only oa1_pm misses, at fast.

The extracted arrays cost more than the leads. The former extracted `caparray_c1` put 157 fF from each top plate to vss and 151 fF between the two top plates, which counts twice in the differential loop, so each of OA1's summing nodes carries about 0.46 pF more than on the schematic. Its bottom plates carry 170 fF to vss and 143 fF to each other. `caparray_c2` adds about 0.31 pF to each of OA2's summing nodes in the same way (110 fF and 98 fF). These are the extracted netlists in the runs' `cells.spice`. The arrays alone take 3.1 to 7.8° from OA1 and up to 3.5° from OA2, and 8 MHz of OA1's gain-bandwidth product at tt.

A larger nulling resistor recovers part of the loss. Each figure below is OA1's, from the same commands with RZ changed in `wintab.blocks.opamp.oa1` and the cells rebuilt, and RZ was then set back to 660 Ω.

| view | RZ | pm_deg tt / fast / slow_cold / fast_mos_slow_rc | cm_pm_deg fast | gbw_mhz tt |
| --- | --- | --- | --- | --- |
| schematic | 560 Ω | 54.16 / 50.28 / 55.59 / 54.84 | 49.25 | |
| schematic | 660 Ω | 56.85 / 52.74 / 57.86 / 57.00 | 51.20 | 644.0 |
| schematic | 760 Ω | 58.95 / 54.59 / 58.96 / 57.93 | 53.01 | |
| schematic | 860 Ω | 60.49 / 55.86 / 58.89 / 57.63 | 54.76 | |
| schematic | 1000 Ω | 61.50 / 56.52 / 56.97 / 55.42 | 56.97 | |
| extracted | 560 Ω | 47.77 / 44.48 / 48.67 / 48.00 | 45.65 | 597.3 |
| extracted | 660 Ω | 49.56 / 46.08 / 50.30 / 49.58 | 47.06 | 597.1 |
| extracted | 800 Ω | 51.57 / 47.81 / 51.64 / 50.76 | 48.95 | 596.9 |
| extracted | 1000 Ω | 53.33 / 49.23 / 51.63 / 50.43 | 51.40 | 596.9 |

On the schematic 860 Ω would meet every OA1 row, but the extracted cells, which the rows are signed off on, stay 3.4° or more short of 55° at fast and at the crossings for every RZ up to 1000 Ω, and RZ does not move the gain-bandwidth product. RZ was therefore left at 660 Ω, and it became 680 Ω with the compact drawing. The rows oa1_pm, oa2_pm and oa1_gbw stood on the pending list with their figures. Winning the margin back needs a larger change than a compensation value, such as less wiring capacitance in the arrays or a faster second stage.

## Common-mode feedback attempts

The CMFB can hold the outputs at vcm only if its pair balances there. At balance each side of the pair carries half the CMFB tail, and the diode on the sense side must then set a gate voltage at which the loads sink exactly half the main tail. If the loads need a fraction ε more than that, the pair must be unbalanced to supply it, and the output common mode settles about 2ε/(gm/ID) from vcm, where gm/ID is the CMFB pair's. More gain behind the pair does not help, because the error is fixed by the current the pair must steer.

With the former CMFB (50 µA, pair at gm/ID 8, one diode unit a side) the outputs settled 23 mV below vcm at tt. The bench `cmfb_op` of `studies/cmfb/cmfb.toml` prints the operating point of both op-amps in their networks, and it splits ε into the three mirror ratios below, each one unit against its reference. The figures are for OA1 on the schematic (`signoff sim studies/cmfb/cmfb.toml cmfb_op --schematic --corner NAME`), and OA2's ratios differ from them by 0.6% at most.

| former CMFB, OA1 | tt | slow | fast |
| --- | --- | --- | --- |
| main tail M5 against MB1 | 1.001 | 0.994 | 1.023 |
| CMFB tail M10 against MB1 | 0.959 | 0.928 | 0.989 |
| load M3 against diode M11 | 0.958 | 0.948 | 0.963 |
| Vsd of M10 (V), against 0.47 V on MB1 | 0.28 | 0.19 | 0.40 |
| M8 and M9 currents (µA) | 26.1 and 21.8 | 26.2 and 20.2 | 26.6 and 22.9 |
| out_cm_mv, loop bench, schematic | -22.8 | -41.4 | -16.5 |
| out_cm_mv, loop bench, extracted | -23.3 | -49.5 | -16.1 |

Two causes add up to ε of 9% at tt and 13% at slow. The CMFB pair at gm/ID 8 needs 0.61 V of Vsg, which lifts its source to 0.92 V and leaves the CMFB tail M10 with 0.28 V at tt and 0.19 V at slow, so it delivers 4 to 7% less than MB1 at tt and slow. The loads' drains sit at the second stage's gate (0.39 V at tt) while the diode's drain is at its own gate (0.55 V), so each load carries 4 to 5% less than its diode. At tt the pair steers 4.3 µA with 205 µS a side, which gives 21 mV against the 22.8 mV read. The extracted cells read about 8 mV more than the schematic at slow.

The fix has three parts, taken in the same way for OA1 and OA2:

1. The CMFB current is doubled to 100 µA. Four M10 units feed the pair, and each diode is two units, so the loads keep their six units a side. The diodes' gm doubles against nearly the same gate capacitance on the load gates, which raises the pole there and gives the common-mode loop about 12° more margin at fast on the schematic.
2. Most of that margin is spent on a CMFB pair at gm/ID 11, which shrinks the error for a given ε by 27%. Its Vsg falls by 60 mV, so M10 reads 0.974, 0.957 and 1.001 of MB1 at tt, slow and fast (schematic), close to the main tail.
3. The diodes are narrowed to 0.91 of a load unit, which removes the part of ε that is the same at every corner. What is left follows the second stage's gate voltage, from 0.28 V at fast_hot_low to 0.48 V at slow_cold, and spans 12.6 mV over the seven corners.

Four M10 units widened the bias row and the cell by 11 µm, and OA1's extracted gain-bandwidth product fell to 599.9 MHz. The bias units are therefore drawn with two tall fingers in place of four, which makes the cell 88 µm wide instead of 97 µm and gives 607.3 MHz. In the narrower row the tails also read a little closer to their ratio, which adds about 8 µA of supply current and takes about 0.7° of OA1's margin at fast.

Each attempt below was run with `signoff sim signoff/biquad.toml BENCH --schematic --corner NAME` on the loop and cmloop benches, or on the extracted cells after `make views` where the view says so. Figures are OA1's, and OA2's lie within 1.5 mV and 2° of them.

| attempt | view | out_cm_mv tt / slow / fast | cm_pm_deg fast / slow_mos_fast_rc | result |
| --- | --- | --- | --- | --- |
| former CMFB | schematic | -22.8 / -41.4 / -16.5 | 48.9 / 49.5 | misses the offset |
| 50 µA, pair at gm/ID 12 | schematic | -11.9 / -20.9 / -8.8 | 38.4 / 42.5 | common-mode margin lost |
| 100 µA, pair at gm/ID 8 | schematic | -22.7 / -41.4 / -16.5 | 62.3 / 60.0 | margin gained, offset unchanged, 48 µA more |
| 100 µA, pair at gm/ID 12 | schematic | -11.4 / -19.8 / -8.5 | 53.2 / 53.6 | misses at slow |
| 100 µA, pair at gm/ID 16 | schematic | -7.2 / -13.9 / -5.3 | 46.7 / 48.8 | misses at slow, OA2 44.9° at fast |
| 100 µA, gm/ID 12, one diode of 0.93 and three loads a side | schematic | 3.1 / -1.0 / 4.1 | 49.9 / 50.7 | offset met |
| the same | extracted | 0.1 / -4.7 / 1.3 | 48.9 / 49.8 | gbw_mhz 597.7 at tt |
| 100 µA, two diode units of 0.93, six loads a side | extracted | 1.1 at tt | | gbw_mhz 599.9 at tt |
| the same, M10 moved to the output-source row | extracted | -3.4 at tt | | gbw_mhz 604.0, but M10 loses 5 µA on the supply wiring |
| the same, bias units of two fingers | extracted | 0.8 / -4.4 / 2.0 | 48.1 / 50.0 | -11.2 mV at fast_hot_low |
| diodes of 0.93 with a series resistor of 3 kΩ, and of 4 kΩ, bias units of two fingers | schematic | 8.7 / 6.3 / 9.1, and 11.1 / 9.8 / 11.1 | | -2.0 and 2.4 mV at fast_hot_low, not carried on |
| diodes of 0.87, bias units of two fingers | schematic | 13.4 / 13.3 / 12.6 | | 3.4 mV at fast_hot_low, for comparison with the resistor |
| diodes of 0.91, bias units of two fingers | extracted | 4.5 / 0.7 / 5.2 | 47.1 / 49.2 | -6.3 mV at fast_hot_low, OA2 45.8° at fast, but LU.b fails at the drivers |
| the same, CMFB pair in six fingers of 1.6 µm | extracted | 4.5 / 1.1 / 5.1 | 46.5 / 48.7 | OA2 45.1° at fast |
| the same, CMFB pair in four fingers of 2.4 µm | extracted | | 46.8 / 48.9 | OA2 45.5° at fast |
| the same, CMFB pair at gm/ID 11 in four fingers of 1.92 µm | extracted | 4.3 / -1.3 / 5.4 | 48.8 / 49.8 | kept, -7.2 mV at fast_hot_low |

The series resistor lowers the diodes' drains toward the loads' drains, but the mirror ratio still moves with the loads' own drain voltage, so it mainly shifts every corner as the narrowing does. Over tt, slow, fast and fast_hot_low the 4 kΩ resistor left a spread of 8.7 mV, against 10.1 mV for diodes of 0.87 at a centre 2 mV higher. It was not carried on to the extracted cells, because the narrowing alone meets the offset rows with 4.6 mV to spare and keeps every crossing within 7.3 mV of vcm.

## Crossings of the compact drawing

The four crossings of the operating range were run on the extracted cells of the compact drawing with `signoff sim signoff/biquad.toml BENCH --corner NAME --samples 0` for each of the six benches, with the section's arrays behind the centred leads in the loop benches (vn_nv is from the noise benches, which hold neither). slow_cold and fast_mos_slow_rc are also corners of the four phase-margin rows.

| crossing | OA1 dc_gain_db | OA1 pm_deg | OA1 cm_pm_deg | OA1 vn_nv | OA1 idd_ua | OA1 out_cm_mv | OA2 dc_gain_db | OA2 pm_deg | OA2 cm_pm_deg | OA2 vn_nv | OA2 idd_ua | OA2 out_cm_mv |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 45.9 | 50.5 | 57.1 | 4.86 | 927 | 0.9 | 46.4 | 54.9 | 66.3 | 4.33 | 979 | 1.1 |
| fast_hot_low | 34.3 | 55.0 | 57.2 | 6.83 | 969 | -8.7 | 34.6 | 66.8 | 63.9 | 6.27 | 1021 | -7.4 |
| slow_mos_fast_rc | 39.3 | 52.0 | 49.3 | 7.14 | 949 | -2.0 | 39.3 | 63.8 | 57.6 | 6.51 | 1000 | -1.5 |
| fast_mos_slow_rc | 46.9 | 49.7 | 58.1 | 4.61 | 978 | 3.7 | 47.3 | 54.1 | 68.4 | 4.13 | 1030 | 4.1 |

idd_ua here is the loop bench's figure with its two 25 µA references. Every output common mode and every common-mode margin meets its target at every crossing. The differential margin is short of 55° for OA1 at slow_cold, slow_mos_fast_rc and fast_mos_slow_rc (49.7° at worst, at fast_mos_slow_rc), and for OA2 at slow_cold and fast_mos_slow_rc (54.1°). OA1 holds 55.0° at fast_hot_low. The least common-mode margin is OA1's 49.3° at slow_mos_fast_rc. The output common mode is lowest at fast_hot_low (-8.7 mV for OA1), where the second stage's gate, and with it the loads' drains, sits lowest (0.28 V on the schematic). The DC gain is also lowest there (34.3 dB), where the first-stage loads leave saturation. On the former drawing, with the former leads of 1.96 µm and 3.51 µm in the loop benches, the same benches read 34.0 dB, 54.5° and -7.2 mV for OA1 at fast_hot_low, and 51.4° and 48.0° for OA1's margins at slow_mos_fast_rc.

## Start-up and recovery of the compact drawing

The two op-amps are also run together in the Thomas loop of the section, to show whether the loop can hold its outputs high. With the outputs near VDD, OA2's inputs follow the bandpass node through R2 and OA1's sit near (vcm + 2 VDD)/3, both above the input range of the PMOS pairs, and the CMFB can then only turn the first-stage loads off.

`benches/loop_recovery.sp` closes the loop with the kit's rppd and MIM devices at the section's values. R1, Rq, R2 and R3 are 3.2 kΩ (rppd, 1 µm by 12.18 µm), C1 and C2 are the section's arrays behind its leads, from `benches/branches.inc` as in the loop benches, and R3 is crossed back to OA1's inputs. Each lowpass output carries the bench load of 3.2 kΩ and 0.2 pF, with the resistor returned to its own source at the vcm level. The references stay ideal until the bias cell exists: 25 µA sinks on `ibp` and `ibo` of each op-amp, scaled with the supply, and vcm at 0.28 VDD. The input is driven from a source at vcm.

The bench makes two transient runs in one ngspice session.

| run | start | stop |
| --- | --- | --- |
| forced | the four outputs are held at VDD by `.ic` while the operating point is solved, then released at t = 0 | 8 µs |
| ramp | the supply rises from 0 to VDD in `tramp` (1 µs by default), every node starting at 0 (`uic`) | tramp + 7 µs |

An output pair is settled when its common mode is within 20 mV of vcm and its two sides are within 20 mV of each other. `settle_force_us` and `settle_ramp_us` are the last time at which either pair is outside that window, counted from the release and from the start of the ramp, and `settle_us` is the larger of the two. Both runs stop well past 5 µs, so a loop that never settles reads the stop time and fails the row. The row `loop_settle_us` holds `settle_us` to at most 5 µs at tt, slow and fast.

The bench also prints two figures for diagnosis. `recover_force_us` and `recover_ramp_us` apply the same 20 mV window to the state at the stop time in place of vcm, and `force_bp_cm_mv` to `ramp_lp_cm_mv` give each pair's common-mode error at the stop time. A latch shows as a large end error, and a slow recovery as a long recover time.

Note that the `.ic` values are parameters (`{force*vdd}`), which ngspice 45 evaluates again after `alterparam` and `reset`. The ramp run sets them to 0 and uses `uic`, and the forced run holds them at VDD without `uic`.

`tests/test_loop_recovery.py` runs the bench with `signoff sim --schematic` on stand-in op-amps (`tests/cases/`) whose outputs relax toward vcm through an RC of known time constant. It holds both parts and their larger against the closed forms within 2%, with either part the larger, checks that a constant 50 mV offset reads the stop time, and checks that cases at 5.1 µs and 4.9 µs fall on either side of the limit.

### Figures

All figures are on the extracted cells. The 1 µs rows are from `signoff sim signoff/biquad.toml loop_recovery --corner NAME --samples 0` on the compact drawing, with the section's leads and arrays, and the 100 µs ramps from `--corner NAME --at tramp=100u` on the former drawing and the former bench, with single MIM devices behind leads of 0.74 µm and 1.44 µm, which read within 0.005 µs of the rows here at every 1 µs corner. The 100 µs ramp is not a row and is not run in CI. The bandpass and lowpass columns give each pair's common-mode error at the stop time, which is the same after the release and after the ramp.

| corner | tramp | settle_force_us | settle_ramp_us | settle_us | recover_force_us | recover_ramp_us | bandpass cm (mV) | lowpass cm (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 µs | 0.014 | 0.652 | 0.652 | 0.015 | 0.662 | 2.9 | 3.2 |
| slow | 1 µs | 0.020 | 0.819 | 0.819 | 0.020 | 0.809 | -2.0 | -1.6 |
| fast | 1 µs | 0.013 | 0.521 | 0.521 | 0.013 | 0.531 | 3.7 | 4.1 |
| slow_cold | 1 µs | 0.019 | 0.822 | 0.822 | 0.019 | 0.827 | 1.0 | 1.1 |
| fast_hot_low | 1 µs | 0.021 | 0.680 | 0.680 | 0.022 | 0.630 | -9.1 | -7.8 |
| slow_mos_fast_rc | 1 µs | 0.020 | 0.817 | 0.817 | 0.020 | 0.807 | -2.0 | -1.6 |
| fast_mos_slow_rc | 1 µs | 0.017 | 0.521 | 0.521 | 0.018 | 0.536 | 3.7 | 4.1 |
| tt | 100 µs | 0.012 | 67.2 | 67.2 | 0.012 | 68.6 | 4.4 | 3.8 |
| slow_cold | 100 µs | 0.018 | 85.2 | 85.2 | 0.018 | 85.3 | 1.5 | 0.4 |

The loop does not latch at any corner, and the row `loop_settle_us` is met at tt, slow and fast. On the schematic (`signoff sim signoff/biquad.toml loop_recovery --schematic --corner NAME`) settle_us reads 0.624, 0.776 and 0.506 µs at tt, slow and fast with the section's leads and arrays, against 0.625, 0.774 and 0.503 µs with the former bench. Released from VDD, every output is within 20 mV of vcm within 22 ns, and after a 1 µs ramp within 0.83 µs of the start of the ramp. The end state after the ramp equals the one after the release at every corner, including both 100 µs ramps, and it lies within 9.1 mV of vcm. On the former drawing settle_us read 0.670, 0.843, 0.539, 0.849, 0.700, 0.844 and 0.536 µs in the order of the table, and the end state lay within 7.7 mV of vcm. Under the 100 µs ramp the outputs settle once the supply passes about 0.81 V (tt) and 0.92 V (slow_cold).

With the former CMFB both pairs settled 16 to 53 mV below vcm, and `settle_us` read the 8 µs stop time at tt, slow and three of the crossings, although the outputs reached their end state just as fast.

One run of the bench on the extracted cells takes 52 to 69 s of wall time with the 1 µs ramp, and 328 to 331 s with the 100 µs ramp, on one core each.
