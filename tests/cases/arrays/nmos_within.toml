# As nmos_past, 5 nm nearer: NMOS 19.9957 um, PMOS 18.500 um
[[cell]]
name = "mt_tap"
x = 0.0
y = 0.0

[[cell]]
name = "mt_inv_4"
x = 14.49
y = 4.62
flip = true
