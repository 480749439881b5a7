[[corner]]
name = "odd"
process = "nokit"
vdd = 1.0
temp = 25
