# Section

The section is a fully differential active-RC Thomas biquad. OA1 is the lossy integrator: it sums the input through R1, its own output through Rq and the crossed lowpass output through R3 on its summing node, and integrates on C1. Its output is the bandpass pair. OA2 integrates the bandpass pair through R2 on C2, and its output is the lowpass pair. Every resistor is one copy of the bank, so the tuning code moves all eight together and leaves Q and the DC gain alone. `wintab.blocks.biquad` writes the netlist from the cells, and the section has no layout yet.

| instance | cell | connection |
| --- | --- | --- |
| Xbias | bias | ibp1, ibo1 to OA1, ibp2, ibo2 to OA2, vcm |
| Xoa1 | opamp_oa1 | summing nodes s1p, s1n, outputs bpp, bpn |
| Xoa2 | opamp_oa2 | summing nodes s2p, s2n, outputs lpp, lpn |
| XR1p, XR1n | bank | inp, inn to s1p, s1n |
| XRQp, XRQn | bank | bpp, bpn to s1p, s1n |
| XR3p, XR3n | bank | lpn, lpp to s1p, s1n (crossed) |
| XR2p, XR2n | bank | bpp, bpn to s2p, s2n |
| XC1, XC2 | caparray_c1, caparray_c2 | top plates on the summing nodes, bottom plates on the lead resistors |
| RL1p, RL1n, RL2p, RL2n | rppd, 2 µm wide | phase lead in series with C1 (1.95 µm long) and C2 (3.49 µm) |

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

Each integrator's excess phase from the op-amp's finite gain-bandwidth raises Q. A resistor in series with each integrating capacitor adds a zero that cancels it. Both leads have the same time constant (0.58 ns). `wintab.design.filter.lead_lengths` sets them for Q = 1.30 at tt and code 3 from a model of the section with single-pole op-amps, and `tests/test_filter.py` holds the generator's lengths to the module's.

The model takes each op-amp's DC gain and gain-bandwidth product at each corner from its own loop bench on the schematic, derated by 0.9 for the section's heavier load, and puts 2.2 pF and 1.54 pF on the two summing nodes. Those two numbers were fitted to f-3dB and Q of all eight codes at tt (`signoff sim signoff/biquad.toml ac --schematic --corner tt`), which the model then meets within 0.3% and 0.6%. The test holds the model's complex response at 30 MHz against the schematic at slow code 0 and at fast code 7 at 1.08 V, the two ends that decide the tuning span. It agrees within 0.1% and 1.8 degrees at slow, and within 0.7% and 3.3 degrees at fast.

The model does not know the bias cell, whose first-stage current falls to 0.55 times at slow_cold and rises 1.24 times at slow_mos_fast_rc. It therefore reads Q well at the three specification corners and poorly at the crossings.

## Benches

Each bench drives the input from a source that follows the section's vcm pin, and loads each lowpass output with 3.2 kOhm to its own source at 0.28 VDD and 0.2 pF to vss. The decks use KLU with a 1 TOhm shunt on every node (the noise deck uses the default solver, because ngspice has no noise analysis with KLU), because each operating point of the section otherwise ends in source stepping.

| bench | what it prints | wall time at tt, schematic |
| --- | --- | --- |
| `benches/ac.sp` | f-3dB and Q at each of the eight codes, in_window | 40 s |
| `benches/op.sp` | idd_ma, vcm, the output common mode at code 3 | 7 s |
| `benches/thd.sp` | the nearest code, thd_nearest_dbc, and thd_dbc where that code is within 5% of 40 MHz | 83 s |
| `benches/noise.sp` | vn_nv at 1 MHz at each code | 66 s |
| `benches/psrr.sp` | psrr_db at 1 MHz at code 3 | 13 s |

The codes are stepped by `alter` on the three code sources inside one run, so a mismatch sample keeps its draw at every code. Q is read where the phase has moved 90 degrees from its value at 100 kHz, over the gain at 100 kHz. The thd bench drives 400 mVppd at 1 MHz, lets one period settle and takes the harmonics up to the ninth from the next period. Its floor from the time step is near -80 dBc, far below the -50 dBc row.

`tests/test_section_benches.py` runs all five decks with `signoff sim --schematic` on an ideal lowpass of known f0, Q, cubic distortion, input noise, supply feedthrough and current, and holds every figure against its closed form. It also checks the window at 4.8% and 5.2% from 40 MHz at both ends of the codes, the Q reading with the outputs swapped, and that a response with no -3 dB point in the sweep gives no figure.

## Results on the schematic

From `signoff sim signoff/biquad.toml ac op thd noise psrr --schematic -j 5`, which runs every row at its corners (20 min 38 s of wall time on five cores). The crossings are from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` with the lead at 1.915 µm and 3.43 µm, 2% shorter than now.

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| tuning_yield | 0.95 or more | | 1.00 (40 samples at 1.08 V) | 1.00 (40 samples at 1.08 V) |
| q, lowest to highest of the eight codes | 1.17 to 1.43 | 1.298 to 1.314 | 1.326 to 1.377 | 1.271 to 1.284 |
| supply_current (mA) | 3 or less | 1.985 | 1.836 | 2.143 |
| thd (dBc), code | -50 or less | -82.4, code 3 | -71.2, code 0 | -82.6, code 6 |
| noise (nV/rtHz), worst code | 40 or less | 29.1 | 35.4 | 24.3 |
| psrr (dB), worst of 20 samples | 40 or more (stretch) | 61.6 | | |

| corner | f-3dB, code 0 to code 7 (MHz) | Q |
| --- | --- | --- |
| tt | 48.84 to 32.32 | 1.298 to 1.314 |
| slow | 41.15 to 27.24 | 1.326 to 1.377 |
| fast | 57.87 to 38.28 | 1.271 to 1.284 |
| slow_cold | 40.19 to 26.68 | 1.310 to 1.326 |
| fast_hot_low | 54.54 to 36.41 | 1.316 to 1.385 |
| slow_mos_fast_rc | 57.77 to 38.06 | 1.393 to 1.479 |
| fast_mos_slow_rc | 41.35 to 27.50 | 1.210 to 1.236 |

Q misses the 1.43 limit at the crossing slow_mos_fast_rc, at the four highest codes, where the rppd and MIM are fast and the MOS slow and hot, so the lead is too short for the op-amps there. The row's corners are tt, slow and fast, so the miss is listed in the pending list under the q row. At the code that tunes that crossing (code 6 or 7) Q is 1.39 to 1.41.

The output common mode sits 24 mV below vcm at tt, 46 mV at slow and 18 mV at fast (op bench), the op-amps' CMFB error.
