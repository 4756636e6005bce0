include = "tests/cases/spread_limits.toml"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
