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
| RL1p, RL1n, RL2p, RL2n | rppd, 2 µm wide | phase lead in series with C1 (1.70 µm long) and C2 (3.03 µm) |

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

The leads are set in two steps by `wintab.design.filter`. `centred_by_slope` takes the least and the greatest pole Q measured on the schematic at every corner with two pairs of leads (the module's tables `SCHEMATIC_POLE_Q` and `EARLIER_POLE_Q`) and interpolates in the lead's time constant to the lead that balances the two margins. With the dense banks and arrays the tables at 1.90/3.41 µm (margins 0.032 low and 0.049 high) and at 1.70/3.03 µm (0.064 and 0.009) give 1.85 and 3.32 µm. `plate_sized` then shortens each lead by C / (C + Cb), where Cb is the bottom-plate wiring capacitance of the extracted array on the lead's inner node (140 fF for C1 and 99 fF for C2, see the capacitor array document, section In the section). The drawn leads are 1.70 and 3.03 µm. On the schematic, which holds no plate capacitance, they read a pole Q about 0.03 higher than the centred leads would, so the schematic's margins are 0.064 to the lower limit and 0.009 to the upper one, and the extracted section is expected near 0.036 to each. `tests/test_filter.py` holds the generator's lengths to both steps and checks that `SCHEMATIC_POLE_Q` was measured with the generator's leads.

An earlier centring used the model's sensitivity to the lead at tt instead of a measured slope. Between the two tables the measured pole Q moved about 0.18 per µm of the C1 lead (0.032 at the lower end and 0.040 at the upper end for 0.20 µm), where the model at tt gives 0.14, so the slope is now taken from the two measured tables.

The model takes each op-amp's DC gain and gain-bandwidth product at each corner from its own loop bench on the schematic, derated by 0.94 for the section's heavier load, and puts 2.1 pF and 1.4 pF on the two summing nodes. Those numbers were fitted to f-3dB and the pole Q of all eight codes at tt with the dense banks and the drawn leads (`signoff sim signoff/biquad.toml ac --schematic --corner tt --samples 0`), which the model then meets within 0.1% in pole Q and 0.7% in f-3dB. The test holds the model's complex response at 30 MHz against the schematic at slow code 0 and at fast code 7 at 1.08 V, the two ends that decide the tuning span (`pytest tests/test_filter.py`).

The model does not know the bias cell, whose first-stage current falls to 0.55 times at slow_cold and rises 1.24 times at slow_mos_fast_rc, because the op-amp benches feed ideal 25 µA references. It therefore reads the pole Q within 0.01 at tt, slow and fast, and 0.03 to 0.17 off at the crossings. That is the reason that the centring shifts measured values rather than the model's own.

## Benches

Each bench drives the input from a source that follows the section's vcm pin, and loads each lowpass output with 3.2 kOhm to its own source at 0.28 VDD and 0.2 pF to vss. The decks use KLU with a 1 TOhm shunt on every node to help each operating point converge (the noise deck uses the default solver, because ngspice has no noise analysis with KLU). With the present bias some operating points still end in gmin or source stepping, as the next section shows.

| bench | what it prints | wall time at tt, schematic |
| --- | --- | --- |
| `benches/ac.sp` | f-3dB, the pole Q and f0 at each of the eight codes, in_window; the 90 degree reading and the peak gain for the record | 40 s |
| `benches/op.sp` | idd_ma, vcm, the output common mode at code 3 | 7 s |
| `benches/thd.sp` | the nearest code, thd_nearest_dbc, and thd_dbc where that code is within 5% of 40 MHz | 83 s |
| `benches/noise.sp` | vn_nv at 1 MHz at each code | 66 s |
| `benches/psrr.sp` | psrr_db at 1 MHz at code 3 | 13 s |

The codes are stepped by `alter` on the three code sources inside one run, so a mismatch sample keeps its draw at every code.

Every deck sets the nine signal nodes (vcm, bpp, bpn, lpp, lpn and the four summing nodes), the four bias lines and five nodes inside the bias cell near their solution with `.nodeset`, so each operating point starts close to it. Without it every operating point falls back to gmin stepping.

## Simulation size and time

The table gives the ac bench at slow on the schematic, one run of eight codes. Each figure is from ngspice's `rusage equations totiter time`, added before `.endc` to a copy of the deck that `signoff sim signoff/biquad.toml ac --schematic --corner slow --samples 0 --out DIR` wrote (`DIR/spec/ac/slow/run.sp`), run with `ngspice -b` in that folder and `SPICE_USERINIT_DIR=DIR/spice`. The wall time is that of the ngspice run alone. The last two rows were run with the other simulations of this work on the machine, so their times are high by up to about a third.

| section | .nodeset | circuit equations | Newton iterations, eight operating points | analysis time | wall time |
| --- | --- | --- | --- | --- | --- |
| 65-unit banks with a decoder each | none | 6,619 | 3,469 | 26.5 s | 29.6 s |
| the same | signal nodes | 6,619 | 320 | 8.3 s | 11.9 s |
| ten-segment banks and one shared decoder | signal nodes | 2,256 | 320 | 2.3 s | 3.6 s |
| the same with the compact bias and op-amps | none | 2,316 | 4,187 | | 24.9 s |
| the same | signal nodes | 2,316 | 6,492 | | 31.1 s |
| the same | signal nodes and bias | 2,316 | 552 | 6.1 s | 8.7 s |

The .nodeset leaves every printed figure unchanged (f-3dB and the 90 degree reading agree to seven digits at every code). The compact bias puts its amplifier pair in the mirror's n-well on vdd instead of a well on its own tail, and with that change no operating point of the section converged by Newton's method from the signal nodes alone. The same deck with the former bias subcircuit swapped in took 416 iterations. Setting the bias lines and the amplifier's nodes as well brought it back to 552. The values are those of slow, and the fix holds only there. The op bench's deck alone at code 3 (`.op` only, the same method) shows it.

| corner | no .nodeset | signal nodes | signal nodes and bias |
| --- | --- | --- | --- |
| tt | 586 | 1,122 | 1,186 |
| slow | 470 | 827 | 69 |
| fast | 648 | 573 | 595 |
| fast at 1.08 V | 2,933 | 2,940 | 2,936 |

At every other corner each operating point still ends in gmin or source stepping, so the section's bias start-up needs a better starting point than fixed offsets from vdd. That is left to the bench time work on the extracted section.

A mismatch sample behaved the same way. The first sample of the tuning row at slow at 1.08 V, run alone as above, took 9,130 iterations and 43.8 s with the signal nodes set, 7,249 iterations without the .nodeset, and 427 iterations and 7.9 s with the bias nodes set, with the same figures. Before that was found, the 40 samples at slow took 9 min 35 s of wall time and 1,118 s of processor time on two cores (`signoff sim signoff/biquad.toml ac --schematic --corner slow --at vdd=1.08 -j 2`).

`bash .ci/run` on a clean clone with an empty HOME took 1,248 s of wall time on the machine's eight cores with the present cells and decks, of which the section's spec check took 969 s, against 2,131 s before the dense cells and the .nodeset.

## Results on the schematic

The figures are from the section with the ten-segment banks, the shared decoder, the compact op-amps and bias, and the leads of 1.70 µm and 3.03 µm. The tuning, psrr and op-amp rows are from `signoff run signoff/biquad.toml -j 4` (30 min 26 s of wall time and 118 min of processor time, with other simulations on the machine), which read 1 in every one of the 40 samples at slow and at fast at 1.08 V. The other figures are from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` and `signoff sim signoff/biquad.toml op thd noise --schematic --corner NAME --samples 0 -j 2`.

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| tuning_yield | 0.95 or more | | 1.00 (40 samples at 1.08 V) | 1.00 (40 samples at 1.08 V) |
| q (pole Q), lowest to highest of the eight codes | 1.17 to 1.43 | 1.299 to 1.309 | 1.313 to 1.345 | 1.278 to 1.287 |
| supply_current (mA) | 3 or less | 2.078 | 1.928 | 2.244 |
| thd (dBc) | -50 or less | -82.2 | -76.7 | -82.7 |
| noise (nV/rtHz), worst code | 40 or less | 28.9 | 35.6 | 23.8 |
| psrr (dB), worst of 20 samples | 40 or more (stretch) | 60.4 | | |
| loop_out_cm (mV), code 3 | -90 to 60 | 5.5 | 0.0 | 6.3 |

The table below gives both Q readings at every corner and crossing, lowest to highest of the eight codes. The pole Q spans 1.234 to 1.421 over all seven, which leaves 0.064 to the lower limit and 0.009 to the upper one on the schematic. The leads are drawn short on purpose, by the share of the extracted bottom-plate capacitance (see Phase lead), and with the leads that the centring gives for the schematic alone (1.85 µm and 3.32 µm) the margins would be about 0.036 each. The 90 degree reading would put slow_mos_fast_rc past the 1.43 limit at its upper codes, but it reads the peak's rising side there, not the pole pair.

| corner | f-3dB, code 0 to code 7 (MHz) | 90 degree reading | pole Q | pole Q with leads of 1.90 and 3.41 µm |
| --- | --- | --- | --- | --- |
| tt | 50.27 to 33.20 | 1.323 to 1.358 | 1.299 to 1.309 | 1.270 to 1.276 |
| slow | 40.51 to 26.77 | 1.349 to 1.416 | 1.313 to 1.345 | 1.289 to 1.309 |
| fast | 62.08 to 40.98 | 1.302 to 1.319 | 1.278 to 1.287 | 1.247 to 1.263 |
| slow_cold | 40.96 to 27.14 | 1.329 to 1.361 | 1.311 to 1.323 | 1.284 to 1.288 |
| fast_hot_low | 56.36 to 37.61 | 1.342 to 1.424 | 1.279 to 1.319 | 1.258 to 1.287 |
| slow_mos_fast_rc | 59.22 to 38.89 | 1.413 to 1.519 | 1.359 to 1.421 | 1.334 to 1.381 |
| fast_mos_slow_rc | 42.41 to 28.16 | 1.242 to 1.254 | 1.234 to 1.253 | 1.202 to 1.231 |

The least pole Q is at fast_mos_slow_rc and the greatest at slow_mos_fast_rc, code 0, where the MOS and the RC corners pull the op-amps' excess phase against f0 in opposite directions. Under mismatch at slow at 1.08 V the pole Q of the 40 samples spans 1.292 to 1.373. With the same leads of 1.90 µm and 3.41 µm, the new cells moved f-3dB at code 0 against the former ones by -1.9% at slow, +2.3% at tt and +6.5% at fast (1.32 V). Each end of the tuning span still keeps more than 2% at 1.08 V (see the bank document), and the tuning row is met at both ends.

| corner | supply current (mA) | output common mode against vcm (mV) | thd (dBc), tuned code | noise (nV/rtHz), worst code |
| --- | --- | --- | --- | --- |
| slow_cold | 1.707 | +7.3 | -82.7, code 0 | 27.2 |
| fast_hot_low | 2.320 | -44.8 | -65.9, code 6 | 32.5 |
| slow_mos_fast_rc | 2.407 | -3.2 | -78.0, code 7 | 33.2 |
| fast_mos_slow_rc | 1.812 | +6.1 | -82.5, code 1 | 25.5 |

The section on its schematic holds its arrays as ideal MIM units. The extracted dense C1 array adds about 58 fF from each top plate to vss and 7.7 fF between the two top plates, about 74 fF on each of OA1's summing nodes for a differential signal, where the former array added 0.46 pF (see the capacitor array document, section Plate capacitance).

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
| opamp_quarter_width | `tests/faults/opamp_quarter_width.patch` | spec:q | not caught: with the present cells and leads the pole Q reads 1.294 to 1.302 at tt, 1.303 to 1.328 at slow and 1.274 to 1.283 at fast, inside the row and close to the nominal 1.299 to 1.309, 1.313 to 1.345 and 1.278 to 1.287 |
| switch_eighth_width | `tests/faults/switch_eighth_width.patch` | spec:thd | caught in the sign-off run with the present cells; the figures that follow are from the former banks and leads. It is caught because no code tunes the corner: code 0 reaches only 37.77 MHz at tt and 28.09 MHz at slow, so the thd bench prints no thd_dbc there and the row fails; thd_nearest_dbc reads -81.5 dBc at tt and -70.3 dBc at slow, and fast still tunes at code 3 with -82.7 dBc |

The switch fault is not caught through distortion. Its switches sit at the summing nodes, where the signal is the op-amps' error voltage, so even at an eighth of the width they add little distortion. It is caught because the larger switch resistance pulls every code below the tuning window at tt and slow, and a corner without a tuned code has no thd_dbc.

The figures are from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` (and `ac thd` for the switch fault) on a copy of the project with the patch applied and the views rebuilt. In `signoff run` the quarter-width entry is reported as able to catch nothing, because its row already fails on the section's missing layout. The quarter-width pair is a listed miss in the pending list.
