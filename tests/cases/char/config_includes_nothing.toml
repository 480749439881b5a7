include = "tests/cases/char/config_absent.limits.toml"
