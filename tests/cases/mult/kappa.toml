# test input for tests/test_mult.py in the layout of cells/ulv_multiplier/kappa.toml; round values, not fits
[[corner]]
process = "tt"
temp = 0
kappa = 0.70

[[corner]]
process = "tt"
temp = 70
kappa = 0.72

[[corner]]
process = "ss"
temp = 0
kappa = 0.68

[[corner]]
process = "ss"
temp = 70
kappa = 0.70

[[corner]]
process = "ff"
temp = 0
kappa = 0.72

[[corner]]
process = "ff"
temp = 70
kappa = 0.74
