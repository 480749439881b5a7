[[corner]]
name = "odd"
process = "tt"
temp = 25
