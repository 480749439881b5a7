slews_ns = [0.2, 0.1]
loads_ff = [1, 2]
