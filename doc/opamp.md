# Op-amp

Each integrator of the section uses a two-stage, fully differential op-amp. A PMOS input pair with NMOS loads drives an NMOS common-source second stage with PMOS current-source loads. Miller capacitors with series rppd nulling resistors compensate the differential loop. A continuous-time common-mode feedback senses the outputs through rppd resistors shunted by small MIM capacitors, compares the sensed level with `vcm` in a small PMOS pair, and drives the gates of the first-stage loads. The input pair sits at the section's low common mode, so its n-well is tied to its own tail, and so is the CMFB pair's.

OA1 and OA2 are two sizes of the same generator, `wintab.blocks.opamp`. They share the first stage and the CMFB, and each output stage is sized for its own load.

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

Every transistor is a unit device sized by gm/ID at the typical corner from the tables in `data/gmid/` before any netlist is written. Mirrors are integer numbers of equal units.

| group | devices | L (µm) | gm/ID (1/V) | units | OA1 | OA2 |
| --- | --- | --- | --- | --- | --- | --- |
| input pair | M1, M2 | 0.3 | 22 (OA1), 24 (OA2) | 4 a side, 37.5 µA each | 94.1 µm, 10 fingers | 142.05 µm, 15 fingers |
| tail and CMFB tail | M5, M10, MB1 | 0.5 | 13.3 | 12 and 2 of 25 µA | 19.56 µm | 19.56 µm |
| output sources | M7a, M7b, MB2 | 0.5 | 10.1 | 10 (OA1), 11 (OA2) of 25 µA | 9.84 µm | 9.84 µm |
| first-stage loads and CMFB diodes | M3, M4, M11, M12 | 0.8 | 6.9 | 6 a side of 25 µA | 1.57 µm | 1.57 µm |
| second stage | M6a, M6b | 0.3 | 15.2, 15.1 | 2 a side | 27.84 µm | 30.03 µm |
| CMFB pair | M8, M9 | 0.3 | 8 | 2 each | 1.81 µm | 1.81 µm |

| passive | OA1 | OA2 |
| --- | --- | --- |
| Miller capacitor CC | 530 fF | 540 fF |
| nulling resistor RZ | 690 Ω | 1025 Ω |
| CMFB sense resistor RS | 59.6 kΩ (11 segments) | 59.6 kΩ |
| CMFB shunt capacitor CS | 74.6 fF | 74.6 fF |

Note that the input pair is 0.3 µm long, where the architecture's op-amp table asks for 0.5 µm or more. At 0.5 µm the pair's gate capacitance on the summing node held the gain-bandwidth product at f0 below about 595 MHz on the schematic, with the fast corner's phase margin under 55°. At 0.3 µm the noise target that the longer pair stood for is still met (see below), and the input offset grows by about 30% for the smaller gate area.

## Benches

Each op-amp is measured in its own feedback network, the integrator it sits in, with kit rppd and MIM devices so the network follows the corners. OA1's summing node carries R1, R3 and Rq of 3.2 kΩ, C1 of 2.052 pF behind a 131 Ω lead resistor and 0.25 pF for the switch junctions and wiring, and its output also drives R2. OA2's summing node carries R2 and C2 of 1.214 pF behind a 221 Ω lead resistor and 0.1 pF, and its output drives R3 and the bench load of 3.2 kΩ to vcm and 0.2 pF.

| bench | figures |
| --- | --- |
| `benches/oa1_loop.sp`, `benches/oa2_loop.sp` | dc_gain_db (loaded open-loop gain at 1 kHz), gbw_mhz (gain-bandwidth product at f0 = 28.8 MHz), pm_deg (differential loop by Middlebrook's double injection at the outputs) |
| `benches/oa1_cmloop.sp`, `benches/oa2_cmloop.sp` | cm_pm_deg, the CMFB loop broken between the sense node and the CMFB pair |
| `benches/oa1_noise.sp`, `benches/oa2_noise.sp` | vn_nv, input-referred noise at 1 MHz with noiseless loads |

The CMFB senses the outputs inside the cell, so a break at the output pins does not open its loop. The common-mode benches therefore use a copy of each cell (`opamp_oa1_cmb`, `opamp_oa2_cmb`) in which the sense node `vs` and the CMFB pair's gate `vsg` are separate ports. The copy is drawn, checked and extracted like the cell itself. `tests/test_loop_gain.py` runs the control blocks of all four loop benches on an ideal loop of known gain and holds every figure against its closed form.

gbw_mhz is read as |A(f0)| f0 rather than as the unity-gain frequency, because the network's load makes the open-loop gain flatten near unity, which read 599 MHz where the product at f0 was 423 MHz.

## Results

After RC extraction, from `signoff run signoff/biquad.toml` (the run of the commit that set these sizes, build/signoff/biquad/spec/values.csv):

| figure | target | OA1 tt | OA1 slow | OA1 fast | OA2 tt | OA2 slow | OA2 fast |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_gain_db | 50 or more | 44.2 | 39.9 | 45.7 | 44.3 | 37.7 | 46.0 |
| gbw_mhz | 600 or more at tt | 605.0 | | | 610.7 | | |
| pm_deg | 55 or more | 60.8 | 66.8 | 55.6 | 64.6 | 72.9 | 60.3 |
| cm_pm_deg | 45 or more | 51.3 | 51.9 | 48.0 | 52.7 | 54.6 | 48.6 |
| vn_nv | 7.5 or less | 5.73 | 7.25 | 4.64 | 5.18 | 6.63 | 4.16 |

The DC-gain rows are stretch rows and are missed at every corner. The second stage drives about 1.6 kΩ of network per side, so its loaded gain is near 5, and at the slow corner the first-stage loads sit only about 60 mV above saturation, because their drains are at the second stage's gate voltage (0.39 V). These attempts were recorded on the schematic:

| attempt | DC gain tt / slow / fast (OA1) | why it was not kept |
| --- | --- | --- |
| loads 3/1.5 µm to 6/3 µm | 45.1 to 46.0 / 41.5 to 42.5 / 46.3 to 47.2 | the load capacitance on the CMFB node cut the common-mode margin to 1.7° to 35.8° |
| NMOS cascodes on the loads | 45.6 to 50.1 / 40.6 to 42.4 / 50.1 to 52.3 | the cascode leaves saturation at slow, and GBW fell to 552 MHz |
| longer pair (0.7 and 1 µm), wider or longer second stage | up to 45.3 / 41.1 / 46.9 | fast phase margin fell to 51.8° |
| cross-coupled NMOS pair on the first-stage outputs | 57.9 / 51.9 / 56.6 | its gm cancels 70 to 80% of the output conductance, and at 15% more width it reaches 100% and the first stage latches, so mismatch alone could latch it |

The supply current of each op-amp is the loop bench's idd_ua less its two 25 µA references, from the same run.

| supply current (µA) | tt | slow | fast |
| --- | --- | --- | --- |
| OA1 | 848 | 841 | 863 |
| OA2 | 900 | 893 | 915 |

The two together draw 1.75 mA at tt, against the architecture's 1.7 mA for the op-amps, because the output stages run at 250 and 275 µA a side (200 and 300 µA in the plan) to reach the gain-bandwidth product.

## Crossings

The four crossings of the operating range are not specification corners of these rows. They were run on the extracted cells with `signoff sim signoff/biquad.toml BENCH --corner NAME` for each of the six benches, on the same sizes as the results above.

| crossing | OA1 dc_gain_db | OA1 pm_deg | OA1 cm_pm_deg | OA1 vn_nv | OA2 dc_gain_db | OA2 pm_deg | OA2 cm_pm_deg | OA2 vn_nv |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 45.7 | 56.9 | 50.8 | 4.92 | 45.7 | 53.8 | 52.9 | 4.39 |
| fast_hot_low | 34.7 | 65.7 | 57.2 | 6.92 | 34.3 | 76.2 | 58.7 | 6.36 |
| slow_mos_fast_rc | 38.9 | 64.2 | 45.7 | 7.25 | 36.5 | 75.1 | 48.6 | 6.63 |
| fast_mos_slow_rc | 46.8 | 55.0 | 56.6 | 4.64 | 47.2 | 52.3 | 56.9 | 4.16 |

The differential phase margin falls below 55° at two crossings: OA2 reads 53.8° at slow_cold and 52.3° at fast_mos_slow_rc, and OA1 reads 55.0° at fast_mos_slow_rc. The DC gain is lowest at fast_hot_low (34.3 dB), where the first-stage loads leave saturation.

## Start-up and recovery

The two op-amps are also run together in the Thomas loop of the section, to show whether the loop can hold its outputs high. With the outputs near VDD, OA2's inputs follow the bandpass node through R2 and OA1's sit near (vcm + 2 VDD)/3, both above the input range of the PMOS pairs, and the CMFB can then only turn the first-stage loads off.

`benches/loop_recovery.sp` closes the loop with the kit's rppd and MIM devices at the section's values. R1, Rq, R2 and R3 are 3.2 kΩ (rppd, 1 µm by 12.18 µm), C1 is 2.052 pF behind a 131 Ω lead resistor, C2 is 1.214 pF behind 221 Ω, and R3 is crossed back to OA1's inputs. Each lowpass output carries the bench load of 3.2 kΩ and 0.2 pF, with the resistor returned to its own source at the vcm level. The references stay ideal until the bias cell exists: 25 µA sinks on `ibp` and `ibo` of each op-amp, scaled with the supply, and vcm at 0.28 VDD. The input is driven from a source at vcm.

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

All figures are on the extracted cells. The rows tt, slow and fast are from `signoff sim signoff/biquad.toml loop_recovery`, the crossings from the same command with `--corner NAME`, and the 100 µs ramps with `--corner NAME --at tramp=100u`. The 100 µs ramp is not a row and is not run in CI.

| corner | tramp | settle_force_us | settle_ramp_us | settle_us | recover_force_us | recover_ramp_us | bandpass cm (mV) | lowpass cm (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 µs | 8 | 8 | 8 | 0.016 | 0.777 | -24.0 | -24.2 |
| slow | 1 µs | 8 | 8 | 8 | 0.026 | 0.913 | -51.3 | -52.7 |
| fast | 1 µs | 0.022 | 0.801 | 0.801 | 0.016 | 0.621 | -16.5 | -16.3 |
| slow_cold | 1 µs | 8 | 8 | 8 | 0.016 | 0.915 | -34.5 | -36.2 |
| fast_hot_low | 1 µs | 8 | 8 | 8 | 0.026 | 0.760 | -45.5 | -44.0 |
| slow_mos_fast_rc | 1 µs | 8 | 8 | 8 | 0.029 | 0.912 | -51.2 | -52.5 |
| fast_mos_slow_rc | 1 µs | 0.023 | 0.807 | 0.807 | 0.015 | 0.622 | -16.5 | -16.4 |
| tt | 100 µs | 8 | 107 | 107 | 0.016 | 77.5 | -24.0 | -24.2 |
| slow_cold | 100 µs | 8 | 107 | 107 | 0.016 | 91.5 | -34.5 | -36.2 |

The loop does not latch at any corner. Released from VDD, every output is back at its end state within 29 ns, and after a 1 µs ramp within 0.92 µs of the start of the ramp. The end state after the ramp equals the one after the release at every corner, including both 100 µs ramps. Under the 100 µs ramp the outputs reach their end state once the supply passes about 0.93 V (tt) and 0.99 V (slow_cold).

The row is missed, however, because the end state is not at vcm. Both pairs settle 16 to 53 mV below vcm, which is the static error of the CMFB. The loop benches show the same error with each op-amp alone (`out_cm_mv` of -22.8 mV for OA1 and -23.8 mV for OA2 at tt on the schematic). `settle_us` therefore reads the 8 µs stop time at tt and slow, and the row is met only at fast (0.80 µs). It stays listed in `signoff/pending` until the CMFB holds the outputs within 20 mV of vcm.

One run of the bench on the extracted cells takes 50 to 62 s of wall time with the 1 µs ramp, and 320 to 330 s with the 100 µs ramp, on one core each.
