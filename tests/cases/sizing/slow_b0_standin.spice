* Stand-in for tsz_mlfoot4_1 whose evaluate delay has a closed form. MISS charges from a step at
* CLK's 50% point through 1 kOhm + 15 kOhm per unit of weight of the high data input. B0 weighs 2 and
* every other input 1, so with the bench's 10 fF its state takes 0.31 ns * ln 2 and the others 0.16 ns * ln 2.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bstep step VSS v=v(CLK) > 0.5*v(VDD) ? v(VDD) : 0
bcharge step MISS i=(v(step)-v(MISS))/(1k + 15k*(1*v(A0) + 1*v(A1) + 1*v(A2) + 1*v(A3) + 2*v(B0) + 1*v(B1) + 1*v(B2) + 1*v(B3))/v(VDD))
.ends
