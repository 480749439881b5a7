include = "tests/cases/char/config_includes_itself.toml"
