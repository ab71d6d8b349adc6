# Cut off inside the [netlist] table header.

[MNA]
w = 0.52
l = 0.13
ng = 1

[netlist
source = "extracted"
