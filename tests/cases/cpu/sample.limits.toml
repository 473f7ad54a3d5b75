# Limits part of the CPU table's test configuration
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "dc_typical"
figure = "dc.code_error_lsb"
max = 1
corners = ["tt"]

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 15
samples = 30
statistic = "3sigma"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
