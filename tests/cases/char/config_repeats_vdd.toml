include = "tests/cases/char/config_base.limits.toml"

[[corner]]
name = "typ"
vdd = 3.3
lib = ["lib/mt_typ.lib"]
