# Phase margin: nulling resistor and output stage

The first attempt used the two levers of the design review of the op-amp repair (finding 3): the nulling resistor RZ and the output stage's current, with the Miller capacitor CC as a third. Each figure is OA1's, at the loop benches' worse end code (code 7 for the differential margin, code 0 for the gain-bandwidth product), with the section's banks in the feedback network. The schematic runs were made with `signoff sim signoff/biquad.toml oa1_loop oa1_cmloop --corner tt,fast,slow_cold,fast_mos_slow_rc,slow_mos_fast_rc --schematic --samples 0` and `signoff sim signoff/biquad.toml oa1_noise --corner slow --schematic --samples 0`, after the listed fields of `wintab.blocks.opamp.oa1` were changed and `make views` was run. Everything else was the drawing of the previous release (pair at gm/ID 22 and 150 µA a side, RZ 680 Ω on the output side, CC 530 fF, output stage 250 µA a side).

| change | pm_deg tt / fast / slow_cold / fast_mos_slow_rc | gbw_mhz tt | result |
| --- | --- | --- | --- |
| none | 54.71 / 50.98 / 55.94 / 55.49 | 617 | the starting point |
| output stage 300 µA a side | 56.11 / 51.96 / 56.53 / 55.83 | 637 | 1.0° at fast for 100 µA |
| output stage 350 µA a side | 57.07 / 52.56 / 56.60 / 55.67 | 650 | 1.6° at fast for 200 µA |
| RZ 560 Ω | 51.55 / 48.09 / 53.20 / 52.88 | 617 | worse everywhere |
| RZ 800 Ω | 57.09 / 53.07 / 57.16 / 56.47 | 616 | 2.1° at fast |
| RZ 1000 Ω | 59.22 / 54.71 / 55.84 / 54.69 | 615 | fast gains, the crossings lose |
| RZ 900 Ω, output stage 300 µA | 58.71 / 53.96 / 55.32 / 54.05 | 636 | the crossings lose |
| CC 600 fF | 59.12 / 55.36 / 60.38 / 59.85 | 557 | GBW lost |
| RZ 800 Ω, CC 560 fF, output stage 350 µA | 60.39 / 55.45 / 57.22 / 55.84 | 622 | fast met on the schematic only |
| driver at gm/ID 12 | 53.25 / 50.17 / 55.37 / 55.24 | 587 | worse |
| driver at gm/ID 18 | 54.82 / 50.56 / 54.87 / 54.16 | 621 | no gain |

The extracted cells read 2.8° to 4.9° less than the schematic (the starting point: 51.92°, 48.01°, 51.36° and 50.58°, and 577.1 MHz, from the same command without `--schematic`). No row of the table reaches 55° at fast on the extracted cells, and the best one also needs 200 µA more and misses the gain-bandwidth product after extraction. The nulling zero moves with rppd while the second stage moves with the MOS corner, so an RZ large enough for fast puts too much lead into slow_cold and fast_mos_slow_rc.
