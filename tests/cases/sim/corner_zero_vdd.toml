[[corner]]
name = "tt"
process = "tt"
vdd = 0
temp = 25
