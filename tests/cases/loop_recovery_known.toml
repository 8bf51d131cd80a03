# Loop recovery bench on stand-in op-amps

kind = "analog"
kit = "ihp-sg13g2"
name = "loop_recovery_known"

[library]
layout = ""
schematic = "tests/cases/{cell}.spice"

[[cell]]
name = "opamp_oa1"

[[cell]]
name = "opamp_oa2"

# The section's capacitor arrays, which tests/test_loop_recovery.py writes before each run
[[cell]]
name = "caparray_c1"
schematic = ["build/loop_recovery_known/caparray_c1.spice"]

[[cell]]
name = "caparray_c2"
schematic = ["build/loop_recovery_known/caparray_c2.spice"]

[spice]
init = ["set num_threads=1"]

# Corners of the biquad's limits, each with the stand-ins' time constant and offset

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {relax_tau = 0.5311e-6, relax_offset = 0}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {relax_tau = 0.5311e-6, relax_offset = 0}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
params = {relax_tau = 0.5311e-6, relax_offset = 0}

# Cases at the typical corner, picked with --corner

[[corner]]
name = "tt_long"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {relax_tau = 1.0e-6, relax_offset = 0}

[[corner]]
name = "tt_offset"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {relax_tau = 0.5311e-6, relax_offset = 0.05}

[[corner]]
name = "tt_past"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {relax_tau = 1.3543e-6, relax_offset = 0}

[[corner]]
name = "tt_inside"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {relax_tau = 1.3012e-6, relax_offset = 0}

[[bench]]
name = "loop_recovery"
deck = "benches/loop_recovery.sp"

[[spec]]
name = "settle"
figure = "loop_recovery.settle_us"
max = 5.0
corners = ["tt"]
unit = "us"
reason = "the stand-ins do not follow the corner"

[[spec]]
name = "settle_force"
figure = "loop_recovery.settle_force_us"
max = 5.0
corners = ["tt"]
unit = "us"
reason = "the stand-ins do not follow the corner"

[[spec]]
name = "settle_ramp"
figure = "loop_recovery.settle_ramp_us"
max = 5.0
corners = ["tt"]
unit = "us"
reason = "the stand-ins do not follow the corner"

[[spec]]
name = "recover_force"
figure = "loop_recovery.recover_force_us"
max = 5.0
corners = ["tt"]
unit = "us"
reason = "the stand-ins do not follow the corner"
