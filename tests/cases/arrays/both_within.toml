# As pmos_past, 5 nm nearer: PMOS 19.9975 um, NMOS 19.968 um
[[cell]]
name = "mt_tap"
x = 0.0
y = 0.0

[[cell]]
name = "mt_inv_4"
x = 16.125
y = 0.0
