include = "tests/cases/crossings/absent_limits.toml"
