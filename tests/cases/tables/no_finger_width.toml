kit = "sky130A"
limits = "signoff/ota.limits.toml"

[tables]
scaling_width = 2.0
scaling_corner = "tt"
mismatch_pairs = 500
mismatch_seed = 1
mismatch_lengths = [1.0, 4.0]
