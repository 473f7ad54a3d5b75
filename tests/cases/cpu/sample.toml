# Configuration whose run counts the CPU table's estimate is tested on
include = "tests/cases/cpu/sample.limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "no corner bears on it"

[[spec]]
name = "offset_corners"
figure = "offset.offset_mv"
max = 15

[[fault]]
name = "slip"
patch = "tests/faults/slip.patch"
fails = "spec:dc_typical"

[[fault]]
name = "logic_slip"
patch = "tests/faults/logic_slip.patch"
fails = "spec:logic_bench"
