# Rows of a made-up specification for the results table's tests

[[corner]]
name = "tt_27C_1v20"
process = "tt"

[[corner]]
name = "ss_m20C_1v08"
process = "ss"

[[corner]]
name = "ff_85C_1v32"
process = "ff"

[[spec]]
name = "error_range"
max = 4
unit = "%"
about = "magnitude error, 100 nA to 1 uA"

[[spec]]
name = "error_range_stretch"
max = 1.5
unit = "%"
corners = ["tt_27C_1v20"]
stretch = true
about = "magnitude error, stretch"

[[spec]]
name = "startup"
max = 50
unit = "us"
about = "start-up time"

[[spec]]
name = "supply_current"
max = 20
unit = "uA"
corners = ["tt_27C_1v20"]
about = "supply current"

[[spec]]
name = "logic_bench"
max = 0
about = "bench failures"

[[spec]]
name = "logic_reset"
max = 0
about = "unknown outputs"
