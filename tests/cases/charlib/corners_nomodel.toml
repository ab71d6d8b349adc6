# a corner whose process the kit's corner libraries do not have
[[corner]]
name = "odd"
process = "xx"
vdd = 1.2
temp = 25
