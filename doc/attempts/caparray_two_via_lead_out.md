# Capacitor arrays: two-via lead-out

The previous drawing of caparray_c1 and caparray_c2 led every unit's top plate out at the foot of the plate, through two TopVia1 on a TopMetal1 strip 2.10 µm wide to a Metal5 island of 0.70 × 1.46 µm. The n units' Metal4 pad ran 1.0 µm past the top of the island to reach top_n. The tracks were 0.30 µm wide, in the order top_p, vss, top_n, vss, bottom_p, bottom_n, vss from the foot of the row, and the two trunks of each side were 0.40 µm wide and 0.60 µm apart. Grid, placement, pitches and dummy ring were those of the drawing that replaced it.

## Results

The figures are from `signoff sim signoff/biquad.toml caparray --corner NAME --samples 0` on the extracted netlists.

| figure (%) | limit | tt | slow | fast | slow_cold | fast_hot_low | slow_mos_fast_rc | fast_mos_slow_rc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cap_c1_error_pct | 1 | 1.589 | 1.445 | 1.763 | 1.446 | 1.762 | 1.762 | 1.446 |
| cap_c2_error_pct | 1 | 1.514 | 1.377 | 1.680 | 1.378 | 1.679 | 1.679 | 1.378 |
| cap_q_error_pct | 0.5 | 0.041 | 0.038 | 0.046 | 0.038 | 0.046 | 0.046 | 0.038 |
| cap_c1_mismatch_pct | 0.5 | 0.061 | 0.056 | 0.067 | 0.056 | 0.067 | 0.067 | 0.056 |
| cap_c2_mismatch_pct | 0.5 | 0.070 | 0.064 | 0.077 | 0.064 | 0.077 | 0.077 | 0.064 |

Less Magic's double-counted fringe (0.567%, 0.516% and 0.630% at tt, slow and fast), the design's own share of cap_c1_error_pct was 1.021%, 0.929% and 1.133%, and of cap_c2_error_pct 0.947%, 0.861% and 1.050%. Both missed 1% at fast, so the lead-out was redrawn. An earlier drawing with a checkerboard placement read 1.535% and 1.556% at tt.

## Placement

| placement of C1 | top_p to top_n | top_p to vss | cap_c1_error_pct at tt | cap_q_error_pct at tt | oa1_pm at fast |
| --- | --- | --- | --- | --- | --- |
| checkerboard | 32.5 fF | 66.9 fF | 1.480% | 0.008% | 49.0° |
| clustered | 7.7 fF | 58.4 fF | 1.589% | 0.041% | 50.3° |

The capacitances are from `signoff extract signoff/biquad.toml caparray_c1`, the error figures from `signoff sim signoff/biquad.toml caparray --corner tt --samples 0` and oa1_pm from `signoff sim signoff/biquad.toml oa1_loop --corner fast --samples 0`.

## Plate capacitance

The table gives the wiring capacitance between the ports in fF, from `signoff extract signoff/biquad.toml caparray_c1 caparray_c2 caparray_miller_oa1 caparray_miller_oa2`, run before the Miller arrays moved into the op-amps. The first column of each array is the drawing that came before the two-via one, and the second the two-via drawing. The Miller arrays' 2 × 4 grid gave the clustering no like columns to swap.

| pair | C1 before | C1 two-via | C2 before | C2 two-via | Miller OA1 before | Miller OA1 two-via | Miller OA2 before | Miller OA2 two-via |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| top_p to vss | 157.2 | 58.4 | 110.2 | 38.0 | 20.3 | 10.6 | 20.4 | 10.6 |
| top_n to vss | 160.0 | 61.2 | 112.8 | 41.4 | 21.3 | 11.0 | 21.4 | 11.0 |
| top_p to top_n | 150.6 | 7.7 | 98.0 | 7.5 | 19.9 | 5.0 | 19.9 | 4.8 |
| bottom_p to vss | 168.9 | 79.3 | 116.6 | 52.2 | 27.1 | 15.6 | 27.3 | 15.7 |
| bottom_n to vss | 171.9 | 81.4 | 119.3 | 54.4 | 28.1 | 15.4 | 28.3 | 15.6 |
| bottom_p to bottom_n | 142.9 | 27.6 | 92.5 | 21.1 | 21.0 | 11.1 | 21.2 | 11.2 |
| top_p to bottom_p | 31.5 | 31.4 | 18.9 | 17.5 | 6.4 | 5.6 | 6.3 | 5.5 |
| top_n to bottom_n | 31.3 | 32.6 | 18.6 | 18.4 | 6.2 | 6.3 | 6.1 | 6.2 |
| top_p to bottom_n | 4.0 | 3.6 | 2.1 | 2.6 | 1.3 | 2.2 | 1.3 | 2.2 |
| top_n to bottom_p | 3.9 | 3.7 | 2.1 | 2.6 | 0.7 | 2.1 | 0.7 | 2.1 |

The differential bottom-plate capacitance Cb of the two-via drawing was 138 fF (p) and 140 fF (n) in C1 and 97 fF and 99 fF in C2, which lengthened the leads' time constants by 6.8% and 8.2%. `PLATE_CAPACITANCE` in `wintab.design.filter` holds the worse sides, 140 fF and 99 fF.
