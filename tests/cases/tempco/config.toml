include = "tests/cases/tempco/limits.toml"

[[spec]]
name = "phase_margin_over_ranges"
figure = "ac.pm_deg"
min = 60
at = {temp = [-40, 85], vdd = [1.14, 1.26]}
unit = "deg"
