include = ["tests/cases/spec/cold.toml", "tests/cases/spec/shared.toml"]
