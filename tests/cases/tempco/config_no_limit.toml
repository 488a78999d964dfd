include = "tests/cases/tempco/limits.toml"

[[spec]]
name = "unity_gain_frequency"
figure = "ac.ugf_mhz"
unit = "MHz"
