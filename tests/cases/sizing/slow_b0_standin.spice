* Stand-in for tsz_mlfoot4_1 whose evaluate delay has a closed form. While CLK is high and a bit
* mismatches, MISS charges from VDD through 1 kOhm + 15 kOhm per unit of weight of the input that
* is high in a mismatching bit; matching bits add nothing. B0 weighs 2 and every other input 1, so
* with the bench's 10 fF bit 0 through B takes 0.31 ns * ln 2 and the others 0.16 ns * ln 2.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bweight weight VSS v=(1*v(A0)*(v(VDD)-v(B0)) + 2*v(B0)*(v(VDD)-v(A0)) + 1*v(A1)*(v(VDD)-v(B1)) + 1*v(B1)*(v(VDD)-v(A1)) + 1*v(A2)*(v(VDD)-v(B2)) + 1*v(B2)*(v(VDD)-v(A2)) + 1*v(A3)*(v(VDD)-v(B3)) + 1*v(B3)*(v(VDD)-v(A3)))/(v(VDD)*v(VDD))
bstep step VSS v=(v(CLK) > 0.5*v(VDD)) ? ((v(weight) > 0.5) ? v(VDD) : 0) : 0
bcharge step MISS i=(v(step)-v(MISS))/(1k + 15k*v(weight))
.ends
