# The lower row's middle tap column one site too far (81 sites after the first). The row above shares its VDD rail
# and has a column 18.5 um from the farthest point, near enough to that point's PMOS and too far from its NMOS.
pitch = 38.4

[[row]]
flip = false
cells = """mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*4
           mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*2 mt_tap"""

[[row]]
flip = true
cells = """mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*2
           mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*2 mt_tap"""
