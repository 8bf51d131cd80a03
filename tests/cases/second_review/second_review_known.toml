# The second review's study decks on ideal cells of known values

include = "signoff/biquad.limits.toml"
name = "second_review_known"

[library]
layout = ""
schematic = "tests/cases/second_review/{cell}.spice"

[[cell]]
name = "bank"

[[cell]]
name = "divider"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "bank_taps"
deck = "studies/second_review/bank_taps.sp"

[[bench]]
name = "vcm_loading"
deck = "studies/second_review/vcm_loading.sp"

[[spec]]
name = "taps_equal"
figure = "bank_taps.tap_error_equal_pct"
max = 100.0
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "taps_scaled"
figure = "bank_taps.tap_error_scaled_pct"
max = 100.0
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "shift_plain"
figure = "vcm_loading.plain_shift"
max = 100.0
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "shift_return"
figure = "vcm_loading.return_shift"
max = 100.0
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"

[[spec]]
name = "shift_buffer"
figure = "vcm_loading.buffer_shift"
max = 100.0
stretch = true
corners = ["tt"]
reason = "ideal cells do not follow the corners"
