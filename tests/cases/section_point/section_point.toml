# The section's schematic at one frequency, against the filter module
# tests/test_filter.py writes the netlists under $netlists before the run.

kind = "analog"
kit = "ihp-sg13g2"
name = "section_point"

[vars]
netlists = "build/section_point"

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
schematic = "$netlists/{cell}.spice"

[[cell]]
name = "biquad"

[[cell]]
name = "opamp_oa1"

[[cell]]
name = "opamp_oa2"

[[cell]]
name = "bias"

[[cell]]
name = "decoder"

[[cell]]
name = "bank"

[[cell]]
name = "caparray_c1"

[[cell]]
name = "caparray_c2"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[bench]]
name = "point"
deck = "tests/cases/section_point/point.sp"

[[spec]]
name = "code0_re"
figure = "point.code0_re"
min = -1e6
max = 1e6
stretch = true
corners = ["slow", "fast"]
reason = "the filter module is held against the ends of the code range"

[[spec]]
name = "code0_im"
figure = "point.code0_im"
min = -1e6
max = 1e6
stretch = true
corners = ["slow", "fast"]
reason = "the filter module is held against the ends of the code range"

[[spec]]
name = "code7_re"
figure = "point.code7_re"
min = -1e6
max = 1e6
stretch = true
corners = ["slow", "fast"]
reason = "the filter module is held against the ends of the code range"

[[spec]]
name = "code7_im"
figure = "point.code7_im"
min = -1e6
max = 1e6
stretch = true
corners = ["slow", "fast"]
reason = "the filter module is held against the ends of the code range"
