* behavioural stand-in for tsz_mlfoot4_1: MISS is high while CLK is high and A0 is above 0.453 VDD or B0 above 0.422 VDD
.SUBCKT tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bmiss MISS VSS v=(v(CLK) > 0.5*v(VDD) && (v(A0) > 0.453*v(VDD) || v(B0) > 0.422*v(VDD))) ? v(VDD) : 0
.ENDS
