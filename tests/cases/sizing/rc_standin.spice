* Stand-in for tsz_mlfoot4_1 with closed-form figures. CLK sees 20 fF. PN charges from
* VDD through 20 kOhm onto 5 fF and is shorted to VSS while CLK is above 0.6 V (VDD/2 at tt).
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
cclk CLK VSS 20f
rpn VDD pn 20k
cpn pn VSS 5f
spn pn VSS CLK VSS clkswitch
emiss MISS VSS VDD pn 1
.model clkswitch sw vt=0.6 vh=0 ron=1 roff=1e12
.ends
