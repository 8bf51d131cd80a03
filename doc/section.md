# Section

The section is a fully differential active-RC Thomas biquad. OA1 is the lossy integrator: it sums the input through R1, its own output through Rq and the crossed lowpass output through R3 on its summing node, and integrates on C1. Its output is the bandpass pair. OA2 integrates the bandpass pair through R2 on C2, and its output is the lowpass pair. Every resistor is one copy of the bank, and one decoder drives the eight banks' switch gates, so the tuning code moves all eight together and leaves Q and the DC gain alone. `wintab.blocks.biquad` writes the netlist and draws the layout from the cells.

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

## Layout

`Biquad.draw` places the cells and draws the section's own wiring, rails and pins. The section is mirrored about a horizontal axis between the positive half (above) and the negative half (below). The axis runs midway between OA1's two input tracks, and OA2's input tracks lie on it as well. From the left, the columns are the decoder and the bias, the six banks of OA1 (R1, RQ and R3 of each half, R3 nearest the axis, the negative ones mirrored), OA1, C1, OA2 with R2p above and R2n below it, and C2. Both arrays are turned by 90 degrees, so that their p plates face the upper edge and their n plates the lower one, and each array's two leads stand beside its outer corners where the bottom plates come out. The decoder and the bias stand at the input end, away from every summing node, with the code pins beside the decoder. The signal pins are on Metal3 at the left edge (inp, inn, b0 to b2, vcm) and the right edge (bpp, bpn, lpp, lpn). vss and vdd run as 1.6 µm Metal3 rails along the top and the bottom, vss outside, joined by Metal4 straps at both ends.

![The section's floor plan](section_floorplan.png)

The picture is drawn from the GDS by `make floorplan` (`python3 -m wintab.views.picture build/gds/biquad.gds doc/section_floorplan.png --require-instances`), which also prints the areas below.

| cell | count | area each (µm2) | area (µm2) |
| --- | --- | --- | --- |
| bank | 8 | 760.6 | 6,085.0 |
| decoder | 1 | 395.7 | 395.7 |
| bias | 1 | 2,396.3 | 2,396.3 |
| opamp_oa1 | 1 | 4,405.8 | 4,405.8 |
| opamp_oa2 | 1 | 4,475.3 | 4,475.3 |
| caparray_c1 | 1 | 7,198.7 | 7,198.7 |
| caparray_c2 | 1 | 4,825.9 | 4,825.9 |
| lead_rl1, lead_rl2 | 2 each | 7.6, 11.0 | 37.3 |
| cells in all | | | 29,820.0 |
| section, 359.39 by 151.22 µm | | | 54,347.0 |

The area row (at most 60,000 µm2) is met, and the budget of 42,000 µm2 is not. The arrays set the core's height at 128.2 µm (C1 turned is 125.7 µm tall, and R2p and R2n stand 64.1 µm from the axis), while OA1 and OA2 are only 72.9 and 67.9 µm tall, and the decoder and bias column holds 2,792 µm2 of cells in 7,480 µm2. The cells fill 55% of the bounding box. A lower array (more columns and fewer rows) or the bias and decoder beside the op-amps would close most of the 12,347 µm2.

### Wiring

Every pin of a cell is brought out by `wintab.assembly`: either straight out of its cell on its own metal to the cell's side and up one via, or by a via stack in place where the layers above are free (the banks' sums and code lines, the decoder's well ring). A short jog then reaches a node of a 0.6 µm grid on Metal2 to Metal5, and `wintab.maze` joins each net's nodes with 0.2 µm wires and 0.38 µm pads, keeping every node that a pad would bring within 0.24 µm of foreign metal closed. An op-amp input track is brought out on both sides of the op-amp, so a summing node runs along its own track through the op-amp to its array. The nets are routed in this order: the four summing nodes, the bottom-plate nets, the outputs, the bias lines and vcm, the code lines, the code and input pins, and the supplies. Drawing the section takes about 40 s, most of it in the router, and `make views` takes about 45 s in all.

The section passes the kit's DRC deck, LVS against its schematic (every cell flattened), RC extraction and the LEF check (`signoff run signoff/biquad.toml --only drc,lvs,pex,lef`). The cells' own GDS files are unchanged by the section, which copies them.

### Summing nodes

The summing nodes' extracted capacitance, cells included, from `python3 -m wintab.measure.netcap build/signoff/biquad/netlists/biquad.spice --nets s1p s1n s2p s2n` after that run (the sign-off's bench `sum_caps` prints the same). The MIM top plates (2,054.7 fF on s1p and s1n, 1,214.1 fF on s2p and s2n at the kit's typical model) are not counted.

| node | to vss | to vdd | to the banks' taps | inside its op-amp (tail, xa, xb) | to the code lines | to its own and the other bottom plate | to the other summing node | other nets over 1 fF | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| s1p | 83.0 | 0.6 | 104.6 | 40.7 | 20.8 | 26.3 and 3.6 | 10.6 | bpp 1.8 | 294.8 |
| s1n | 83.0 | 0.6 | 104.6 | 42.0 | 15.4 | 26.6 and 3.3 | 10.6 | ibo2 1.3, bpp 1.2 | 292.9 |
| s2p | 52.4 | 1.6 | 34.9 | 69.8 | 4.3 | 14.7 and 2.6 | 9.5 | bpp 1.3 | 196.7 |
| s2n | 54.7 | 1.2 | 35.0 | 67.0 | 2.0 | 15.0 and 2.3 | 9.5 | ibo2 1.3, lpp 1.1 | 197.3 |

All figures are in fF. The two halves differ by 2.0 fF on s1 and 0.6 fF on s2. Most of each total lies inside the cells: the taps are the switches' drains under each bank's sum plate, and the op-amp's share is its input pair. The code lines are driven to a rail, so their share is capacitance to AC ground. The only couplings to a moving net over 1 fF are 1.1 to 1.8 fF to the outputs, against 2 pF and 1.2 pF of integrating capacitance.

The supply branches from the rails to each cell are 0.2 µm wires, and their drop has not been measured. The section's benches see it, because the extracted netlist holds the wiring's resistance.

## Phase lead

Each integrator's excess phase from the op-amp's finite gain-bandwidth raises Q. A resistor in series with each integrating capacitor adds a zero that cancels it. Both leads have the same time constant. The pole Q still spreads over the corners, because the op-amps' excess phase does, so the leads are set for equal margins to both limits of the q row over tt, slow, fast and the four crossings.

The leads are set in two steps by `wintab.design.filter`. `centred_by_slope` takes the least and the greatest pole Q measured on the schematic at every corner with two pairs of leads (the module's tables `SCHEMATIC_POLE_Q` and `EARLIER_POLE_Q`) and interpolates in the lead's time constant to the lead that balances the two margins. `plate_sized` then shortens each lead by C / (C + Cb), where Cb is the bottom-plate wiring capacitance of the extracted array on the lead's inner node (134.0 fF for C1 and 95.3 fF for C2, see the capacitor array document, section In the section).

Both tables were measured with the mended op-amps and the one-via arrays (`signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` at all seven corners, with `build/spice/biquad.spice` written for each pair of leads).

| leads (µm) | least pole Q | greatest pole Q | margin to 1.17 | margin to 1.43 |
| --- | --- | --- | --- | --- |
| 1.90 and 3.41 | 1.1865, fast_mos_slow_rc | 1.3444, slow_mos_fast_rc | 0.017 | 0.086 |
| 1.70 and 3.03 (`EARLIER_POLE_Q`) | 1.2174, fast_mos_slow_rc | 1.3821, slow_mos_fast_rc | 0.047 | 0.048 |
| 1.58 and 2.82, drawn (`SCHEMATIC_POLE_Q`) | 1.2360, fast_mos_slow_rc | 1.4046, slow_mos_fast_rc | 0.066 | 0.025 |

The two upper tables centre the leads at 1.70 and 3.06 µm on the schematic, and the plate capacitance shortens them to the drawn 1.58 and 2.82 µm. On the schematic, which holds no plate capacitance, the drawn leads therefore read the pole Q about 0.02 higher than the centred ones. The extracted section reads it 0.10 to 0.17 lower than the schematic (see Extracted figures), so both tables must be measured again on the extracted section. Each table keeps the digest of the section's netlist it was measured on, every subcell and both leads included (`python -m wintab.design.filter --digest 1.58 2.82`), and `tests/test_filter.py` fails when a table's digest differs from the generator's. You must measure a table again whenever an op-amp, a bank, an array, the bias, the decoder or a lead changes.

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

The thd bench's figures near -80 dBc are upper bounds on the section's distortion, set by the bench, and not the distortion itself. The bench linearizes the output from 1 µs to 2 µs at 0.5 ns, 2001 points that hold both ends of its one period, and takes each harmonic's sine and cosine sums as means over all of them. The last point repeats the phase of the first, so it adds the output's value at that instant, over 2001, to the cosine sum of every harmonic: the fundamental's phase lag and any output offset leak into each harmonic, and set a floor under the readings. A sine of 0.2 V without distortion, lagging 3 degrees with 2 mV of offset, reads -78.4 dBc through these sums (the bench's sums written out in numpy, a hand calculation). Each reading is the section's own harmonics with this leak added to them. A reading near the floor, as the rows' figures from -76.8 to -82.7 dBc are, says only that the distortion is no higher. A reading far above it, as at fast_hot_low and at the common-mode study's lowest outputs, is mostly the section's own distortion, which the leak moves only a little, either way. The bench is left as it is.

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

## Extracted figures

The section's benches now run on its RC-extracted netlist. The table gives f-3dB and the pole Q at every code on the extracted section (`signoff sim signoff/biquad.toml ac op thd noise --corner NAME --samples 0`) beside the schematic (`signoff sim signoff/biquad.toml ac --schematic --corner NAME`).

| corner | code | f-3dB, schematic (MHz) | f-3dB, extracted (MHz) | change | pole Q, schematic | pole Q, extracted | change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 50.13 | 44.94 | -10.4% | 1.305 | 1.159 | -11.2% |
| tt | 1 | 46.95 | 42.26 | -10.0% | 1.301 | 1.163 | -10.6% |
| tt | 2 | 44.18 | 39.89 | -9.7% | 1.298 | 1.168 | -10.0% |
| tt | 3 | 41.72 | 37.81 | -9.4% | 1.297 | 1.173 | -9.5% |
| tt | 4 | 39.53 | 35.93 | -9.1% | 1.296 | 1.178 | -9.1% |
| tt | 5 | 37.56 | 34.25 | -8.8% | 1.296 | 1.183 | -8.7% |
| tt | 6 | 35.25 | 32.24 | -8.5% | 1.297 | 1.189 | -8.3% |
| tt | 7 | 33.20 | 30.47 | -8.2% | 1.298 | 1.195 | -7.9% |
| slow | 0 | 40.38 | 36.75 | -9.0% | 1.335 | 1.209 | -9.5% |
| slow | 1 | 37.84 | 34.54 | -8.7% | 1.327 | 1.209 | -8.9% |
| slow | 2 | 35.60 | 32.59 | -8.5% | 1.321 | 1.210 | -8.4% |
| slow | 3 | 33.62 | 30.86 | -8.2% | 1.317 | 1.212 | -8.0% |
| slow | 4 | 31.86 | 29.32 | -8.0% | 1.314 | 1.214 | -7.6% |
| slow | 5 | 30.28 | 27.93 | -7.8% | 1.311 | 1.216 | -7.3% |
| slow | 6 | 28.41 | 26.28 | -7.5% | 1.309 | 1.219 | -6.9% |
| slow | 7 | 26.75 | 24.82 | -7.2% | 1.307 | 1.222 | -6.6% |
| fast | 0 | 61.92 | 54.65 | -11.7% | 1.281 | 1.116 | -12.8% |
| fast | 1 | 57.98 | 51.42 | -11.3% | 1.279 | 1.124 | -12.1% |
| fast | 2 | 54.54 | 48.56 | -11.0% | 1.278 | 1.131 | -11.5% |
| fast | 3 | 51.50 | 46.04 | -10.6% | 1.279 | 1.138 | -11.0% |
| fast | 4 | 48.79 | 43.78 | -10.3% | 1.280 | 1.145 | -10.5% |
| fast | 5 | 46.37 | 41.75 | -10.0% | 1.282 | 1.152 | -10.1% |
| fast | 6 | 43.50 | 39.33 | -9.6% | 1.284 | 1.160 | -9.6% |
| fast | 7 | 40.97 | 37.20 | -9.2% | 1.287 | 1.168 | -9.2% |

Extraction lowers f-3dB by 7 to 12% and the pole Q by 7 to 13%, most at code 0 and at fast, where f-3dB is highest. Both moves are far past 2% and 3%, and the section Extraction's shift below tells which parts cause them. On the same runs:

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| q (pole Q), lowest to highest of the eight codes | 1.17 to 1.43 | 1.159 to 1.195, missed | 1.209 to 1.222 | 1.116 to 1.168, missed |
| supply_current (mA) | 3 or less | 2.061 | 1.922 | 2.220 |
| thd (dBc), tuned code, an upper bound near -80 (see Benches) | -50 or less | -81.7, code 2 | no tuned code, missed (code 0 is 8.1% from 40 MHz, thd_nearest_dbc -72.3) | -82.1, code 6 |
| noise (nV/rtHz), worst code | 40 or less | 29.9 | 36.8 | 24.7 |
| loop_out_cm (mV), code 3 | -90 to 60 | 0.7 | -9.7 | 1.9 |

The tuning row misses at slow, where code 0 reaches only 36.75 MHz, 8.1% under 40 MHz, so none of the 40 samples at 1.08 V has a code in the window. The extracted section misses at two of the four crossings as well (`signoff sim signoff/biquad.toml ac --corner slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --samples 0`, one extraction of the mirrored drawing):

| crossing | f-3dB, code 0 to code 7 (MHz) | pole Q, lowest to highest of the eight codes | against the rows |
| --- | --- | --- | --- |
| slow_cold | 37.07 to 25.17 | 1.192 to 1.221 | no code in the window: code 0 is 7.3% under 40 MHz, so the thd bench has no tuned code there either |
| fast_hot_low | 50.02 to 34.18 | 1.171 to 1.178 | pole Q 0.0007 above the limit |
| slow_mos_fast_rc | 52.90 to 35.52 | 1.236 to 1.240 | met |
| fast_mos_slow_rc | 38.01 to 25.98 | 1.108 to 1.162 | pole Q under 1.17 at every code; code 0 is 4.99% under 40 MHz, just inside the window's edge |

slow_cold misses the tuning row, and with it the thd row, and fast_mos_slow_rc misses the q row with its f-3dB at the edge of the window. Both have the cause found for tt, slow and fast in the section Extraction's shift: the signal wiring's resistance lowers f-3dB and the pole Q.

### Simulation size

The extracted section has 6,613 circuit equations, against 2,316 on its schematic. The ac deck at slow took 324 Newton iterations for its eight operating points, 54.4 s of analysis and 57.6 s of wall time with other runs on the machine, against 315 iterations and 2.8 s on the schematic (ngspice's `rusage equations totiter time`, added before `.endc` to a copy of the deck that `signoff sim signoff/biquad.toml ac op thd noise --corner slow --samples 0 --out DIR` wrote, run with `ngspice -b` in `DIR/spec/ac/slow` and `SPICE_USERINIT_DIR=DIR/spice`). Each mismatch sample of the tuning row costs the same run, so the row's 80 samples now take about 77 processor minutes. `bash .ci/run` on a clean clone with an empty HOME, with the section extracted, took 2,268 s of wall time and 155 processor minutes on the machine's eight cores with nothing else running, of which the section's spec check took 1,924 s and its faults 57 s. `signoff run signoff/biquad.toml -j 2` was started on the machine while another run shared it and was stopped after 94 minutes, 68 decks into its spec check, so its wall time was not measured. From the processor time it would need about 80 minutes on two cores, past the hour that CI is given, and the next work item must bring it down. With the schematic's start the eight operating points still converge in about 40 iterations each. The record of the schematic's iteration counts and times is the earlier document Simulation size and time of the section on its schematic.

## Extraction's shift

This study was run on the first drawing, in which R2p stood above OA2 at 26.8 µm from the axis instead of mirroring R2n, and whose figures (the extracted row of each table) differ from those of Extracted figures by up to 0.016 in the pole Q and 0.5% in f-3dB. Moving R2p rerouted the nets that reach it (s2p, bpp, the code lines and vss), and the router may have moved others with them, so the shares are those of the first drawing.

Against its schematic, the extracted section reads f-3dB 7.6 to 12.5% lower and the pole Q 0.11 to 0.18 lower at tt, slow and fast. Nearly all of it comes from the resistance of the section's own wiring on the signal nets, the outputs (bpp, bpn, lpp, lpn), the summing nodes (s1p to s2n) and the bottom plates (l1p to l2n). The router draws these nets as 0.2 µm tracks with single vias on Metal2 to Metal5 (`wintab.maze`). The cells' own extraction lowers f-3dB by 1.3 to 1.8% and raises the pole Q by up to 0.021.

The figures come from `signoff sim signoff/biquad.toml ac --corner NAME --samples 0 --out DIR`, with `--schematic` for the schematic. Each swap is a copy of the deck that the run wrote (`DIR/spec/ac/NAME/run.sp`) whose `cells.spice` is rewritten by `python3 studies/extraction/swap.py MODE DIR/spec/ac/NAME/cells.spice COPY/cells.spice ...`. You run the copy with `ngspice -b run.sp` in its folder with `SPICE_USERINIT_DIR=DIR/spice`, and fit it with `python3 -m wintab.measure.polefit --dir COPY`. The cells' extracted netlists are the ones that `signoff run signoff/biquad.toml --only drc,lvs,pex` leaves in `build/signoff/biquad/netlists/`.

| swap | deck | change (`swap.py` arguments) |
| --- | --- | --- |
| a | schematic | `cells --from build/signoff/biquad/netlists --cells opamp_oa1 opamp_oa2` |
| b | schematic | `cells --from build/signoff/biquad/netlists --cells bank` |
| c | schematic | `cells --from build/signoff/biquad/netlists --cells caparray_c1 caparray_c2` |
| g | schematic | `cells --from build/signoff/biquad/netlists --cells opamp_oa1 opamp_oa2 bank caparray_c1 caparray_c2 bias decoder` |
| d | extracted | `strip --nets s1p s1n s2p s2n`, every capacitor on a piece of the summing nodes removed (959 fF) |
| e | extracted | `strip --nets l1p l1n l2p l2n`, every capacitor on a piece of the bottom plates removed (466 fF) |
| f1 | extracted | `short --nets bpp bpn lpp lpn`, the pieces of each net joined and its wire resistors dropped |
| f2 | extracted | `short --nets s1p s1n s2p s2n` |
| f3 | extracted | `short --nets l1p l1n l2p l2n` |
| f4 | extracted | `short` on the outputs and the summing nodes |
| f5 | extracted | `short` on the outputs, the summing nodes and the bottom plates |
| m | extracted | `noleads`, the four lead resistors shorted |
| k1 | schematic | `cells --from studies/extraction/lumped --cells biquad --set wire_tops=0 wire_gate=0 wire_drive=0 wire_plates=0 wire_pins=0` |
| k2 | schematic | `cells --from studies/extraction/lumped --cells biquad --set wire_heads=0 wire_switch=0 wire_gate=0 wire_pins=0` |
| k3 | schematic | `cells --from studies/extraction/lumped --cells biquad` |

A swap into the schematic explains (swap - schematic) / (extracted - schematic) of the shift, and a swap out of the extracted section explains (swap - extracted) / (schematic - extracted). A negative share works against the shift. The pole Q columns give the least and the greatest of the eight codes, which are not the same codes on both netlists.

| tt | f-3dB code 0 (MHz) | f-3dB code 7 (MHz) | least pole Q | greatest pole Q | share of f-3dB shift, code 0 and 7 (%) | share of pole-Q shift, least and greatest (%) |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 50.13 | 33.20 | 1.296 | 1.305 | | |
| extracted | 44.57 | 30.32 | 1.143 | 1.184 | | |
| a, extracted op-amps | 50.13 | 33.20 | 1.310 | 1.327 | 0, 0 | -9, -18 |
| b, extracted banks | 49.87 | 32.99 | 1.297 | 1.307 | 5, 7 | 0, -1 |
| c, extracted arrays | 49.65 | 32.82 | 1.282 | 1.287 | 9, 13 | 9, 15 |
| g, every cell extracted | 49.42 | 32.63 | 1.301 | 1.317 | 13, 20 | -3, -9 |
| d, no capacitance on s | 44.87 | 30.65 | 1.139 | 1.184 | 5, 11 | -3, 0 |
| e, no capacitance on l | 45.19 | 30.77 | 1.168 | 1.202 | 11, 15 | 17, 15 |
| f1, outputs' wiring shorted | 46.97 | 31.29 | 1.212 | 1.229 | 43, 34 | 45, 37 |
| f2, summing nodes' wiring shorted | 46.49 | 31.31 | 1.180 | 1.212 | 35, 34 | 24, 23 |
| f3, bottom plates' wiring shorted | 45.23 | 30.70 | 1.198 | 1.224 | 12, 13 | 36, 33 |
| f4, f1 and f2 | 49.06 | 32.33 | 1.257 | 1.262 | 81, 70 | 74, 65 |
| f5, f1, f2 and f3 | 49.78 | 32.74 | 1.311 | 1.334 | 94, 84 | 110, 124 |
| m, leads shorted | 46.96 | 31.77 | 1.386 | 1.439 | 43, 50 | 158, 210 |
| k1, lumped wiring on the bank paths | 46.54 | 31.61 | 1.279 | 1.284 | 65, 55 | 11, 18 |
| k2, lumped wiring in series with C1 and C2 | 47.07 | 31.52 | 1.074 | 1.134 | 55, 58 | 145, 141 |
| k3, all lumped wiring | 43.75 | 30.06 | 1.072 | 1.131 | 115, 109 | 146, 143 |

The leading swaps hold at slow and fast.

| slow | f-3dB code 0 (MHz) | f-3dB code 7 (MHz) | least pole Q | greatest pole Q | share of f-3dB shift, code 0 and 7 (%) | share of pole-Q shift, least and greatest (%) |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 40.38 | 26.75 | 1.307 | 1.335 | | |
| extracted | 36.49 | 24.71 | 1.193 | 1.211 | | |
| a | 40.38 | 26.76 | 1.322 | 1.362 | 0, -1 | -13, -22 |
| c | 40.07 | 26.49 | 1.298 | 1.321 | 8, 13 | 8, 12 |
| g | 39.86 | 26.33 | 1.316 | 1.356 | 13, 21 | -7, -16 |
| f3 | 36.93 | 24.98 | 1.244 | 1.248 | 11, 13 | 44, 30 |
| f4 | 39.59 | 26.09 | 1.282 | 1.305 | 80, 68 | 77, 76 |
| f5 | 40.06 | 26.38 | 1.326 | 1.375 | 92, 82 | 116, 132 |
| m | 38.19 | 25.80 | 1.415 | 1.504 | 44, 53 | 194, 236 |
| k1 | 37.77 | 25.60 | 1.293 | 1.309 | 67, 56 | 13, 21 |
| k3 | 35.86 | 24.51 | 1.112 | 1.154 | 116, 110 | 171, 146 |

| fast | f-3dB code 0 (MHz) | f-3dB code 7 (MHz) | least pole Q | greatest pole Q | share of f-3dB shift, code 0 and 7 (%) | share of pole-Q shift, least and greatest (%) |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 61.92 | 40.97 | 1.278 | 1.287 | | |
| extracted | 54.18 | 37.01 | 1.102 | 1.158 | | |
| a | 61.94 | 40.99 | 1.294 | 1.300 | 0, 0 | -9, -10 |
| c | 61.21 | 40.44 | 1.259 | 1.273 | 9, 13 | 11, 11 |
| g | 60.99 | 40.23 | 1.282 | 1.287 | 12, 19 | -2, 0 |
| f3 | 55.15 | 37.55 | 1.159 | 1.201 | 12, 14 | 33, 33 |
| f4 | 60.47 | 39.82 | 1.221 | 1.242 | 81, 71 | 68, 65 |
| f5 | 61.52 | 40.40 | 1.294 | 1.302 | 95, 86 | 109, 112 |
| m | 57.38 | 38.87 | 1.354 | 1.381 | 41, 47 | 143, 173 |
| k1 | 57.03 | 38.82 | 1.259 | 1.273 | 63, 54 | 11, 11 |
| k3 | 53.12 | 36.68 | 1.038 | 1.108 | 114, 108 | 136, 138 |

With the wire resistance of the twelve signal nets shorted (f5), the extracted section gives back 92 to 95% of the f-3dB shift at code 0 and 82 to 86% at code 7, and its pole Q ends up 0.015 to 0.040 above the schematic. The remainder of f-3dB is the cells (g), mostly the arrays (c), which lower it by 0.8 to 1.3%, and the banks' own straps (b). The extracted op-amps raise the pole Q by 0.013 to 0.027 and leave f-3dB within 0.1% (a). The capacitance of the wiring matters little. Without that on the summing nodes (d) the pole Q moves by 0.004 at most, and most of the bottom plates' share (e) is the arrays' plate capacitance, which the drawn leads already allow for (see Phase lead).

### Where the resistance is

`python3 studies/extraction/paths.py build/signoff/biquad/netlists/biquad.spice` reduces each net's wire resistors between the pins that matter. A summing node is given as a tee from the code-0 switch of each bank to the input pair's gates and the array's top plates. A lead's wire to the bottom plates is the series resistance of a current that the unit plates share equally. The figures include each cell's own wiring to its pins.

| path | p side (Ω) | n side (Ω) |
| --- | --- | --- |
| OA1's output stage to the RQ head | 93.7 | 69.0 |
| OA1's output stage to the R2 head | 135.3 | 118.9 |
| OA1's output stage to RL1 | 144.6 | 119.9 |
| OA2's output stage to the R3 head (lpp to R3n, lpn to R3p) | 146.4 | 179.4 |
| OA2's output stage to RL2 | 135.8 | 129.3 |
| input pin to the R1 head | 44.1 | 44.1 |
| s1 tee, R1, RQ and R3 switch arms | 75.1, 66.4, 57.2 | 75.0, 66.4, 57.0 |
| s1 tee, gate arm and top-plate arm | 7.0, 92.2 | 5.9, 93.4 |
| s2 tee, R2 switch arm | 70.4 | 10.9 |
| s2 tee, gate arm and top-plate arm | 6.8, 95.0 | 70.6, 67.3 |
| RL1 to C1's bottom plates | 70.0 | 70.6 |
| RL2 to C2's bottom plates | 69.3 | 69.9 |

The wiring acts in two ways. On each bank's path, the head wire and the switch arm add 119 Ω (R1) to 237 Ω (R3p) in series with the bank, 4.7 to 9.4% of R_0 at tt (see the bank document, section Results), and that lowers f0. In series with each array, the wire to the lead, the wire from the lead to the bottom plates and the top-plate arm add 266 to 307 Ω to the lead, and that lowers the pole Q. `studies/extraction/lumped/biquad.spice` puts these figures into the schematic as lumped resistors, one `.param` for each group. With all of them (k3) it overstates the shift, by 8 to 16% in f-3dB and 36 to 71% in the pole Q, because it lumps distributed wires and holds neither the wiring capacitance nor the extracted cells. Its split is therefore an estimate. The bank paths alone (k1) give 63 to 67% of the f-3dB shift at code 0 and 11 to 21% of the pole-Q shift, and the wiring in series with the arrays (k2, run at tt only) gives more than the whole pole-Q shift.

### What must be mended

No cell needs mending for this shift. The two kinds of wiring differ in what the next centring of the leads and the bank's unit width can absorb.

- The pole Q can be re-centred by the leads. The shorted leads (m) raise the pole Q 0.22 to 0.29 above the extracted section, more than the 0.11 to 0.18 that it lost, so a shorter lead takes the lead-side wiring and the op-amps' extracted excess phase together. Interpolated linearly in the lead's resistance between the drawn and the shorted leads, the pole Q of the schematic comes back with 30 to 60% of the leads' resistance. RL1 is 1.58 µm long and the kit's shortest salicide block is 0.5 µm (Rppd.e), so a wider lead may be needed. Note that the metal part of the lead does not follow rppd over the corners.
- f-3dB cannot be re-centred by the bank's unit width alone. The bank-path wiring is a fixed resistance that does not scale with the string, so it takes more from code 0 than from code 7. The tuning span, f-3dB at code 0 over code 7, falls from 1.510 to 1.470 at tt, from 1.510 to 1.477 at slow and from 1.511 to 1.464 at fast (1.32 V), a loss of 2.2 to 3.1%, and the lumped bank paths alone (k1) read 1.469 to 1.475. Shorting the leads (m) leaves it at 1.478 at tt. A unit width scales every code and gives none of it back, while the ladder leaves 2.79% and 3.04% at the two ends against 2% each (see the bank document, section Ladder), 1.8% of span in all. The bank-path wiring must therefore be cut, by wider or doubled tracks, more vias and banks nearer the op-amps' outputs, or taken out of the banks' base segments. The paths differ from bank to bank by up to 118 Ω, while the eight banks are one cell, so a shorter base alone would leave those differences.

The two sides are not routed alike. On s2n the input pair's gates hang 70.6 Ω off the path from the R2 switch to the top plates, against 6.8 Ω on s2p, and the outputs' wires to the heads and leads differ by 6 to 33 Ω between the sides. Every lead and bank is drawn alike on both sides, so the mended routing should be symmetric too.

## Results on the schematic

The figures are from the section with the ten-segment banks, the shared decoder, the mended op-amps, the compact bias, the one-via arrays and the leads of 1.58 µm and 2.82 µm. The rows at tt, slow and fast are from `signoff run signoff/biquad.toml -j 5` (6 min 41 s of wall time and 27 min of processor time on the machine's eight cores), which read 1 in every one of the 40 samples at slow and at fast at 1.08 V. The crossings are from `signoff sim signoff/biquad.toml ac op thd noise --schematic --corner NAME --samples 0`.

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| tuning_yield | 0.95 or more | | 1.00 (40 samples at 1.08 V) | 1.00 (40 samples at 1.08 V) |
| q (pole Q), lowest to highest of the eight codes | 1.17 to 1.43 | 1.296 to 1.305 | 1.307 to 1.335 | 1.278 to 1.287 |
| supply_current (mA) | 3 or less | 2.175 | 2.026 | 2.350 |
| thd (dBc), an upper bound near -80 (see Benches) | -50 or less | -82.2 | -76.8 | -82.7 |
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

| corner | supply current (mA) | output common mode against vcm (mV) | thd (dBc), tuned code, an upper bound near -80 (see Benches) | noise (nV/rtHz), worst code |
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

The lower limit was checked against distortion. `studies/outcm/thd_cm.sp` is the section with the op-amps' CMFB reference on its own node, offset from vcm in steps of 25 mV, and it reads THD at 1 MHz and 400 mVppd as the thd bench does, with the same floor (see Benches), at code 3 (`signoff sim studies/outcm/outcm.toml thd_cm --schematic --corner NAME`).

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

The row is met at every corner and crossing. It is lowest at fast_hot_low, although each op-amp in its own network holds it within 7.3 mV there with ideal references. There the bias cell gives the first stages 36.3 µA a reference (1.46 times tt) and the output stages 22.0 µA. The first-stage loads then need 0.40 V of saturation voltage with their gates at 0.62 V, but their drains sit at the drivers' gates (0.28 V), so a load carries 0.84 times its drawn ratio to the CMFB diode, against 0.96 at tt. The CMFB pair makes up the difference by steering 80 µA and 63 µA instead of 47 µA and 50 µA, and the outputs settle 45 mV low (`signoff sim studies/outcm/outcm.toml section_op --schematic --corner NAME`). The op-amps were left as they are. With the offset removed THD at fast_hot_low would improve only from -65.2 to -68.4 dBc at code 3, and what remains against slow comes from the op-amps' DC gain of 34 dB there. The thd bench at that crossing (`signoff sim signoff/biquad.toml thd --schematic --corner fast_hot_low`) tunes to code 6, 2.8% from 40 MHz, and reads thd_dbc and thd_nearest_dbc of -66.0 dBc, far enough above the bench's floor to be mostly the section's own distortion (see Benches).

## Faults

Both faults now run on the extracted section, and neither is caught there yet. Each one's row already misses without it: q at tt and fast (least pole Q 1.159 and 1.116), and thd at slow, where no code tunes the corner. The quarter-width op-amps are also shorter, and with them the router finds no path for ibo2 from OA2's ibo pin (at 234.3, 56.1 µm on Metal4), so that fault's build fails in `signoff run`, which counts as no catch. The section's drawing must route any op-amp of the sizes its fields allow before the fault can be judged. Both stay in the pending list until the next work item brings the extracted section back inside those rows. The table gives what each did on the schematic.

| fault | patch | must fail | on the schematic |
| --- | --- | --- | --- |
| opamp_quarter_width | `tests/faults/opamp_quarter_width.patch` | spec:q | not caught: with the mended op-amps and the leads of 1.58 and 2.82 µm the pole Q reads 1.300 to 1.310 at tt, 1.306 to 1.332 at slow and 1.283 to 1.290 at fast, inside the row and close to the nominal 1.296 to 1.305, 1.307 to 1.335 and 1.278 to 1.287 |
| switch_eighth_width | `tests/faults/switch_eighth_width.patch` | spec:thd | caught in the sign-off run with the present cells; the figures that follow are from the former banks and leads. It is caught because no code tunes the corner: code 0 reaches only 37.77 MHz at tt and 28.09 MHz at slow, so the thd bench prints no thd_dbc there and the row fails; thd_nearest_dbc reads -81.5 dBc at tt and -70.3 dBc at slow, and fast still tunes at code 3 with -82.7 dBc, the bench's readings, upper bounds near -80 dBc (see Benches) |

The switch fault is not caught through distortion. Its switches sit at the summing nodes, where the signal is the op-amps' error voltage, so even at an eighth of the width they add little distortion. On the schematic it was caught because the larger switch resistance pulls every code below the tuning window at tt and slow, and a corner without a tuned code has no thd_dbc.

The figures are from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0` (and `ac thd` for the switch fault) on a copy of the project with the patch applied and the views rebuilt.
