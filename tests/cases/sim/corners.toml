[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 125

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.08
temp = -40
hbt = "bcs"
