* Stand-in for tsz_mlfoot4_1 whose MISS rises in the first evaluate, matching or not, and never
* falls again, so it has no rising edge after the second CLK rise.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bcharge VDD MISS i=(v(CLK) > 0.5*v(VDD)) ? (v(VDD)-v(MISS))/10k : 0
rhold MISS VSS 1T
.ends
