# Bias

The bias cell gives each op-amp its two reference currents and gives the section its common-mode level. A constant-gm reference with an rppd resistor feeds `ibp1` and `ibp2`, so the first stages' gm tracks 1/R and the gain-bandwidth product tracks 1/RC. A second reference forces the source-gate voltage of a PMOS diode across an rppd resistor and feeds `ibo1` and `ibo2`, which set the output stages. An rppd divider gives `vcm` at 0.28 VDD. The generator is `wintab.blocks.bias`, and every mirror in it is a `wintab.primitives.mirror.Mirror`.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| ibp1, ibp2 | output | constant-gm current sink, 25 µA at tt, drawn out of an op-amp's `ibp` diode |
| ibo1, ibo2 | output | Vsg/R current sink, 25 µA at tt, drawn out of an op-amp's `ibo` diode |
| vcm | output | 0.28 VDD from a divider of about 12 kΩ source resistance |
| vdd, vss | supply | 1.08 to 1.32 V |

The `vcm` pin drives gates only. A resistive load returned to it closes a positive common-mode loop through the CMFB (the design review, second review case 3), so a bench or driver that needs a DC path must return it to its own source at the vcm level.

## How it works

### Constant-gm reference

MN1 (two units) is a diode, and MN2 (eight units, four times MN1) has RS in its source. The PMOS mirror MP1 and MP2 forces equal currents into the two branches, which sets 12.5 µA a branch at tt. MQ1 and MQ2, four units each, copy MN1 to the outputs at a ratio of 2. MPT copies the PMOS side into the tail of the error amplifier below.

### Start-up

The zero-current state is left by a kick, and the start-up path draws nothing once the reference runs. CSU (600 fF) couples `sug` to vdd while the supply ramps. MSU3 then pulls `vpb` down through RSU, MP1 and MP2 turn on, and MN1 lifts `vnb`. MSU2, whose gate is `vnb`, then holds `sug` at vss, which switches MSU3 off. No conducting path through the start-up devices remains in operation, so their current is the leakage of an off transistor. RSU (50 kΩ) limits the kick and is the resistor across which the bench reads the branch current.

Note that the kick relies on `sug` following the ramp faster than MSU2 leaks it away. Ramps of 1 µs and 100 µs are simulated at every corner, and slower ramps are not.

### Output-stage reference

The constant-gm current grows with 1/(µR²) and would take the output stages with it. The output stages are therefore fed from a current set by the source-gate voltage of the PMOS diode MPR across R2. The error amplifier (pair MPA and MPB, loads MNA and MNB) drives the gate `nbo` of the sink MX until the bottom of R2 (`sense`) sits at the level of `pref`. MK copies the sink current back into MPR, so the loop biases its own reference, and MO1 and MO2 (four units each against two of MX) give the outputs. A trickle from the constant-gm core through MNJ (0.13 µA at tt on the schematic) keeps this loop out of its own zero state.

The amplifier's input pair is PMOS because its inputs sit at VDD less one source-gate voltage. Its tail then sits at VDD less the difference between MPR's and the pair's source-gate voltages, which does not depend on VDD. The pair shares the n-well of the PMOS mirror on vdd. With so little between the tail and vdd the body effect is small. The first drawing had the pair in a well of its own at `tail`, with one finger a device, and the move to the shared well and two fingers changed `ibo` by less than 0.1% at every corner on the schematic (`signoff sim signoff/biquad.toml bias_startup --schematic --corner NAME --samples 0`, before and after the change).

### vcm divider

Two rppd strings of identical units run from vdd to `vcm` (18 units) and from `vcm` to vss (7 units), so `vcm` is 7/25 = 0.28 VDD whatever the sheet resistance. With 2.34 kΩ units the divider draws 20 µA at 1.2 V and has 12.1 kΩ of source resistance.

## Sizing

| group | devices | W / L (µm) | units |
| --- | --- | --- | --- |
| constant-gm NMOS | MN1, MN2, MQ1, MQ2 | 4 / 1 | 2, 8, 4, 4 (6.25 µA a unit at tt) |
| PMOS mirror | MP1, MP2, MPT | 4 / 2 | 2, 2, 1 |
| output sinks | MX, MK, MO1, MO2 | 0.8 / 1 | 2, 1, 4, 4 |
| Vsg reference | MPR | 3 / 0.5 | 1 |
| amplifier pair | MPA, MPB | 8 / 1, two fingers | 1 each |
| amplifier loads | MNA, MNB | 1 / 2 | 1 each |
| trickle | MNJ | 0.5 / 10 | 1 |
| start-up | MSU2, MSU3 | 1 / 1 | 1 each |

| passive | value |
| --- | --- |
| RS | 7.0 kΩ |
| R2 | 39.7 kΩ |
| RSU | 50 kΩ |
| divider unit | 2.34 kΩ, 18 above and 7 below vcm |
| CSU | 600 fF |
| CC, on `nbo` | 340 fF |

Every rppd is 0.5 µm wide, so the strings sit at the least pitch of `wintab.devices.Resistor`, 1.7 µm. Segments wider than 0.88 µm widen the pitch to keep the EXTBlock and SalBlock spacing rules. Each mirror row ends in a dummy unit at each side, and the units of every branch are spread evenly along the row.

The inversion level of MPR sets how the Vsg/R current moves over the corners. On the schematic, with earlier values of R2 and MNJ, MPR widths of 1.5, 2.2, 3.5, 6 and 10 µm gave a maximum over minimum of 1.41, 1.36, 1.35, 1.41 and above 1.5 over the seven corners, and 3 µm was kept. What remains comes from rppd alone (±10% at bcs and wcs, and its temperature term), which the loop through MK raises a little, because MPR's current follows the output current.

## Layout

The cell is 49.5 µm × 48.4 µm (2,396 µm²) and is drawn with `wintab.dense.draw_rows` in six bands, bottom to top:

| band | contents |
| --- | --- |
| 1 | first row of the constant-gm mirror, MNA and MNB |
| 2 | second row of the constant-gm mirror, MSU2 and MSU3 |
| 3 | output sinks |
| 4 | RT and MNJ |
| 5 | RSU, R2, RS and RB |
| 6 | PMOS mirror, MPR, MPA and MPB in one n-well ring on vdd |

Each band's Metal3 tracks start 0.45 µm above the band's lower edge and run over its devices at the 0.48 µm track pitch. A band grows past its devices only where it has more nets than the devices' height holds, which happens in band 3 (0.8 µm sinks, six nets). The Metal2 stubs go up or down from each pin to its track. A track is kept at least 0.45 µm from every pin of its own net, so that no stub falls under the 0.144 µm² Metal2 minimum area, and it may pass over the pins of other nets. The next band starts 0.9 µm above the devices or 0.45 µm above the last track, whichever is higher, which is the clearance the one-track channel gave before. Metal4 trunks join the bands.

CSU and CC lie over bands 1 to 4, because MIM sits between Metal5 and TopMetal1 and leaves the devices and the Metal1 to Metal4 wiring free below it. Their bottom plates are on vdd and vss, so they screen the rows from the top plates. Each plate is brought down to a Metal4 pad beside the capacitor and taken up to the tracks of band 6, and the trunks keep clear of those pads. The n-well band is placed last because a well band at the top needs no gap above it.

A ptap ring surrounds the cell and an ntap ring surrounds the n-well, so every device lies within the 20 µm of LU.b. Check the layout with:

```
signoff run signoff/biquad.toml -j 2 --only drc,lvs,pex,lef
```

DRC, LVS, PEX and LEF pass on the cell and on the ten other cells of that run, and the run prints `bias.area_um2=2396.3`, against the 2,500 µm² of the `bias_area` row.

### Area attempts

| drawing | size (µm) | area (µm²) |
| --- | --- | --- |
| first drawing, capacitors in a band of their own, each PMOS group in its own band | not recorded | 7,510 |
| first compact drawing, six bands with a routing channel above each, capacitors over the mirrors | 49.5 × 65.8 | 3,255 |
| second compact drawing, the same six bands with the tracks over the devices | 49.5 × 48.4 | 2,396 |

The first compact drawing kept a channel of tracks above every band, which took about a third of the height, and no order of the bands brought it much under 3,100 µm². The second drawing keeps the devices, the rppd strings and the order of the bands as they were and moves only the tracks, which saves 17.4 µm of height. The rppd strings keep their 0.5 µm width and 1.7 µm pitch, so no resistor changes value. Band 5 still has free room above RB, and bands 4 and 5 could be merged if the cell must shrink again.

## Testbench

`benches/bias_startup.sp` loads each output with a PMOS diode of the op-amp's size (19.56 / 0.5 µm with 4 fingers for `ibp`, 9.84 / 0.5 µm with 2 fingers for `ibo`) and loads `vcm` with 0.5 pF alone. It ramps the supply from 0 to VDD in 1 µs and runs 30 µs, then ramps it in 100 µs and runs 130 µs. Run it with:

```
signoff sim signoff/biquad.toml bias_startup --corner tt
```

| figure | meaning |
| --- | --- |
| ibp_ua, ibo_ua | each output current, settled (the mean from 28 to 30 µs) |
| settle_1us_us, settle_100us_us | time from the start of the ramp after which every output stays within 5% of its settled value |
| startup_1us_ua, startup_100us_ua | start-up branch current in operation, read across RSU at its drawn value |
| startup_gate_mv | the start-up gate `sug` in operation |
| bias_idd_ua | the cell's own supply current, the output currents excluded |
| vcm_vdd | vcm over vdd |

The rows are binding at tt, slow and fast. `bias_ibp` is also binding at slow_cold, and `bias_ibo` at the three crossings fast_hot_low, slow_mos_fast_rc and fast_mos_slow_rc. `bias_area` is judged on the layout.

| row | figure | limit | why |
| --- | --- | --- | --- |
| bias_ibp | ibp_ua | 20 to 55 µA | The two op-amps draw 30 ibp and 44 ibo. With ibo at 28.6 µA and the bias at 80 µA, ibp above 55 µA takes the section over 3 mA. Below 20 µA the first stages run more than 20% under the current they were sized for. |
| bias_ibo | ibo_ua | 22 to 28.6 µA | 1.3 times from end to end |
| bias_vcm | vcm_vdd | 0.27 to 0.29 | |
| bias_idd | bias_idd_ua | 80 µA or less | the architecture's bias budget |
| bias_start_1us | settle_1us_us | 6 µs or less | started within 5 µs of the end of the ramp |
| bias_start_100us | settle_100us_us | 105 µs or less | the same for the slow ramp |
| bias_startup_branch | startup_100us_ua | 0.1 µA or less | the start-up path is switched off |
| bias_area | bias.area_um2 | 2,500 µm² or less | the architecture's area budget for the cell |

## Results

On the extracted cell, from `signoff sim signoff/biquad.toml bias_startup --corner NAME --samples 0` at each corner. Where the two outputs of a kind differ, both are given. The start-up branch current was the same after both ramps at every corner.

| corner | ibp (µA) | ibo (µA) | vcm / vdd | settled after 1 µs ramp (µs) | settled after 100 µs ramp (µs) | start-up branch (nA) | bias supply (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.31, 24.33 | 25.76 | 0.2817 | 1.01 | 95.11 | 3.7 | 61.8 |
| slow | 24.92, 24.93 | 22.60, 22.59 | 0.2817 | 1.04 | 94.96 | 6.7 | 57.8 |
| fast | 25.66, 25.69 | 27.33, 27.32 | 0.2818 | 0.90 | 94.91 | 3.4 | 66.6 |
| slow_cold | 13.77, 13.78 | 26.62, 26.61 | 0.2816 | 1.31 | 96.31 | 2.2 | 50.7 |
| fast_hot_low | 35.47, 35.50 | 21.94, 21.93 | 0.2820 | 0.92 | 93.81 | 30 | 69.2 |
| slow_mos_fast_rc | 30.26, 30.28 | 28.95 | 0.2821 | 0.97 | 94.96 | 7.1 | 72.1 |
| fast_mos_slow_rc | 21.13, 21.15 | 21.66, 21.65 | 0.2814 | 1.07 | 94.96 | 2.7 | 53.8 |

Every row holds at tt, slow and fast. Over the seven corners `ibo` spans 21.65 to 28.95 µA, 1.34 times, against the 1.3 of the architecture's section Bias and references. The crossings fast_mos_slow_rc and fast_hot_low fall under 22 µA, and slow_mos_fast_rc rises over 28.6 µA. `ibp` spans 2.6 times, from 13.8 µA at slow_cold to 35.5 µA at fast_hot_low, which is what a constant gm asks for with rppd and mobility at their extremes. It misses the 20 µA of the `bias_ibp` row at slow_cold, which the next section examines.

At slow_mos_fast_rc the op-amps draw about 30 × 30.3 + 44 × 29.0 = 2.18 mA of mirrored current, and the bias adds 0.07 mA. The section's supply row is judged by its own op bench.

The extracted `vcm / vdd` figures sit 0.5% to 0.8% above 7/25, against exactly 0.2800 on the schematic, so the difference comes with the extracted wiring.

The start-up branch figure of the extracted cell is mostly wiring, not leakage. The bench reads it across RSU from the node `vpb`, and in the extracted netlist that node lies on the wires that carry MP1's 12.5 µA, so a few ohms of Metal3 between it and RSU's terminal add about 0.2 mV. On the schematic the same figure is 0.20 nA at tt (`signoff sim signoff/biquad.toml bias_startup --schematic --corner tt --samples 0`).

The first compact drawing was run the same way. Against it, `ibp` is 0.2% higher at every corner and `ibo` is within 0.1%, `vcm / vdd` is 0.0002 lower, the settling times agree within the 10 ns and 50 ns time steps of the two runs, and the start-up figure is 0.4 to 0.7 nA higher, because the tracks now reach `vpb` by another path. The bias supply is within 0.1 µA. At tt the first compact drawing was run again and gave its recorded figures exactly.

## Constant-gm current at slow_cold

The constant-gm reference is meant to hold the first stages' gain-bandwidth against the filter's RC, not their current. Both integrating capacitors and the Miller capacitors are MIM, so the ratio of GBW to the filter's f0 follows the product of the input pair's gm and the bank resistance. The table gives the input pairs at the section's operating point on its schematic, with one side of each pair summed over its four units, and the bank at code 7 with its switch.

```
signoff sim signoff/biquad.toml pair_gm --schematic --corner NAME --samples 0
signoff sim signoff/biquad.toml device_corners --schematic --corner NAME --samples 0
```

| corner | OA1 pair, a side (µA) | OA1 gm (mS) | OA1 gm/ID (1/V) | OA2 gm (mS) | OA2 gm/ID (1/V) | bank at code 7 (kΩ) | OA1 gm × R over tt | OA2 gm × R over tt |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 149.4 | 3.21 | 21.5 | 3.51 | 23.4 | 3.992 | 1.000 | 1.000 |
| slow | 151.2 | 2.57 | 17.0 | 2.79 | 18.4 | 4.262 | 0.857 | 0.849 |
| fast | 161.8 | 4.10 | 25.4 | 4.55 | 28.1 | 3.765 | 1.207 | 1.224 |
| slow_cold | 81.2 | 2.44 | 30.0 | 2.64 | 32.4 | 4.411 | 0.840 | 0.832 |
| fast_hot_low | 221.0 | 3.46 | 15.7 | 3.77 | 17.0 | 3.686 | 0.998 | 0.994 |
| slow_mos_fast_rc | 183.7 | 2.99 | 16.3 | 3.26 | 17.7 | 3.751 | 0.877 | 0.875 |
| fast_mos_slow_rc | 133.0 | 3.55 | 26.7 | 3.91 | 29.3 | 4.261 | 1.184 | 1.189 |

At slow_cold the pair carries 54% of its current at tt, but its gm falls only to 76%, because at -40 °C the pair moves toward weak inversion (gm/ID 30 against 21.5). The product of gm and R is 0.84 of tt, 2% under the slow corner, so slow_cold is not an outlier for the filter. These pair figures were taken with OA1's pair before the phase-margin repair (gm/ID 22 at 150 µA a side) and were not run again. The section's rows hold there on its schematic, with the mended op-amps and the leads of 1.58 µm and 2.82 µm:

```
signoff sim signoff/biquad.toml ac op --schematic --corner slow_cold --samples 0
```

| figure | slow_cold, schematic | row |
| --- | --- | --- |
| pole Q, eight codes | 1.309 to 1.318 | 1.17 to 1.43 |
| f-3dB, code 0 to code 7 | 27.15 to 40.90 MHz | |
| in_window | 1 | 1 |
| supply current | 1.759 mA | 3 mA or less |

The bias is therefore left as it is. The `bias_ibp` row keeps its 20 µA minimum at slow_cold and stays on the pending list with its figure. The ac bench was run at slow_cold only, and its figures at the other corners are in the section's document.

## Mirror primitive

`wintab.primitives.mirror.Mirror` is a row of equal units with one shared gate. Each branch has its own unit count, drain and source, the first branch is the input, and a diode input has its drain on the gate net. The units of each branch are spread evenly along the row (their slots at (k + 0.5)/n of the row), a unit count can be split over several rows, and each row ends in dummies tied to the bulk. A PMOS mirror sits in an n-well ring on its bulk net.

The cell `mirror` in `signoff/primitives.toml` is the default instance, NMOS 1:4 with 4 / 1 µm units. `benches/mirror.sp` drives 25 µA into the input, holds the output at the input's voltage and prints `ratio_error_pct`. On the extracted cell (`signoff sim signoff/primitives.toml mirror --corner NAME`) it reads 0.061% at tt, 0.046% at slow and 0.075% at fast, against the 2% of the mirror_ratio row. These runs hold no mismatch.
