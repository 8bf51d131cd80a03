# Capacitor arrays: lead-out variants

The lead-out, the trunks and the tracks of caparray_c1 were changed one step at a time from the two-via drawing. Each step was drawn as a scratch copy in which every unit's pads and every row's tracks are nets of their own, and extracted with `signoff extract CONFIG probe` and a scratch configuration (C extraction). The scratch copies read within 0.2 fF of the cells themselves. Figures are the port capacitances of C1 in fF.

| step | top_p to bottom_p | top_n to bottom_n | top_p to vss | top_n to vss | bottom_p to vss | bottom_n to vss | bottom_p to bottom_n | top_p to top_n |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| two-via drawing | 31.37 | 32.64 | 58.60 | 61.29 | 79.34 | 81.42 | 27.55 | 7.67 |
| island 0.60 µm from the rim, two TopVia1 | 28.57 | 29.71 | 60.15 | 62.88 | 80.19 | 82.20 | 27.78 | 7.72 |
| one TopVia1, island at the foot of the strip | 27.76 | 29.91 | 56.94 | 60.71 | 79.51 | 81.48 | 27.59 | 7.32 |
| one TopVia1, trunks 0.20 µm wide | 27.02 | 29.14 | 56.49 | 60.36 | 79.15 | 81.15 | 27.59 | 7.32 |
| one TopVia1, trunks at 2.0 µm pitch | 26.06 | 28.14 | 57.07 | 60.84 | 79.91 | 81.96 | 27.59 | 7.32 |
| one TopVia1, each island on its own track | 27.56 | 27.93 | 57.39 | 58.04 | 79.73 | 81.12 | 27.28 | 6.83 |
| the same, trunks 0.20 µm wide | 26.82 | 27.16 | 56.93 | 57.69 | 79.37 | 80.79 | 27.28 | 6.83 |
| the same, tracks 0.20 µm wide (as drawn) | 26.27 | 26.60 | 53.77 | 54.47 | 76.93 | 78.76 | 25.81 | 6.71 |

The wider island gap made every column 0.3 µm wider, and the longer tracks added 1.6 fF from each top plate to vss, so it was not kept. The trunks at 2.0 µm pitch lengthened the bottom-plate tracks and added 0.4 to 0.5 fF from each bottom plate to vss. Raising the lead-outs added 0.4 fF from bottom_p to vss, which the narrower trunks and tracks took back. Only the last step lowers every pair that loads a summing node or a lead's inner node.
