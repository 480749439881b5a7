# A row of logic cells and fill with no mt_tap
pitch = 38.4

[[row]]
flip = false
cells = "mt_inv_4*3 mt_inv_8 mt_buf_4 mt_fill_1*3"
