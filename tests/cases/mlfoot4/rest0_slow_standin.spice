* Stand-in for tsz_mlfoot4_1 whose slowest state, bit1_a0b1_rest0, matches its other bits at 0.
* MISS is held at VSS while CLK is low. In evaluate, when a bit mismatches, it charges from a step
* at CLK's 50% point through 1 kOhm + 15 kOhm x W x F. W is the weight of the mismatching input
* (B1 1.4, every other 1) and F is 1 with the other bits matched at 0 and 0.75 with them matched
* at 1. With the bench's 10 fF, bit1_a0b1_rest0 takes 220 ps * ln 2, bit1_a0b1_rest1 167.5 ps * ln 2,
* the other rest0 states 160 ps * ln 2 and the other rest1 states 122.5 ps * ln 2.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bweight weight VSS v=(max(v(A0)-v(B0),0) + max(v(A1)-v(B1),0) + max(v(A2)-v(B2),0) + max(v(A3)-v(B3),0) + max(v(B0)-v(A0),0) + 1.4*max(v(B1)-v(A1),0) + max(v(B2)-v(A2),0) + max(v(B3)-v(A3),0))/v(VDD)
brest rest VSS v=1 - 0.25*(min(v(A0),v(B0)) + min(v(A1),v(B1)) + min(v(A2),v(B2)) + min(v(A3),v(B3)))/(3*v(VDD))
bstep step VSS v=(v(CLK) > 0.5*v(VDD) && abs(v(A0)-v(B0)) + abs(v(A1)-v(B1)) + abs(v(A2)-v(B2)) + abs(v(A3)-v(B3)) > 0.5*v(VDD)) ? v(VDD) : 0
bcharge step MISS i=(v(step)-v(MISS))/(1k + 15k*v(weight)*v(rest))
breset MISS VSS i=v(CLK) < 0.5*v(VDD) ? v(MISS)/1k : 0
.ends
