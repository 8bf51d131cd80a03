# Op-amp

Each integrator of the section uses a two-stage, fully differential op-amp. A PMOS input pair with NMOS loads drives an NMOS common-source second stage with PMOS current-source loads. Miller capacitors with series rppd nulling resistors compensate the differential loop. A continuous-time common-mode feedback senses the outputs through rppd resistors shunted by small MIM capacitors, compares the sensed level with `vcm` in a PMOS pair whose drains feed two NMOS diodes, and drives the gates of the first-stage loads from the diode on the sense side. The input pair sits at the section's low common mode, so its n-well is tied to its own tail, and so is the CMFB pair's.

OA1 and OA2 are two sizes of the same generator, `wintab.blocks.opamp`. OA1 has the larger first stage and CMFB, because its summing node carries three banks and sets the section's worst phase margin, and each output stage is sized for its own load.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| inp, inn | input | differential input |
| outp, outn | output | differential output, in phase with inp and inn |
| vcm | input | common-mode reference for the CMFB |
| ibp | input | reference current for the tail and the CMFB tail, drawn out of a PMOS diode (25 µA) |
| ibo | input | reference current for the output stages, drawn out of a PMOS diode (25 µA) |
| vdd, vss | supply | 1.08 to 1.32 V |

The two references come in separately so that the bias cell can feed the first stage and CMFB from a constant-gm reference that tracks 1/RC, and the output stages from a current that varies little over the corners.

## Sizing

Every transistor is a unit device sized by gm/ID at the typical corner from the tables in `data/gmid/` before any netlist is written. Mirrors are integer numbers of equal units, and only the CMFB diodes are trimmed in width.

| group | devices | L (µm) | OA1 | OA2 |
| --- | --- | --- | --- | --- |
| input pair | M1, M2 | 0.3 | gm/ID 20, 4 units a side of 43.75 µA, 75.6 µm in 8 fingers | gm/ID 24, 4 units a side of 37.5 µA, 142.05 µm in 15 fingers |
| tail and CMFB tail | M5, M10, MB1 | 0.5 | 14 and 6 units of 25 µA, 19.56 µm in 2 fingers | 12 and 4 units |
| output sources | M7a, M7b, MB2 | 0.5 | 10 units a side of 25 µA, 9.84 µm | 11 units a side |
| first-stage loads | M3, M4 | 0.8 | 7 units a side of 25 µA, 1.57 µm | 6 units a side |
| CMFB diodes | M11, M12 | 0.8 | 3 units a side, 1.43 µm | 2 units a side |
| second stage | M6a, M6b | 0.3 | gm/ID 15.2, 2 units a side, 27.84 µm | gm/ID 15.1, 2 units a side, 30.03 µm |
| CMFB pair | M8, M9 | 0.3 | gm/ID 11, 2 units a side of 37.5 µA, 11.55 µm in 5 fingers | gm/ID 11, 2 units a side of 25 µA, 7.68 µm in 4 fingers |

| passive | OA1 | OA2 |
| --- | --- | --- |
| Miller capacitor CC | 530 fF | 525 fF |
| nulling resistor RZ, on the first-stage side | 800 Ω | 850 Ω |
| CMFB sense resistor RS | 59.6 kΩ (11 segments) | 59.6 kΩ (16 segments) |
| CMFB shunt capacitor CS | 74.6 fF | 74.6 fF |

The CMFB diodes are load units narrowed to 0.91 of their width, so that the CMFB pair balances with the outputs at vcm (see Common-mode accuracy). The bias units are drawn with two fingers of 9.78 µm, which keeps the row of tails, CMFB tails and MB1 narrower than the row of output sources. The CMFB pair's fingers are at most 2.4 µm wide, because with fingers of 4.8 µm the second-stage drivers above it end up more than 20 µm from the substrate ring (LU.b).

OA1's pair runs at 175 µA a side and gm/ID 20, where a pair at 150 µA and gm/ID 22 would be 24% wider. The narrower pair puts less gate on the summing node, which raises the feedback factor's pole against the lead resistor (see Phase margin), and the higher current keeps the gain-bandwidth product. The 150 µA CMFB gives back the common-mode margin that the larger first stage takes.

Note that the input pair is 0.3 µm long, where the architecture's op-amp table asks for 0.5 µm or more. At 0.5 µm the pair's gate capacitance on the summing node held the gain-bandwidth product below 600 MHz. At 0.3 µm the noise target that the longer pair stood for is still met (see Results), and the input offset grows by about 30% for the smaller gate area.

## Layout

Each op-amp is drawn by `wintab.floorplan.draw_rows`, the row-and-channel generator. The units stand in rows, bottom to top: the CMFB pair, the first-stage loads with the CMFB diodes, the second-stage drivers, the output sources, the tails with the bias diodes, the two rows of the input pair, and the nulling and sense resistors. In OA2 the CMFB pair shares the loads' row, in an n-well ring of its own to the right of the loads. Each well has its own ntap ring, and the cell has one ptap ring, which keeps every device within the 20 µm of LU.b.

| cell | size | area |
| --- | --- | --- |
| `opamp_oa1`, `opamp_oa1_cmb` | 60.42 × 72.92 µm | 4,405.8 µm² |
| `opamp_oa2`, `opamp_oa2_cmb` | 65.94 × 67.87 µm | 4,475.3 µm² |

The areas are the figures `opamp_oa1.area_um2` and `opamp_oa2.area_um2` of `signoff run signoff/biquad.toml -j 5`, which the rows `oa1_area` and `oa2_area` hold to 4,500 µm².

The cell is compact for four reasons:

1. The Metal3 tracks of each row run over the top of the row's own devices, just under the gate straps, and not in a channel between the rows. The stubs down to the tracks are then no longer than the channel is tall. With the tracks at the foot of the rows, the stubs of the input pair ran along the whole 9.4 µm finger, which added 24 fF from each first-stage output to the tail and took 0.6 to 0.9° of OA1's phase margin.
2. The units stand 0.3 µm apart, and units of L 0.5 µm or more take their gate via over a middle finger rather than on a 0.55 µm lead. The rows stand as close to the rings as NW.b1, NW.d and pSD.b allow, with 2.3 µm between rings of different wells.
3. The Miller capacitors CC and the CMFB shunt capacitors CS stand over the upper right of the rows, each on a Metal4 plane on vss that stops 0.6 µm short of its pads (M4.f). MIM lies between Metal5 and TopMetal1, and the kit's deck has no rule against devices under it. The trunks are kept to the left of the capacitors over their height, so no Metal4 of another net runs under a plate. The capacitors are narrow rectangles (CC 9 µm wide, CS 3.5 µm wide), so that all four stand in one row with room for the trunks beside them. Each is sized to the kit-model capacitance of the square that it replaces (CC 9 × 39.21 µm for OA1 and 9 × 38.84 µm for OA2, CS 3.5 × 14.145 µm), because its longer edge would otherwise add 0.7 fF of perimeter capacitance to CC and take 0.7 MHz from OA1's gain-bandwidth product.
4. OA2's pair rows would otherwise be 68 µm long. Its pair dummies are two fingers of the unit's finger (18.94 µm), and its sense strings are 16 segments of 7.16 µm instead of 11 of 10.42 µm, the same squares.

Each Miller capacitor's bottom plate faces its plane, so it goes on the output, and its nulling resistor stands between the first-stage output and the top plate (xa to za, za to outp). The plane's 30 to 37 fF then loads the output, where it does no harm. With the plate's node between RZ and the output instead, RZ and that capacitance cost OA1 about 1° of phase margin (see the attempt Phase margin: Miller order and floor plan). CS's top plate is on the sense node and its bottom plate on the output.

The Miller capacitors stand over the op-amps rather than in an array of their own, because there they take no area at all, and the first-stage outputs and the nulling nodes stay inside the cell.

## Benches

Each op-amp is measured in its own feedback network, the integrator it sits in, with the section's own cells so that the network follows the corners and the codes. OA1's summing node carries three banks (R1, R3, Rq) and C1 behind its lead resistor, and its output also drives R2's bank. OA2's summing node carries R2's bank and C2 behind its lead, and its output drives R3's bank and the bench load of 3.2 kΩ to vcm and 0.2 pF. The banks are the `bank` cell, extracted like the op-amp, with ideal sources on their eight gate lines, and the driven ends that the other op-amp holds in the section sit on sources at vcm. Each summing node also carries 50 fF for the section's wiring. The laid-out section's summing nodes and the resistance of its wiring, which these benches do not hold, are in the section document, sections Summing nodes and Extraction's shift. The references are ideal 25 µA sinks.

C1 and C2 and their leads are the section's own: the array cells `caparray_c1` and `caparray_c2` with their top plates on the summing nodes and their bottom plates behind rppd leads 2 µm wide, 1.58 µm long for C1 and 2.82 µm for C2. The loop benches and `benches/loop_recovery.sp` take them from `benches/branches.inc`, which `python -m wintab.blocks.biquad` (`make branches`) writes from the defaults of `Biquad`. When the section's leads or arrays change, you regenerate the file and commit it, and `tests/test_biquad.py` fails while the committed file differs from what the generator writes.

The loop benches step the bank codes 0 and 7 in one run and print every figure at both. The margin is least at code 7, where the banks load the output least and the loop crosses highest, and the gain-bandwidth product is least at code 0, where they load it most. All eight codes were run once at all seven corners on the extracted cells, on a copy of the four decks whose code list reads `0 1 2 3 4 5 6 7` (`signoff sim signoff/biquad.toml oa1_loop oa2_loop oa1_cmloop oa2_cmloop --corner NAME --samples 0`), and pm_deg, cm_pm_deg, gbw_mhz and dc_gain_db moved monotonically from code 0 to code 7 at every corner, so the end codes hold the worst of each.

| bench | figures, at codes 0 and 7 |
| --- | --- |
| `benches/oa1_loop.sp`, `benches/oa2_loop.sp` | idd_ua, out_cm_mv, dc_gain_db (loaded open-loop gain at 1 kHz), gbw_mhz (gain-bandwidth product at f0 = 28.8 MHz), ugf_mhz and pm_deg (differential loop by Middlebrook's double injection at the outputs) |
| `benches/oa1_cmloop.sp`, `benches/oa2_cmloop.sp` | ugf_cm_mhz and cm_pm_deg, the CMFB loop broken between the sense node and the CMFB pair |
| `benches/oa1_noise.sp`, `benches/oa2_noise.sp` | vn_nv, input-referred noise at 1 MHz with noiseless loads |

The CMFB senses the outputs inside the cell, so a break at the output pins does not open its loop. The common-mode benches therefore use a copy of each cell (`opamp_oa1_cmb`, `opamp_oa2_cmb`) in which the sense node `vs` and the CMFB pair's gate `vsg` are separate ports. The copy is drawn, checked and extracted like the cell itself. `tests/test_loop_gain.py` runs the control blocks of all four loop benches on an ideal loop of known gain, whose feedback resistor the code-7 line stretches by 1.5, and holds every figure at both codes against its closed form.

gbw_mhz is read as |A(f0)| f0 rather than as the unity-gain frequency, because the network's load makes the open-loop gain flatten near unity. Every bench starts its operating point with the op-amp's inner nodes (xa, xb, cmc, cmr, tail, ctail, za, zb) on the deep side of their spread over the corners, and converges without gmin or source stepping at every corner.

## Results

Every figure is on the extracted cells, at the worse of the two end codes, from `signoff run signoff/biquad.toml -j 5` at the rows' own corners, and from `signoff sim signoff/biquad.toml oa1_loop oa2_loop oa1_cmloop oa2_cmloop oa1_noise oa2_noise loop_recovery --corner NAME --samples 0` at the crossings that are no corner of a row.

| row | limit | OA1 worst, corner | OA2 worst, corner | met |
| --- | --- | --- | --- | --- |
| oa1_gbw, oa2_gbw | 600 MHz or more at tt | 606.3 MHz, code 0 | 606.1 MHz, code 0 | yes |
| oa1_pm, oa2_pm | 55° or more | 50.4°, fast | 53.3°, fast_mos_slow_rc | no |
| oa1_cm_pm, oa2_cm_pm | 45° or more | 51.7°, fast | 59.0°, fast | yes |
| oa1_dc_gain, oa2_dc_gain | 50 dB or more | 38.5 dB, slow | 39.7 dB, slow | no, out of reach |
| oa1_noise, oa2_noise | 7.5 nV/rtHz or less | 7.33, slow | 6.51, slow | yes |
| oa1_cm_offset, oa2_cm_offset | -10 to 10 mV | -2.53 mV, slow | 3.57 mV, fast | yes |
| oa1_area, oa2_area | 4,500 µm² or less | 4,405.8 µm² | 4,475.3 µm² | yes |
| loop_settle_us | 5 µs or less | 0.82 µs, slow (both op-amps) | | yes |

The differential margin at code 7 at each corner:

| corner | OA1 pm_deg | OA2 pm_deg | OA1 cm_pm_deg | OA2 cm_pm_deg |
| --- | --- | --- | --- | --- |
| tt | 54.7 | 57.7 | 55.2 | 61.1 |
| slow | 59.3 | 62.2 | 58.3 | 63.2 |
| fast | 50.4 | 54.4 | 51.7 | 59.0 |
| slow_cold | 52.5 | 54.0 | 60.1 | 65.1 |
| fast_hot_low | 59.0 | 65.8 | 57.8 | 62.5 |
| slow_mos_fast_rc | 55.8 | 62.9 | 49.6 | 56.5 |
| fast_mos_slow_rc | 51.0 | 53.3 | 62.0 | 67.2 |

The common-mode columns give the least of the two codes. At code 0 every differential margin is 4.4° to 7.3° larger.

The supply current of each op-amp is the loop bench's idd_ua less its two 25 µA references: OA1 1,003, 991 and 1,024 µA at tt, slow and fast, OA2 962, 952 and 982 µA. Together they draw 1.97 mA at tt. OA1 takes 94 µA more than before the phase-margin repair, its larger tail and CMFB.

## Phase margin

The differential margin is short at fast and at the crossings with fast MOS or slow RC, for both op-amps, and at tt for OA1. The rows oa1_pm and oa2_pm stand on the pending list with their figures, and each names three recorded attempts as out of reach:

1. The nulling resistor and the output stage's current (`doc/attempts/phase_margin_nulling_and_output_stage.md`).
2. A smaller input pair at more current, a larger Miller capacitor and CMFB (`doc/attempts/phase_margin_faster_pair.md`).
3. The Miller capacitor's order and a floor plan with the pair over its loads (`doc/attempts/phase_margin_miller_order_and_floorplan.md`).

The drawing as it stands keeps the swap of the Miller order from the third attempt and a milder form of the second (OA1's pair at gm/ID 20 and 175 µA, the 150 µA CMFB, RZ 800 Ω), and OA2's Miller capacitor goes from 540 fF to 525 fF. Against the same benches with the op-amps, arrays and leads before the repair (`signoff sim signoff/biquad.toml oa1_loop oa2_loop --corner NAME --samples 0`), OA1 gains 0.5° (fast_mos_slow_rc) to 3.3° (slow) of margin at code 7 and its gain-bandwidth product at code 0 rises from 577.1 to 606.3 MHz. OA2 gives up 0.2° to 0.5° for a product that rises from 596.4 to 606.1 MHz, because both gain-bandwidth rows were missed at code 0 before the repair.

The margin is set by the feedback network, not by the op-amp's second pole. The loop gain of OA1 at code 7 was split into the loaded op-amp and the feedback factor, on copies of the loop bench's deck that also print the phase of each at the crossover. The cells were extracted, and the arrays and leads were those before the one-via arrays and the re-centred leads (1.70 and 3.03 µm), which read within 0.3° of the sign-off run's margins:

| corner | crossover (MHz) | loaded op-amp | feedback factor | margin |
| --- | --- | --- | --- | --- |
| tt | 325 | -105.7° | -19.9° | 54.4° |
| fast | 409 | -107.8° | -22.0° | 50.1° |
| slow_cold | 398 | -100.1° | -27.5° | 52.5° |
| fast_mos_slow_rc | 426 | -99.8° | -29.1° | 51.1° |

With RZ on the first-stage side the op-amp's second pole is nearly cancelled, and the loaded op-amp lags only 10° to 18° beyond an integrator. The feedback factor lags 20° to 29°, from the lead resistor in series with C1 against the summing node's capacitance: the pair's gate (about 1 pF a side at the crossover, with its Miller part), the bank switches (about 0.2 pF), the array's top-plate wiring and the 50 fF of section wiring. That lag grows with the crossover, and the crossover at fast and at fast_mos_slow_rc is 1.25 to 1.3 times that of tt, because the ideal references hold the current while the MOS speeds up at -40 °C. A 55° margin there needs a crossover about 10% lower, against a gain-bandwidth row at tt, code 0, that the drawing meets by 1%. The second attempt shows that a smaller pair at more current closes it on the schematic, but the extracted cell loses 7° to 10° to the wiring of the first-stage outputs and the outputs, and it needs about 5,100 µm² against the 4,500 µm² row. The split was made on copies of the run's deck with the phase of the loaded gain and of the feedback factor measured at the crossover, and is not a bench of the project.

## DC gain

The DC-gain rows are binding and missed at every corner, and they stand on the pending list with their worst figures, 38.5 dB (OA1) and 39.7 dB (OA2) at slow, code 0. The second stage drives about 1.6 kΩ of network per side, so its loaded gain is near 5, and at the slow corner the first-stage loads sit only about 60 mV above saturation, because their drains are at the second stage's gate voltage (about 0.4 V). These attempts were recorded on the schematic, and each has its own short record, which the two rows name as out of reach:

| attempt | DC gain tt / slow / fast (OA1) | why it was not kept |
| --- | --- | --- |
| loads 3/1.5 µm to 6/3 µm | 45.1 to 46.0 / 41.5 to 42.5 / 46.3 to 47.2 | the load capacitance on the CMFB node cut the common-mode margin to 1.7° to 35.8° |
| NMOS cascodes on the loads | 45.6 to 50.1 / 40.6 to 42.4 / 50.1 to 52.3 | the cascode leaves saturation at slow, and GBW fell to 552 MHz |
| longer pair (0.7 and 1 µm), wider or longer second stage | up to 45.3 / 41.1 / 46.9 | fast phase margin fell to 51.8° |
| cross-coupled NMOS pair on the first-stage outputs | 57.9 / 51.9 / 56.6 | its gm cancels 70 to 80% of the output conductance, and at 15% more width it reaches 100% and the first stage latches, so mismatch alone could latch it |

A PMOS cascode on the input pair was not tried. The gm/ID tables at the slow corner give a gds/ID of 0.12 1/V for the pair against 0.28 1/V for the loads, and the loads are near the edge of saturation there, so removing the pair's share would raise the slow gain by about 3 dB at most.

## Common-mode accuracy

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

The CMFB as drawn takes three steps against it, in the same way for OA1 and OA2:

1. The CMFB current is 100 µA in OA2 and 150 µA in OA1, four and six M10 units, with two and three diode units a side, so the loads keep their ratio to the diodes. The diodes' larger gm against nearly the same gate capacitance on the load gates raises the pole there, which is what holds the common-mode margin.
2. Most of that margin is spent on a CMFB pair at gm/ID 11, which shrinks the error for a given ε by 27%. Its Vsg falls by 60 mV, so M10 reads 0.974, 0.957 and 1.001 of MB1 at tt, slow and fast (schematic), close to the main tail.
3. The diodes are narrowed to 0.91 of a load unit, which removes the part of ε that is the same at every corner. What is left follows the second stage's gate voltage, from 0.30 V at fast_hot_low to 0.49 V at slow_cold, and spans 12.4 mV for OA1 and 11.7 mV for OA2 over the seven corners (see Crossings).

## Crossings

The four crossings of the operating range are run with `signoff sim signoff/biquad.toml oa1_loop oa2_loop oa1_cmloop oa2_cmloop oa1_noise oa2_noise --corner NAME --samples 0` on the extracted cells, with the section's arrays and leads in the loop benches. Each figure is the worse of the two codes.

| crossing | OA1 dc_gain_db | OA1 pm_deg | OA1 cm_pm_deg | OA1 vn_nv | OA1 out_cm_mv | OA2 dc_gain_db | OA2 pm_deg | OA2 cm_pm_deg | OA2 vn_nv | OA2 out_cm_mv |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 43.8 | 52.6 | 60.1 | 5.09 | 0.5 | 45.7 | 54.1 | 65.1 | 4.33 | 0.6 |
| fast_hot_low | 32.3 | 59.0 | 57.8 | 6.97 | -9.5 | 33.9 | 65.8 | 62.5 | 6.27 | -8.2 |
| slow_mos_fast_rc | 37.4 | 55.8 | 49.6 | 7.33 | -2.5 | 38.6 | 62.9 | 56.5 | 6.51 | -2.1 |
| fast_mos_slow_rc | 44.5 | 51.1 | 62.0 | 4.81 | 3.0 | 46.5 | 53.4 | 67.2 | 4.12 | 3.6 |

The output common mode stays within 10 mV and every common-mode margin above 45° at every crossing. The output common mode is lowest at fast_hot_low (-9.5 mV for OA1), where the second stage's gate, and with it the loads' drains, sits lowest (0.30 V). The DC gain is also lowest there, where the first-stage loads leave saturation. slow_cold and fast_mos_slow_rc are also corners of the phase-margin rows, and this run read them within 0.1° of the sign-off run, which is as far as two of Magic's extractions of the same layout differ.

## Start-up and recovery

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

### Results

All figures are on the extracted cells with the section's leads and arrays, from `signoff run signoff/biquad.toml -j 5` at tt, slow and fast and `signoff sim signoff/biquad.toml loop_recovery --corner NAME --samples 0` at the crossings. The 100 µs ramp is not a row and was not run again with the mended op-amps; the former drawing's figures are in the op-amps' record before the repair (`doc/attempts/opamp_before_phase_margin_repair.md`).

| corner | settle_force_us | settle_ramp_us | settle_us | bandpass cm (mV) | lowpass cm (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.014 | 0.654 | 0.654 | 2.3 | 2.6 |
| slow | 0.020 | 0.820 | 0.820 | -2.6 | -2.2 |
| fast | 0.013 | 0.524 | 0.524 | 3.0 | 3.6 |
| slow_cold | 0.019 | 0.827 | 0.827 | 0.6 | 0.6 |
| fast_hot_low | 0.021 | 0.685 | 0.685 | -9.9 | -8.5 |
| slow_mos_fast_rc | 0.020 | 0.819 | 0.819 | -2.6 | -2.2 |
| fast_mos_slow_rc | 0.017 | 0.524 | 0.524 | 3.0 | 3.6 |

The loop does not latch at any corner, and `loop_settle_us` is met at tt, slow and fast. Released from VDD, every output is within 20 mV of vcm within 22 ns, and after a 1 µs ramp within 0.83 µs of the start of the ramp. The end state after the ramp equals the one after the release at every corner, within 9.9 mV of vcm. The bench's own operating point, with the outputs forced to VDD by `.ic`, still starts with gmin stepping at every corner, which costs time but no figure.
