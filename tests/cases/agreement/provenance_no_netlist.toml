# Sizes written before the loop recorded its netlist.

[MNA]
w = 0.52
l = 0.13
ng = 1

[MPK]
w = 0.30
l = 0.21
ng = 1

[figures.tt]
delay_ps = 271.3
