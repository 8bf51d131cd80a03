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

The constant-gm current grows with 1/(µR²) and would take the output stages with it. The output stages are therefore fed from a current set by the source-gate voltage of the PMOS diode MPR across R2. The error amplifier (pair MPA and MPB in their own n-well at `tail`, loads MNA and MNB) drives the gate `nbo` of the sink MX until the bottom of R2 (`sense`) sits at the level of `pref`. MK copies the sink current back into MPR, so the loop biases its own reference, and MO1 and MO2 (four units each against two of MX) give the outputs. A trickle from the constant-gm core through MNJ (0.13 µA at tt on the schematic) keeps this loop out of its own zero state.

The amplifier's input pair is PMOS because its inputs sit at VDD less one source-gate voltage. Its tail then sits at VDD less the difference between MPR's and the pair's source-gate voltages, which does not depend on VDD.

### vcm divider

Two rppd strings of identical units run from vdd to `vcm` (18 units) and from `vcm` to vss (7 units), so `vcm` is 7/25 = 0.28 VDD whatever the sheet resistance. With 2.34 kΩ units the divider draws 20 µA at 1.2 V and has 12.1 kΩ of source resistance.

## Sizing

| group | devices | W / L (µm) | units |
| --- | --- | --- | --- |
| constant-gm NMOS | MN1, MN2, MQ1, MQ2 | 4 / 1 | 2, 8, 4, 4 (6.25 µA a unit at tt) |
| PMOS mirror | MP1, MP2, MPT | 4 / 2 | 2, 2, 1 |
| output sinks | MX, MK, MO1, MO2 | 0.8 / 1 | 2, 1, 4, 4 |
| Vsg reference | MPR | 3 / 0.5 | 1 |
| amplifier pair | MPA, MPB | 8 / 1 | 1 each |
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

The rows are binding at tt, slow and fast.

| row | figure | limit | why |
| --- | --- | --- | --- |
| bias_ibp | ibp_ua | 20 to 55 µA | The two op-amps draw 30 ibp and 44 ibo. With ibo at 28.6 µA and the bias at 80 µA, ibp above 55 µA takes the section over 3 mA. Below 20 µA the first stages run more than 20% under the current they were sized for. |
| bias_ibo | ibo_ua | 22 to 28.6 µA | 1.3 times from end to end |
| bias_vcm | vcm_vdd | 0.27 to 0.29 | |
| bias_idd | bias_idd_ua | 80 µA or less | the architecture's bias budget |
| bias_start_1us | settle_1us_us | 6 µs or less | started within 5 µs of the end of the ramp |
| bias_start_100us | settle_100us_us | 105 µs or less | the same for the slow ramp |
| bias_startup_branch | startup_100us_ua | 0.1 µA or less | the start-up path is switched off |

## Results

On the extracted cell, from `signoff sim signoff/biquad.toml bias_startup --corner NAME` at each corner. Where the two outputs of a kind differ, both are given. The start-up branch current was the same after both ramps at every corner.

| corner | ibp (µA) | ibo (µA) | vcm / vdd | settled after 1 µs ramp (µs) | settled after 100 µs ramp (µs) | start-up branch (nA) | bias supply (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.26, 24.28 | 25.66, 25.67 | 0.2814 | 1.01 | 95.06 | 2.8 | 61.9 |
| slow | 24.87, 24.88 | 22.52 | 0.2813 | 1.04 | 94.96 | 0.35 | 58.0 |
| fast | 25.60, 25.63 | 27.20, 27.21 | 0.2814 | 0.90 | 94.91 | 2.8 | 66.6 |
| slow_cold | 13.75, 13.76 | 26.53, 26.54 | 0.2812 | 1.31 | 96.31 | 2.0 | 50.7 |
| fast_hot_low | 35.39, 35.41 | 21.83 | 0.2816 | 0.92 | 93.81 | 20.5 | 69.3 |
| slow_mos_fast_rc | 30.19, 30.22 | 28.83 | 0.2817 | 0.97 | 94.96 | 2.0 | 72.3 |
| fast_mos_slow_rc | 21.08, 21.11 | 21.57, 21.58 | 0.2811 | 1.07 | 94.96 | 2.4 | 53.8 |

Over the seven corners `ibo` spans 21.57 to 28.83 µA, 1.34 times, against the 1.3 of the architecture's section Bias and references. The rows at tt, slow and fast hold (22.52 to 27.21 µA). The crossings fast_mos_slow_rc and fast_hot_low fall under 22 µA, and slow_mos_fast_rc rises over 28.6 µA. `ibp` spans 2.6 times, from 13.8 µA at slow_cold to 35.4 µA at fast_hot_low, which is what a constant gm asks for with rppd and mobility at their extremes.

At slow_mos_fast_rc the op-amps draw about 30 × 30.2 + 44 × 28.8 = 2.17 mA of mirrored current, and the bias adds 0.07 mA. The section's supply row is judged by its own op bench.

The extracted `vcm / vdd` figures sit 0.4% to 0.6% above 7/25, against exactly 0.2800 on the schematic, so the difference comes with the extracted wiring.

## Mirror primitive

`wintab.primitives.mirror.Mirror` is a row of equal units with one shared gate. Each branch has its own unit count, drain and source, the first branch is the input, and a diode input has its drain on the gate net. The units of each branch are spread evenly along the row (their slots at (k + 0.5)/n of the row), a unit count can be split over several rows, and each row ends in dummies tied to the bulk. A PMOS mirror sits in an n-well ring on its bulk net.

The cell `mirror` in `signoff/primitives.toml` is the default instance, NMOS 1:4 with 4 / 1 µm units. `benches/mirror.sp` drives 25 µA into the input, holds the output at the input's voltage and prints `ratio_error_pct`. On the extracted cell (`signoff sim signoff/primitives.toml mirror --corner NAME`) it reads 0.061% at tt, 0.046% at slow and 0.075% at fast, against the 2% of the mirror_ratio row. These runs hold no mismatch.
