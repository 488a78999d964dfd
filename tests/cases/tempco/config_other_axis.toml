include = "tests/cases/tempco/limits.toml"

[[spec]]
name = "gain_with_load"
figure = "ac.gain_db"
min = 60
at = {cload = ["1p", "4p"]}
