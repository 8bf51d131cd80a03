# DC gain: longer input pair, wider or longer second stage

The input pair was lengthened to 0.7 µm and 1 µm, and the second stage was made wider or longer, each on its own.

| figure (OA1, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| dc_gain_db, best of the variants | 45.3 | 41.1 | 46.9 |

The second stage drives about 1.6 kΩ of network per side, so its loaded gain stays near 5 whatever its size, and the first-stage loads set the rest. The gain stayed under 50 dB at every corner, and the fast phase margin fell to 51.8°, so none of the variants was kept.
