# Simulation size and time of the section on its schematic

This is the record of the section's decks on its schematic, before the section was laid out, kept for the start values and the iteration counts that led to them. The section is now simulated on its extracted netlist (see the section document, section Extracted figures).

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

