# Two rows on one VDD rail, tapped every 80 sites with the upper row's columns in between, as tapcell staggers them
pitch = 38.4

[[row]]
flip = false
cells = """mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*3
           mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*3 mt_tap"""

[[row]]
flip = true
cells = """mt_tap mt_inv_4*2 mt_buf_4 mt_inv_1 mt_fill_1*2
           mt_tap mt_inv_4*3 mt_inv_8 mt_buf_4 mt_inv_4 mt_inv_1 mt_fill_1*3
           mt_tap mt_inv_4*2 mt_buf_4 mt_inv_1 mt_fill_1*2 mt_tap"""
