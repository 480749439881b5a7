# An injection cell is the only tie: the NMOS's far corner lies sqrt(12.00^2 + 0.26^2) = 12.003 um from the ptap1
# terminal, the PMOS's sqrt(12.00^2 + 1.10^2) = 12.050 um from the ntap1 terminal
[[cell]]
name = "mt_inj"
x = 0.0
y = 0.0

[[cell]]
name = "mt_inv_4"
x = 8.16
y = 0.0
