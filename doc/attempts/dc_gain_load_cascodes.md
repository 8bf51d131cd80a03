# DC gain: NMOS cascodes on the first-stage loads

NMOS cascodes were placed between the first-stage loads and the first-stage outputs.

| figure (OA1, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| dc_gain_db | 45.6 to 50.1 | 40.6 to 42.4 | 50.1 to 52.3 |

The first-stage outputs sit at the second stage's gate voltage (0.39 V at slow), which leaves too little room for a load and a cascode. The cascode leaves saturation at slow, where the gain stays under 42.5 dB, and GBW fell to 552 MHz, so the change was not kept.
