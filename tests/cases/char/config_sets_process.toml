include = "tests/cases/char/config_base.limits.toml"

[[corner]]
name = "slow"
process = "ff"
lib = ["lib/mt_slow.lib"]
