include = "tests/cases/char/config_base.limits.toml"

[[corner]]
name = "slow"
res = "wcs"
