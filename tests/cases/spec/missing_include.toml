include = ["tests/cases/spec/base.limits.toml", "tests/cases/spec/none.toml"]
