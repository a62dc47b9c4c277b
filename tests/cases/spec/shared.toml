include = "tests/cases/spec/base.limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 125
