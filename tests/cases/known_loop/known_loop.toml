# The op-amp loop benches' control blocks on an ideal loop of known gain
# tests/test_loop_gain.py writes the cells and decks under build/known_loop before each run.

include = "signoff/biquad.limits.toml"
name = "known_loop"

[library]
layout = ""
schematic = "build/known_loop/{cell}.spice"

[[cell]]
name = "opamp_oa1"

[[cell]]
name = "opamp_oa1_cmb"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[bench]]
name = "oa1_loop"
deck = "build/known_loop/oa1_loop.sp"

[[bench]]
name = "oa2_loop"
deck = "build/known_loop/oa2_loop.sp"

[[bench]]
name = "oa1_cmloop"
deck = "build/known_loop/oa1_cmloop.sp"

[[bench]]
name = "oa2_cmloop"
deck = "build/known_loop/oa2_cmloop.sp"

# Figures to read back; the bounds only keep every figure in values.csv

[[spec]]
name = "oa1_loop_dc_gain_db"
figure = "oa1_loop.dc_gain_db"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa1_loop_gbw_mhz"
figure = "oa1_loop.gbw_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa1_loop_ugf_mhz"
figure = "oa1_loop.ugf_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa1_loop_pm_deg"
figure = "oa1_loop.pm_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa1_loop_cm_pm_closed_deg"
figure = "oa1_loop.cm_pm_closed_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_loop_dc_gain_db"
figure = "oa2_loop.dc_gain_db"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_loop_gbw_mhz"
figure = "oa2_loop.gbw_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_loop_ugf_mhz"
figure = "oa2_loop.ugf_mhz"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_loop_pm_deg"
figure = "oa2_loop.pm_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_loop_cm_pm_closed_deg"
figure = "oa2_loop.cm_pm_closed_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa1_cmloop_cm_pm_deg"
figure = "oa1_cmloop.cm_pm_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"

[[spec]]
name = "oa2_cmloop_cm_pm_deg"
figure = "oa2_cmloop.cm_pm_deg"
max = 1e6
stretch = true
corners = ["tt"]
reason = "the ideal loop does not follow the corners"
