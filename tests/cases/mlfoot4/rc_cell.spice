* behavioural stand-in for tsz_mlfoot4_1: MISS charges from CLK through a resistance set by the high data input
.param weight_a0=1 weight_a1=1 weight_a2=1 weight_a3=1 weight_b0=1 weight_b1=1 weight_b2=1 weight_b3=1
.SUBCKT tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
* 20 kOhm per unit of weight against the bench's 10 fF gives about 140 ps per unit
bcharge CLK MISS i=(v(CLK)-v(MISS))/(1k + 20k*(weight_a0*v(A0) + weight_a1*v(A1) + weight_a2*v(A2) + weight_a3*v(A3) + weight_b0*v(B0) + weight_b1*v(B1) + weight_b2*v(B2) + weight_b3*v(B3))/v(VDD))
.ENDS
