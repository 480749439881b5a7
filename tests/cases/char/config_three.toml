include = "tests/cases/char/config_base.limits.toml"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40
lib = ["lib/mt_fast.lib"]

[[corner]]
name = "typ"
lib = ["lib/mt_typ.lib"]
