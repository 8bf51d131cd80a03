# The section benches on an ideal second-order lowpass of known f0 and Q
# The ideal cell ignores the corners, so only tt is run. tests/test_section_benches.py
# writes the cell variants under build/section_known before each run.

kind = "analog"
kit = "ihp-sg13g2"
name = "section_known"

[vars]
model = "biquad"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[library]
layout = ""
schematic = "build/section_known/$model.spice"

[[cell]]
name = "biquad"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 -m wintab.measure.polefit"

[[spec]]
name = "f3db"
figure = "ac.f3db_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "q"
figure = "ac.q"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "f0"
figure = "ac.f0_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "q90"
figure = "ac.q90"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "in_window"
figure = "ac.in_window"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "thd_nearest"
figure = "thd.thd_nearest_dbc"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "out_vppd"
figure = "thd.out_vppd"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"

[[spec]]
name = "out_cm"
figure = "op.out_cm_mv"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal cell does not follow the corners"
