# The project's own rows over the made-up specification, for the results table's tests
include = "tests/cases/readme_results/limits.toml"

[[spec]]
name = "window_high_margin"
min = 0
unit = "%"
samples = 100
about = "window high margin"

# two rows with the same text, as the sign-off's table gives them
[[spec]]
name = "pd_current_typical"
max = 10
unit = "nA"
corners = ["tt_27C_1v20"]
about = "supply current in power-down"

[[spec]]
name = "pd_current"
max = 150
unit = "nA"
about = "supply current in power-down"
