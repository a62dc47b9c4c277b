include = ["tests/cases/spec/base.limits.toml", "tests/cases/spec/garbled.limits.toml"]
