include = "tests/cases/char/config_base.limits.toml"

[[corner]]
name = "fast"
vdd = 3.6
temp = -40
