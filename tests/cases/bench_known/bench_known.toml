# The primitives' and the bank's benches on ideal cells of known values
# The ideal cells ignore the corners, so only tt is run. tests/test_bench_arithmetic.py writes
# the cell variants under build/bench_known before each run.

kind = "analog"
kit = "ihp-sg13g2"
name = "bench_known"

[vars]
variant = "first"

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
schematic = "build/bench_known/{cell}_$variant.spice"

[[cell]]
name = "rppd_array"

[[cell]]
name = "cmim_array"

[[cell]]
name = "mirror"

[[cell]]
name = "bank"

[[cell]]
name = "decoder"

[[cell]]
name = "caparray_c1"

[[cell]]
name = "caparray_c2"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "rarray"
deck = "benches/rarray.sp"

[[bench]]
name = "carray"
deck = "benches/carray.sp"
as_printed = ["ratio_error_pct"]

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"

[[bench]]
name = "bank"
deck = "benches/bank.sp"

[[bench]]
name = "decoder"
deck = "benches/decoder.sp"

[[bench]]
name = "caparray"
deck = "benches/caparray.sp"

[[spec]]
name = "tap_error"
figure = "rarray.tap_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "c_a"
figure = "carray.c_a_ff"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "c_b"
figure = "carray.c_b_ff"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "c_ratio"
figure = "carray.ratio_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "m_ratio"
figure = "mirror.ratio_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "b_ladder"
figure = "bank.ladder_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "b_nearest"
figure = "bank.nearest_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "b_margin"
figure = "decoder.decode_margin_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "b_base"
figure = "bank.r_base_ohm"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "b_switch"
figure = "bank.r_switch_ohm"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "cap_unit"
figure = "caparray.unit_ff"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "cap_c1"
figure = "caparray.cap_c1_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "cap_c2"
figure = "caparray.cap_c2_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "cap_q"
figure = "caparray.cap_q_error_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "cap_c1_mismatch"
figure = "caparray.cap_c1_mismatch_pct"
max = 1e9
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"
