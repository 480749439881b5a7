# The mt_inv_4 in a flipped row above the tap, so that its PMOS faces the ntap1: NMOS 20.0003 um, PMOS 18.505 um
[[cell]]
name = "mt_tap"
x = 0.0
y = 0.0

[[cell]]
name = "mt_inv_4"
x = 14.495
y = 4.62
flip = true
