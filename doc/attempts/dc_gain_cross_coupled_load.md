# DC gain: cross-coupled load on the first stage

A cross-coupled NMOS pair was added on the first-stage outputs to cancel part of their output conductance.

| figure (OA1, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| dc_gain_db | 57.9 | 51.9 | 56.6 |

The gain target is met, but the pair's gm cancels 70 to 80% of the output conductance. At 15% more width it reaches 100% and the first stage latches, so mismatch alone could latch it, and the change was not kept.
