include = ["tests/cases/spec/hot.toml", "tests/cases/spec/base.limits.toml"]

[[corner]]
name = "own"
process = "sf"
vdd = 1.8
temp = 27
