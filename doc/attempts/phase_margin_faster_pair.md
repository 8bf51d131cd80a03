# Phase margin: a smaller input pair at more current

The second attempt attacked the feedback factor rather than the op-amp's own poles. At the crossover the loaded op-amp already lags only 91° to 102° (see the op-amp document, section Phase margin), and the rest of the loss is the feedback factor, whose phase falls by 21° to 31° there. The summing node's capacitance, most of it the input pair's gate, forms a pole with the lead resistor. A smaller pair at a lower gm/ID keeps gm with less gate, a larger Miller capacitor gives back the gain-bandwidth product, and a larger CMFB current keeps the common-mode margin.

OA1 was drawn with the pair at gm/ID 18 and 225 µA a side (four units of 67.8 µm), the output stage at 300 µA a side, RZ 775 Ω, CC 620 fF and the CMFB at 150 µA with three diode units a side. The figures are at the worse end code, from `signoff sim signoff/biquad.toml oa1_loop oa1_cmloop --corner tt,fast,slow_cold,fast_mos_slow_rc,slow_mos_fast_rc --samples 0` with and without `--schematic`, and `signoff sim signoff/biquad.toml oa1_noise --corner slow --samples 0`.

| view | pm_deg tt / fast / slow_cold / fast_mos_slow_rc / slow_mos_fast_rc | gbw_mhz tt | cm_pm_deg, least | vn_nv slow |
| --- | --- | --- | --- | --- |
| schematic, RZ 750 Ω | 62.83 / 58.49 / 60.39 / 58.72 / 62.24 | 672 | 49.5 | 7.14 |
| extracted, RZ 775 Ω | 55.74 / 50.78 / 50.24 / 47.97 / 59.30 | 622 | 47.0 | 7.26 |

The schematic meets 55° at every corner, but the extracted cell loses 7° to 10°, and the cell grows to 69.86 × 73.51 µm (5,135 µm², against the 4,500 µm² of oa1_area), because the tails, loads and output sources need 28 more units. The first stage and the CMFB take 200 µA more than before, which the supply row could still carry. Removing groups of extracted parasitics from a copy of the run's netlist at fast_mos_slow_rc, code 7, shows where the 10° go: all wiring capacitance of the op-amp 7.4°, all wiring resistance 3.3°, the 36.5 fF from each nulling node to the vss plane under the larger Miller capacitor 3.3°, the first-stage outputs 2.4° and the outputs 1.9°.

With the pair at gm/ID 19 and 20 and 175 µA a side the schematic read 57.3° and 54.8° at fast, and the noise 7.64 and 7.23 nV/rtHz at slow. Longer first-stage loads (1 µm and 1.5 µm) lowered the noise by 0.3 nV/rtHz but cut the common-mode margin to 33° and 13°, because the CMFB drives their gates.
