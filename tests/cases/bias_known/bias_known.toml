# Bias start-up bench on a stand-in bias cell of known settling and start-up current

kind = "analog"
kit = "ihp-sg13g2"
name = "bias_known"

[vars]
variant = "whole"

[library]
layout = ""
schematic = "tests/cases/bias_known/{cell}_$variant.spice"

[[cell]]
name = "bias"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

# Corners of the biquad's limits, each with the known case

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 1.2e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {tau_p1 = 1.2e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
params = {tau_p1 = 1.2e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

# Cases at the typical corner, picked with --corner

[[corner]]
name = "tt_reversed"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 0.3e-6, tau_p2 = 0.6e-6, tau_o1 = 0.9e-6, tau_o2 = 1.2e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 38, ibp2_ua = 40, ibo1_ua = 24, ibo2_ua = 26, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

[[corner]]
name = "tt_ring"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 0.3e-6, tau_p2 = 0.3e-6, tau_o1 = 0.3e-6, tau_o2 = 0.3e-6, ring = 1, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

[[corner]]
name = "tt_past"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 1.9027e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.1, su_decay_ua = 2.5, su_tau = 20e-6}

[[corner]]
name = "tt_inside"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 1.6023e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.092, su_decay_ua = 2.5, su_tau = 20e-6}

[[corner]]
name = "tt_wobble"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 1.2e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0.2, ibp1_ua = 40, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}

[[corner]]
name = "tt_dead"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {tau_p1 = 1.2e-6, tau_p2 = 0.9e-6, tau_o1 = 0.6e-6, tau_o2 = 0.3e-6, ring = 0, tau_ring = 0.5e-6, wobble = 0, ibp1_ua = 0, ibp2_ua = 38, ibo1_ua = 26, ibo2_ua = 24, su_floor_ua = 0.05, su_decay_ua = 5, su_tau = 20e-6}
[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"
as_printed = ["ibp_ua", "ibo_ua", "vcm_vdd", "bias_idd_ua", "settle_1us_us", "settle_100us_us", "startup_1us_ua", "startup_100us_ua", "startup_gate_mv", "ibp_100us_ua", "ibo_100us_ua"]

# Figures to read back. The bounds gate nothing, and as_printed keeps the small start-up
# currents, which would otherwise seem to lack their prefix.

[[spec]]
name = "ibp"
figure = "bias_startup.ibp_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "ibo"
figure = "bias_startup.ibo_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "vcm"
figure = "bias_startup.vcm_vdd"
max = 1e3
stretch = true
corners = ["tt"]
unit = ""
reason = "the stand-in does not follow the corners"

[[spec]]
name = "idd"
figure = "bias_startup.bias_idd_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "settle_1us"
figure = "bias_startup.settle_1us_us"
max = 1e3
stretch = true
corners = ["tt"]
unit = "us"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "settle_100us"
figure = "bias_startup.settle_100us_us"
max = 1e3
stretch = true
corners = ["tt"]
unit = "us"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "startup_1us"
figure = "bias_startup.startup_1us_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "startup_100us"
figure = "bias_startup.startup_100us_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "startup_gate"
figure = "bias_startup.startup_gate_mv"
max = 1e3
stretch = true
corners = ["tt"]
unit = "mV"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "ibp_100us"
figure = "bias_startup.ibp_100us_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"

[[spec]]
name = "ibo_100us"
figure = "bias_startup.ibo_100us_ua"
max = 1e3
stretch = true
corners = ["tt"]
unit = "uA"
reason = "the stand-in does not follow the corners"
