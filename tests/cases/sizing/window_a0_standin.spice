* Stand-in for tsz_mlfoot4_1: MISS is high while CLK is high and A0 lies between 0.36 and 0.48 VDD
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bmiss MISS VSS v=(v(CLK) > 0.5*v(VDD) && v(A0) > 0.36*v(VDD) && v(A0) < 0.48*v(VDD)) ? v(VDD) : 0
.ends
