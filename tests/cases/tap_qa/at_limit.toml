# One row tapped every 80 sites, with an mt_inv_8 across each midpoint between tap columns
pitch = 38.4

[[row]]
flip = false
cells = """mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*3
           mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*3 mt_tap"""
