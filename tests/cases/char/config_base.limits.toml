kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
