* Stand-in for tsz_mlfoot4_1 whose quiet match has a closed form. PN charges from VDD through
* 50 kOhm onto 5 fF and is pulled to VSS through 1 kOhm while CLK and A0 are both above 0.6 V.
* MISS shows VDD - PN while CLK is above 0.6 V and is 0 otherwise.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
rpn VDD pn 50k
cpn pn VSS 5f
bpull pn VSS i=(v(CLK) > 0.6 && v(A0) > 0.6) ? v(pn)/1k : 0
bmiss MISS VSS v=v(CLK) > 0.6 ? v(VDD) - v(pn) : 0
.ends
