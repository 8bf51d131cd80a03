# Section

The section is a fully differential active-RC Thomas biquad. OA1 is the lossy integrator: it sums the input through R1, its own output through Rq and the crossed lowpass output through R3 on its summing node, and integrates on C1. Its output is the bandpass pair. OA2 integrates the bandpass pair through R2 on C2, and its output is the lowpass pair. Every resistor is one copy of the bank, and one decoder drives the eight banks' switch gates, so the tuning code moves all eight together and leaves Q and the DC gain alone. `wintab.blocks.biquad` writes the netlist from the cells, and the section has no layout yet.

| instance | cell | connection |
| --- | --- | --- |
| Xbias | bias | ibp1, ibo1 to OA1, ibp2, ibo2 to OA2, vcm |
| Xdec | decoder | b0, b1, b2 to the gate lines g0 to g7 of every bank |
| Xoa1 | opamp_oa1 | summing nodes s1p, s1n, outputs bpp, bpn |
| Xoa2 | opamp_oa2 | summing nodes s2p, s2n, outputs lpp, lpn |
| XR1p, XR1n | bank | inp, inn to s1p, s1n |
| XRQp, XRQn | bank | bpp, bpn to s1p, s1n |
| XR3p, XR3n | bank | lpn, lpp to s1p, s1n (crossed) |
| XR2p, XR2n | bank | bpp, bpn to s2p, s2n |
| XC1, XC2 | caparray_c1, caparray_c2 | top plates on the summing nodes, bottom plates on the lead resistors |
| RL1p, RL1n, RL2p, RL2n | rppd, 2 µm wide | phase lead in series with C1 (1.58 µm long) and C2 (2.82 µm) |

## Ports

| port | direction | meaning |
| --- | --- | --- |
| inp, inn | input | differential input, common mode at vcm |
| lpp, lpn | output | lowpass output |
| bpp, bpn | output | bandpass output, for test |
| b0, b1, b2 | input | tuning code, 0 V or VDD, b0 least significant, code 0 the highest f-3dB |
| vcm | output | common-mode reference for the driver; it drives gates only and takes no DC current |
| vdd, vss | supply | 1.08 to 1.32 V |

With the ports as built the lowpass response from (inp - inn) to (lpp - lpn) is +1 at DC, and its phase falls from 0 to -180 degrees.

## Phase lead

Each integrator's excess phase from the op-amp's finite gain-bandwidth raises Q. A resistor in series with each integrating capacitor adds a zero that cancels it. Both leads have the same time constant. The pole Q still spreads over the corners, because the op-amps' excess phase does, so the leads are set for equal margins to both limits of the q row over tt, slow, fast and the four crossings.

The leads are set in two steps by `wintab.design.filter`. `centred_by_slope` takes the least and the greatest pole Q measured on the schematic at every corner with two pairs of leads (the module's tables `SCHEMATIC_POLE_Q` and `EARLIER_POLE_Q`) and interpolates in the lead's time constant to the lead that balances the two margins. `plate_sized` then shortens each lead by C / (C + Cb), where Cb is the bottom-plate wiring capacitance of the extracted array on the lead's inner node (134.0 fF for C1 and 95.3 fF for C2, see the capacitor array document, section In the section).

Both tables were measured with the mended op-amps and the one-via arrays (`signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` at all seven corners, with `build/spice/biquad.spice` written for each pair of leads).

| leads (µm) | least pole Q | greatest pole Q | margin to 1.17 | margin to 1.43 |
| --- | --- | --- | --- | --- |
| 1.90 and 3.41 | 1.1865, fast_mos_slow_rc | 1.3444, slow_mos_fast_rc | 0.017 | 0.086 |
| 1.70 and 3.03 (`EARLIER_POLE_Q`) | 1.2174, fast_mos_slow_rc | 1.3821, slow_mos_fast_rc | 0.047 | 0.048 |
| 1.58 and 2.82, drawn (`SCHEMATIC_POLE_Q`) | 1.2360, fast_mos_slow_rc | 1.4046, slow_mos_fast_rc | 0.066 | 0.025 |

The two upper tables centre the leads at 1.70 and 3.06 µm on the schematic, and the plate capacitance shortens them to the drawn 1.58 and 2.82 µm. On the schematic, which holds no plate capacitance, the drawn leads therefore read the pole Q about 0.02 higher than the centred ones, and the extracted section is expected near 0.047 to each limit. Each table keeps the digest of the section's netlist it was measured on, every subcell and both leads included (`python -m wintab.design.filter --digest 1.58 2.82`), and `tests/test_filter.py` fails when a table's digest differs from the generator's. You must measure a table again whenever an op-amp, a bank, an array, the bias, the decoder or a lead changes.

The model takes each op-amp's DC gain and gain-bandwidth product at each corner from its own loop bench on the schematic, derated by 0.94 for the section's heavier load, and puts 2.1 pF and 1.4 pF on the two summing nodes. Those numbers were fitted to f-3dB and the pole Q of all eight codes at tt with the dense banks and the op-amps before the phase-margin repair. With the mended op-amps, whose loop benches now print both end codes, each corner's entry of `OPAMP_CORNERS` is the mean gain and the geometric-mean product of the two codes, and the model reads the pole Q at tt 0.005 to 0.010 above the schematic and f-3dB 0.5% (code 0) to 0.8% (code 7) high (`signoff sim signoff/biquad.toml ac --schematic --corner tt --samples 0`, against `python -m wintab.design.filter`), inside the test's 0.01. The test holds the model's complex response at 30 MHz against the schematic at slow code 0 and at fast code 7 at 1.08 V, the two ends that decide the tuning span (`pytest tests/test_filter.py`).

The model does not know the bias cell, whose first-stage current falls to 0.55 times at slow_cold and rises 1.24 times at slow_mos_fast_rc, because the op-amp benches feed ideal 25 µA references. It therefore reads the pole Q within 0.01 at tt, slow and fast, and 0.03 to 0.17 off at the crossings. That is the reason that the centring shifts measured values rather than the model's own.

## Benches

Each bench drives the input from a source that follows the section's vcm pin, and loads each lowpass output with 3.2 kOhm to its own source at 0.28 VDD and 0.2 pF to vss. The decks use KLU with a 1 TOhm shunt on every node (the noise deck uses the default solver without the shunt, because ngspice has no noise analysis with KLU).

| bench | what it prints | ngspice wall time at tt, schematic |
| --- | --- | --- |
| `benches/ac.sp` | f-3dB, the pole Q and f0 at each of the eight codes, in_window; the 90 degree reading and the peak gain for the record | 3.8 s |
| `benches/op.sp` | idd_ma, vcm, the output common mode at code 3 | 1.2 s |
| `benches/thd.sp` | the nearest code, thd_nearest_dbc, and thd_dbc where that code is within 5% of 40 MHz | 40 s |
| `benches/noise.sp` | vn_nv at 1 MHz at each code | 3.1 s |
| `benches/psrr.sp` | psrr_db at 1 MHz at code 3 | 1.6 s |

The codes are stepped by `alter` on the three code sources inside one run, so a mismatch sample keeps its draw at every code. The times are measured as the next section describes.

### Starting point

Every deck sets the nodes below with `.nodeset`, and from that start every operating point of the section converges by Newton's method alone, without gmin or source stepping, at every corner and crossing, at fast at 1.08 V and in every mismatch sample that the rows draw. `benches/pair_gm.sp` carries the same lines. The values are fixed offsets from a rail, so they need no table per corner. The spread of each solution is from the op bench at the seven corners, with the nodes printed, and was taken with the op-amps before the phase-margin repair. With the mended op-amps no section deck stepped in the sign-off run.

| nodes | set to | solution over the seven corners |
| --- | --- | --- |
| vcm, bpp, bpn, lpp, lpn and the four summing nodes | 0.28 VDD | 0.25 to 0.38 V |
| ibp1, ibp2 | VDD - 0.50 V | VDD - 0.51 V to VDD - 0.41 V |
| ibo1, ibo2 | VDD - 0.57 V | VDD - 0.60 V to VDD - 0.42 V |
| bias `tail` | VDD - 0.11 V | VDD - 0.12 V to VDD - 0.09 V |
| bias `pref`, `sense` | VDD - 0.55 V | VDD - 0.58 V to VDD - 0.40 V |
| bias `nbo`, `ob` (the amplifier's outputs) | 0.52 V, 0.40 V | 0.38 to 0.54 V, 0.31 to 0.41 V |
| `xa`, `xb` of each op-amp (the drivers' gates) | 0.50 V | 0.28 to 0.48 V |
| `cmc`, `cmr` of each op-amp (the CMFB diodes' gates) | 0.58 V | 0.48 to 0.65 V |
| `d0a` to `d7b` of the decoder | 0.7 VDD | set by leakage, 0.15 V to VDD at tt |

Four findings decide the start:

- The drivers' and the CMFB diodes' gates must be set. Left at 0 V, both stages of each op-amp start cut off, and tt, fast, fast_mos_slow_rc, slow_cold and fast at 1.08 V (with and without mismatch) then end in gmin stepping.
- A start on the far side of the solution from the rail that a node's devices hang from converges, and a start too close to that rail fails. slow_cold has the deepest solutions and fails first, so every value is set at or past the deep end of its spread. Moving any one group by 0.06 V either way from the table, or every group by 0.06 V towards its rail at once, still converged at all seven corners and at slow and fast at 1.08 V with two mismatch samples each. The drivers' gates converge from 0.40 V up to at least 0.70 V and fail at 0.35 V, which is 0.13 V under their solution at slow_cold.
- The constant-gm core (`vnb`, `vpb`) is left free. With `vnb` set to 0.30 V, inside its spread of 0.24 to 0.36 V, the op bench fails at slow_cold, where the solution is 0.36 V. With the core free, every corner converges.
- The decoder's nodes between two series PMOS are set too. When both devices of a pair are off, only leakage holds the node between them, and from 0 V those nodes kept the operating point from settling at tt at codes 5 and 7, and at code 3 as well with the shunt. Set anywhere from 0.4 to 1.0 VDD they let every code converge at every corner, and set to 0.3 VDD they fail at slow_cold, so they are set to 0.7 VDD.

Without the 1 TOhm shunt the ac deck also converged at every corner from this start (with the decoder's nodes at 0.5 VDD), but its printed figures then moved by up to one part in 10^6, against one in 10^9 with the shunt, so the shunt is kept.

When the op-amps are resized, their gates must stay within reach of these values. A driver gate that rises above about 0.6 V at slow_cold needs a higher value. The op bench at slow_cold is the quickest check of a new start (about 1.2 s of ngspice). `tests/test_biquad.py` checks that the six decks share one `.nodeset` and that every node it names exists in the section's netlist, and that every node of the op-amp benches' `.nodeset` exists in its op-amp's netlist, so a renamed node fails that test instead of being left unset.

## Simulation size and time

Each figure in this section is from ngspice's `rusage equations totiter time`, added before `.endc` to a copy of the deck that `signoff sim signoff/biquad.toml BENCH --schematic --corner NAME --samples 0 --out DIR` wrote (`DIR/spec/BENCH/NAME/run.sp`), run with `ngspice -b` in that folder and `SPICE_USERINIT_DIR=DIR/spice`. The mismatch samples are from `signoff sim signoff/biquad.toml ac --schematic --corner slow,fast --at vdd=1.08 --samples 2 -j 2`. The wall time is that of the ngspice run alone. The section has 2,316 circuit equations (2,318 in the noise deck). Other simulations shared the machine during both sets of runs, so the times vary by up to about a third.

The table compares the former start (the signal nodes, the bias lines and five bias nodes) with the present one on the ac bench, one run of eight codes.

| corner | Newton iterations, former | Newton iterations, present | analysis time, former | analysis time, present | former start fell back to |
| --- | --- | --- | --- | --- | --- |
| tt | 11,310 | 360 | 41.7 s | 2.7 s | gmin and source stepping |
| slow | 552 | 315 | 4.3 s | 2.8 s |  |
| fast | 5,024 | 408 | 26.7 s | 3.0 s | gmin stepping |
| slow_cold | 56,493 | 360 | 207.7 s | 2.9 s | the transient operating point, after gmin and source stepping failed |
| fast_hot_low | 322 | 268 | 4.3 s | 2.5 s |  |
| slow_mos_fast_rc | 504 | 315 | 5.3 s | 2.9 s |  |
| fast_mos_slow_rc | 4,582 | 408 | 22.6 s | 3.1 s | gmin stepping |
| fast at 1.08 V | 23,344 | 408 | 61.1 s | 3.5 s | gmin and source stepping |
| slow at 1.08 V, sample 1 | 427 | 315 | 3.2 s | 3.1 s |  |
| slow at 1.08 V, sample 2 | 472 | 305 | 3.1 s | 3.0 s |  |
| fast at 1.08 V, sample 1 | 23,672 | 392 | 60.9 s | 3.6 s | gmin and source stepping |
| fast at 1.08 V, sample 2 | 22,477 | 410 | 69.0 s | 3.1 s | gmin and source stepping |

The other decks, in Newton iterations, former and present. The thd deck's count is mostly its transient, about 8,000 iterations at every corner, and its wall time at slow_cold fell from 204 s to 36 s.

| corner | op | thd | noise | psrr | pair_gm |
| --- | --- | --- | --- | --- | --- |
| tt | 1,186 / 45 | 8,881 / 8,063 | 15,783 / 304 | 2,372 / 90 | 586 / 45 |
| slow | 69 / 40 | 8,846 / 8,816 | 664 / 323 | 138 / 80 | 470 / 40 |
| fast | 595 / 51 | 8,627 / 8,066 | 7,461 / 312 | 1,190 / 102 | 648 / 51 |
| slow_cold | 6,992 / 45 | 14,980 / 8,081 | 56,978 / 400 | 13,984 / 90 | 6,555 / 45 |
| fast_hot_low | 30 / 32 | 8,202 / 8,181 | 321 / 268 | 60 / 64 | 289 / 32 |
| slow_mos_fast_rc | 63 / 40 | 8,078 / 8,053 | 744 / 323 | 126 / 80 | 2,605 / 40 |
| fast_mos_slow_rc | 571 / 51 | 8,623 / 8,102 | 4,582 / 312 | 1,142 / 102 | 568 / 51 |
| fast at 1.08 V | 2,936 / 51 | | | | |

With the former start the op deck stepped at tt, fast, fast_mos_slow_rc, slow_cold and fast at 1.08 V, the noise and psrr decks at tt, fast, fast_mos_slow_rc and slow_cold, the thd deck at tt, fast, fast_mos_slow_rc and slow_cold, and the pair_gm deck at every corner. With the present start none of them does. Every one of the 40 samples at slow and at fast at 1.08 V of `signoff sim signoff/biquad.toml ac --schematic --corner slow,fast --at vdd=1.08 -j 2` and every one of the 20 samples at tt of `signoff sim signoff/biquad.toml psrr --schematic --corner tt -j 2` converged directly, where the former start stepped in 11 of the 41 runs at slow (the nominal run included) and in all 41 at fast.

The present start leaves the printed figures as they were. At tt, slow and fast every figure that the ac, op, thd, noise and psrr decks print agrees with the former decks to within 6 parts in 10^7 (noise at fast, 20.872016 against 20.872028 nV/rtHz) and most to one in 10^9. f-3dB, the 90 degree reading and every line of the pole fit agree to the last printed digit. In the 80 samples of the tuning row the worst change is one count in the sixth digit of a pole Q, and in the 20 psrr samples it is 4 parts in 10^7. The nominal psrr deck, which has no mismatch, prints about 200 dB from rounding alone, and that figure moves. At the four crossings the figures agree to within 7 parts in 10^6, except the op bench at slow_cold. The former decks reached slow_cold by the transient operating point, which left the supply current at 1.7054 mA, where the direct solution is 1.7062 mA (the same to nine digits with `reltol=1e-6`), and the output common mode 1 µV high.

The tuning row's 80 samples (`signoff sim signoff/biquad.toml ac --schematic --corner slow,fast --at vdd=1.08 -j 2`) took 31 min 4 s of wall time and 60 min 51 s of processor time with the former decks, and 3 min 53 s and 7 min 39 s with the present ones. Every row of the section's decks on the schematic, at the rows' own corners and samples (`signoff sim signoff/biquad.toml ac op thd noise psrr --schematic -j 2`), took 5 min 7 s of wall time and 10 min 7 s of processor time.

The section's size over its development, on the ac bench at slow:

| section | .nodeset | circuit equations | Newton iterations, eight operating points | analysis time | wall time |
| --- | --- | --- | --- | --- | --- |
| 65-unit banks with a decoder each | none | 6,619 | 3,469 | 26.5 s | 29.6 s |
| the same | signal nodes | 6,619 | 320 | 8.3 s | 11.9 s |
| ten-segment banks and one shared decoder | signal nodes | 2,256 | 320 | 2.3 s | 3.6 s |
| the same with the compact bias and op-amps | none | 2,316 | 4,187 | | 24.9 s |
| the same | signal nodes | 2,316 | 6,492 | | 31.1 s |
| the same | signal nodes and bias | 2,316 | 552 | 6.1 s | 8.7 s |
| the same | the present start | 2,316 | 315 | 2.8 s | 3.9 s |

The compact bias puts its amplifier pair in the mirror's n-well on vdd instead of a well on its own tail. With the former bias subcircuit swapped in, the signal nodes alone took 416 iterations at slow.

`bash .ci/run` on a clean clone with an empty HOME took 1,248 s of wall time on the machine's eight cores with the present cells and the former decks, of which the section's spec check took 969 s, against 2,131 s before the dense cells and the first .nodeset. The iteration counts above were taken with the op-amps before the phase-margin repair. With the mended op-amps, `signoff run signoff/biquad.toml -j 5` ran 83 ac, 3 op, 3 thd, 3 noise and 20 psrr decks, none of which stepped, and took 6 min 41 s of wall time and 27 min of processor time, spec check 323 s, on the machine's eight cores. `bash .ci/run` on a clean clone with an empty HOME then took 497 s of wall time and 33 min 29 s of processor time on the same eight cores, of which the section's spec check took 243 s and its faults 42 s, against 1,248 s before. It was not run on two cores.

## Results on the schematic

The figures are from the section with the ten-segment banks, the shared decoder, the mended op-amps, the compact bias, the one-via arrays and the leads of 1.58 µm and 2.82 µm. The rows at tt, slow and fast are from `signoff run signoff/biquad.toml -j 5` (6 min 41 s of wall time and 27 min of processor time on the machine's eight cores), which read 1 in every one of the 40 samples at slow and at fast at 1.08 V. The crossings are from `signoff sim signoff/biquad.toml ac op thd noise --schematic --corner NAME --samples 0`.

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| tuning_yield | 0.95 or more | | 1.00 (40 samples at 1.08 V) | 1.00 (40 samples at 1.08 V) |
| q (pole Q), lowest to highest of the eight codes | 1.17 to 1.43 | 1.296 to 1.305 | 1.307 to 1.335 | 1.278 to 1.287 |
| supply_current (mA) | 3 or less | 2.175 | 2.026 | 2.350 |
| thd (dBc) | -50 or less | -82.2 | -76.8 | -82.7 |
| noise (nV/rtHz), worst code | 40 or less | 29.2 | 35.9 | 24.1 |
| psrr (dB), worst of 20 samples | 40 or more (stretch) | 58.3 | | |
| loop_out_cm (mV), code 3 | -90 to 60 | 5.5 | 0.0 | 6.3 |

The table below gives both Q readings at every corner and crossing, lowest to highest of the eight codes. The pole Q spans 1.236 to 1.405 over all seven, which leaves 0.066 to the lower limit and 0.025 to the upper one on the schematic. The leads are drawn short on purpose, by the share of the extracted bottom-plate capacitance (see Phase lead), and with the leads that the centring gives for the schematic alone (1.70 µm and 3.06 µm) the margins would be about 0.047 each. The 90 degree reading would put slow_mos_fast_rc past the 1.43 limit at its upper codes, but it reads the peak's rising side there, not the pole pair.

| corner | f-3dB, code 0 to code 7 (MHz) | 90 degree reading | pole Q |
| --- | --- | --- | --- |
| tt | 50.13 to 33.20 | 1.319 to 1.348 | 1.296 to 1.305 |
| slow | 40.38 to 26.75 | 1.341 to 1.398 | 1.307 to 1.335 |
| fast | 61.92 to 40.97 | 1.300 to 1.314 | 1.278 to 1.287 |
| slow_cold | 40.90 to 27.15 | 1.324 to 1.350 | 1.309 to 1.318 |
| fast_hot_low | 55.89 to 37.46 | 1.327 to 1.398 | 1.268 to 1.301 |
| slow_mos_fast_rc | 58.92 to 38.83 | 1.400 to 1.493 | 1.350 to 1.405 |
| fast_mos_slow_rc | 42.38 to 28.18 | 1.242 to 1.255 | 1.236 to 1.255 |

The least pole Q is at fast_mos_slow_rc and the greatest at slow_mos_fast_rc, code 0, where the MOS and the RC corners pull the op-amps' excess phase against f0 in opposite directions. Under mismatch at 1.08 V the pole Q of the 40 samples spans 1.290 to 1.354 at slow and 1.296 to 1.358 at fast. Each end of the tuning span still keeps more than 2% at 1.08 V (`pytest tests/test_filter.py`, and the bank document), and the tuning row is met at both ends.

| corner | supply current (mA) | output common mode against vcm (mV) | thd (dBc), tuned code | noise (nV/rtHz), worst code |
| --- | --- | --- | --- | --- |
| slow_cold | 1.759 | +7.3 | -82.7, code 0 | 27.4 |
| fast_hot_low | 2.464 | -44.6 | -65.9, code 6 | 33.0 |
| slow_mos_fast_rc | 2.525 | -3.2 | -78.0, code 7 | 33.7 |
| fast_mos_slow_rc | 1.899 | +6.1 | -82.5, code 1 | 25.8 |

Against the op-amps before the phase-margin repair, the section draws 0.10 mA more at tt and 0.12 mA more at slow_mos_fast_rc, which is OA1's larger tail and CMFB. The section on its schematic holds its arrays as ideal MIM units. The extracted C1 array adds about 54 fF from each top plate to vss and 6.7 fF between the two top plates, about 67 fF on each of OA1's summing nodes for a differential signal (see the capacitor array document, section Plate capacitance).

## Output common mode

The row loop_out_cm holds the lowpass pair's common mode within -90 mV and +60 mV of vcm at code 3. Below vcm the limit comes from the output swing. At 1.08 V vcm is 0.30 V, so the outputs swing down to 0.20 V plus the common-mode error, and the NMOS drivers need about 0.1 V. Above vcm it comes from the bank switches. Their sources sit on the summing nodes, which follow the outputs through the banks (s2 follows the bandpass pair, and s1 moves by about two thirds of the shift), so a higher common mode raises every switch's resistance. Because the switch is a fixed fraction of its string, every code moves by the same fraction. That costs nothing inside the tuning span, but it uses the 2% that the span keeps beyond the slow corner at code 0. At the highest point the PMOS sources have 0.68 V across them, 0.46 V more than their saturation voltage, and OA2's inputs reach the 0.40 V end of their range at +100 mV, so neither binds.

| shift of the output common mode (mV) | -100 | -50 | 0 | +50 | +100 |
| --- | --- | --- | --- | --- | --- |
| code-0 bank at slow | -1.50% | -0.89% | 2745 Ω | +1.34% | +3.51% |
| code-7 bank at slow | -1.66% | -0.98% | 4262 Ω | +1.50% | +3.99% |
| code-0 bank at slow_cold | -2.05% | -1.25% | 2837 Ω | +2.17% | +6.41% |
| code-7 bank at fast | -0.49% | -0.28% | 3765 Ω | +0.37% | +0.89% |

The banks are from `signoff sim studies/outcm/outcm.toml switch_cm --schematic --corner NAME`, which forces 10 µA into a bank with its summing end held at 0.28 VDD plus the shift. At slow the code-0 bank has risen 2% at about +65 mV, so the upper limit is +60 mV. Taking every bank at the full shift overstates the cost a little, because s1 moves less than the outputs. slow_cold is no corner of the row, and there the same 2% is spent at about +46 mV.

The lower limit was checked against distortion. `studies/outcm/thd_cm.sp` is the section with the op-amps' CMFB reference on its own node, offset from vcm in steps of 25 mV, and it reads THD at 1 MHz and 400 mVppd as the thd bench does, at code 3 (`signoff sim studies/outcm/outcm.toml thd_cm --schematic --corner NAME`).

| output common mode (mV), slow | -115.1 | -93.1 | -70.4 | -47.2 | -23.7 | -0.2 | 23.2 | 46.1 | 68.4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| THD (dBc) | -45.9 | -56.4 | -65.1 | -71.5 | -75.4 | -77.2 | -77.8 | -77.8 | -77.4 |

| output common mode (mV), fast_hot_low | -129.0 | -101.5 | -73.5 | -46.2 | -20.1 | 4.5 | 27.9 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| THD (dBc) | -41.5 | -52.6 | -60.4 | -65.2 | -67.6 | -68.4 | -68.3 |

THD reaches the budget's worst case of -55 dBc at -96 mV at slow and at -93 mV at fast_hot_low, where the lowest output is near 0.11 V, so the lower limit is -90 mV. Note that the model's saturation voltage of the drivers at the lowest point is already 0.19 V at both corners, above the 0.1 V that the architecture allows. The loss is gradual because the load sets most of the stage's output conductance. With the outputs held at the lowest point, a driver's conductance rises from 234 to 386 µS at slow and from 263 to 622 µS at fast_hot_low, against about 650 µS of load (`signoff sim studies/outcm/outcm.toml section_swing --schematic --corner NAME`).

From `signoff sim signoff/biquad.toml op --schematic --corner NAME` the output common mode reads:

| corner | tt | slow | fast | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- | --- | --- |
| out_cm_mv | 5.5 | 0.0 | 6.3 | 7.3 | -44.8 | -3.2 | 6.1 |

The row is met at every corner and crossing. It is lowest at fast_hot_low, although each op-amp in its own network holds it within 7.3 mV there with ideal references. There the bias cell gives the first stages 36.3 µA a reference (1.46 times tt) and the output stages 22.0 µA. The first-stage loads then need 0.40 V of saturation voltage with their gates at 0.62 V, but their drains sit at the drivers' gates (0.28 V), so a load carries 0.84 times its drawn ratio to the CMFB diode, against 0.96 at tt. The CMFB pair makes up the difference by steering 80 µA and 63 µA instead of 47 µA and 50 µA, and the outputs settle 45 mV low (`signoff sim studies/outcm/outcm.toml section_op --schematic --corner NAME`). The op-amps were left as they are. With the offset removed THD at fast_hot_low would improve only from -65.2 to -68.4 dBc at code 3, and what remains against slow comes from the op-amps' DC gain of 34 dB there. The thd bench at that crossing (`signoff sim signoff/biquad.toml thd --schematic --corner fast_hot_low`) tunes to code 6, 2.8% from 40 MHz, and reads thd_dbc and thd_nearest_dbc of -66.0 dBc.

## Faults

| fault | patch | must fail | on the schematic |
| --- | --- | --- | --- |
| opamp_quarter_width | `tests/faults/opamp_quarter_width.patch` | spec:q | not caught: with the mended op-amps and the leads of 1.58 and 2.82 µm the pole Q reads 1.300 to 1.310 at tt, 1.306 to 1.332 at slow and 1.283 to 1.290 at fast, inside the row and close to the nominal 1.296 to 1.305, 1.307 to 1.335 and 1.278 to 1.287 |
| switch_eighth_width | `tests/faults/switch_eighth_width.patch` | spec:thd | caught in the sign-off run with the present cells; the figures that follow are from the former banks and leads. It is caught because no code tunes the corner: code 0 reaches only 37.77 MHz at tt and 28.09 MHz at slow, so the thd bench prints no thd_dbc there and the row fails; thd_nearest_dbc reads -81.5 dBc at tt and -70.3 dBc at slow, and fast still tunes at code 3 with -82.7 dBc |

The switch fault is not caught through distortion. Its switches sit at the summing nodes, where the signal is the op-amps' error voltage, so even at an eighth of the width they add little distortion. It is caught because the larger switch resistance pulls every code below the tuning window at tt and slow, and a corner without a tuned code has no thd_dbc.

The figures are from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` (and `ac thd` for the switch fault) on a copy of the project with the patch applied and the views rebuilt. In `signoff run` the quarter-width entry is reported as able to catch nothing, because its row already fails on the section's missing layout. The quarter-width pair is a listed miss in the pending list.
