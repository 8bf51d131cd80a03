# Phase margin: Miller order and floor plan

The third attempt took the extraction loss of the second one. Two changes were made to the drawing of that attempt, one after the other.

1. The Miller capacitor and its nulling resistor swap places. CC's bottom plate, which faces the vss plane, goes on the output, and RZ stands between the first-stage output and CC's top plate. The plane's capacitance then loads the output, where it does no harm, instead of the node between RZ and CC.
2. The rows are reordered so that the pair stands on its loads, with the drivers below them and the output sources at the foot, and the CMFB pair shares the loads' row as in OA2. The first-stage outputs then run between neighbouring rows instead of across the tail and source rows.

The figures are OA1's at the worse end code on the extracted cell, from `signoff sim signoff/biquad.toml oa1_loop oa1_cmloop --corner tt,fast,slow_cold,fast_mos_slow_rc,slow_mos_fast_rc --samples 0`.

| drawing | pm_deg tt / fast / slow_cold / fast_mos_slow_rc / slow_mos_fast_rc | gbw_mhz tt | out_cm_mv fast | area (µm²) |
| --- | --- | --- | --- | --- |
| second attempt | 55.74 / 50.78 / 50.24 / 47.97 / 59.30 | 622 | 4.3 | 5,135 |
| Miller order swapped | 56.57 / 51.68 / 51.45 / 49.18 / 59.45 | 619 | 4.3 | 5,135 |
| and the pair over its loads | 56.48 / 51.58 / 51.27 / 49.01 / 59.52 | 617 | 14.1 | 6,316 |

The swap gains 0.9° to 1.2° and is kept in the mended op-amps. The new floor plan gains nothing, puts the output common mode 14 mV from vcm (the oa1_cm_offset row allows 10 mV) and widens the cell to 83.6 µm, so it was dropped. With the swap, the same split of the extracted parasitics at fast_mos_slow_rc gives 3.8° to the first-stage outputs' capacitance, 2.8° to their wiring resistance, 2.0° to the outputs' capacitance and 1.5° to the wiring between RZ and CC. The first-stage outputs run from the pair's drains past the loads to the drivers' gates and RZ, and the largest part of their capacitance is 28 fF to the tail on each side.

On OA2 the same kind of change gave no more. A first stage like OA1's (gm/ID 20 at 175 µA a side, a 150 µA CMFB, CC 520 fF) read 58.84°, 54.74°, 54.63° and 53.05° at tt, fast, slow_cold and fast_mos_slow_rc after extraction, in a cell of 5,189 µm², and an output stage of 300 µA a side read 57.95°, 54.45°, 53.90° and 53.13° in 4,769 µm².
