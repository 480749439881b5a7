[tables]
slews_ns = [0.1, 0.2]
loads_ff = [1, 2]

[[cell]]
name = "odd"
function = { Y = "!(A &" }
