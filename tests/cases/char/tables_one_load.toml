slews_ns = [0.1, 0.2]
loads_ff = [1]
