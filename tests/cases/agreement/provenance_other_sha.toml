# Records the sha256 of stuck_miss.spice, not of picked.spice.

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
sha256 = "5ce88d42f04e7d5196bd2828ff37e98ba9868d30e21912ebf3747b913675080f"

[figures.tt]
delay_ps = 271.3
