# One row with tap columns 88 sites apart, past LU.a and LU.b: an mt_inv_1 across the first midpoint, an mt_inv_8
# across the second
pitch = 38.4

[[row]]
flip = false
cells = """mt_tap mt_inv_4*3 mt_buf_2 mt_fill_1*3 mt_inv_1 mt_inv_4*3 mt_buf_2 mt_fill_1*3
           mt_tap mt_inv_4*2 mt_buf_4 mt_fill_1*2 mt_inv_8 mt_inv_4*2 mt_buf_4 mt_fill_1 mt_tap"""
