# Sized on picked.spice.

[MNA]
w = 0.52
l = 0.13
ng = 1

[MPK]
w = 0.30
l = 0.21
ng = 1

[netlist]
source = "extracted"
file = "build/loop/tsz_mlfoot4_1/c07/extract/tsz_mlfoot4_1.spice"
sha256 = "f3e88585add7edb68d69f92cdb136dcf86226011872dd59bb5d0778c821d550f"

[figures.tt]
delay_ps = 271.3
