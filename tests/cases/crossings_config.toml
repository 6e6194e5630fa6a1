# Two crossings over the test limits
include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "step_gain"
figure = "step.gain_ratio"
at = {rsel = [0, 1, 2, 3, 4, 5]}
min = 0.75
max = 1.25

# avdd above dvdd at typical
[[corner]]
name = "tt_apart"
process = "tt"
vdd = 1.98
temp = 27
params = {dvdd = 1.62}

# fast and hot at low supply
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {dvdd = 1.62}
