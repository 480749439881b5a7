# One tap and one mt_inv_4 in a row: the PMOS's far corner lies 20.0025 um from the ntap1, the NMOS's 19.973 um
# from the ptap1
[[cell]]
name = "mt_tap"
x = 0.0
y = 0.0

[[cell]]
name = "mt_inv_4"
x = 16.13
y = 0.0
