# DC gain: longer first-stage loads

The first-stage NMOS loads were lengthened from 3/1.5 µm to 6/3 µm to raise their output resistance.

| figure (OA1, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| dc_gain_db | 45.1 to 46.0 | 41.5 to 42.5 | 46.3 to 47.2 |

The gain stayed under 50 dB at every corner. The larger gate capacitance of the loads sits on the CMFB node, which cut the common-mode phase margin to between 1.7° and 35.8°, so the change was not kept.
