kit = "nokit"
finger_widths = [1.0, 2.0, 4.0]
limits = "signoff/ota.limits.toml"

[tables]
mismatch_pairs = 500
mismatch_seed = 1
mismatch_lengths = [1.0, 4.0]
