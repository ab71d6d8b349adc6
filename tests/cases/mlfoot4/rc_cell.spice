* behavioural stand-in for tsz_mlfoot4_1: MISS charges through a resistance set by the mismatching input and by the bits matched at 1
.param weight_a0=1 weight_a1=1 weight_a2=1 weight_a3=1 weight_b0=1 weight_b1=1 weight_b2=1 weight_b3=1 weight_rest0=1 weight_rest1=1
.SUBCKT tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS

* weight of the mismatching input, and of the other bits (weight_rest0 with none matched at 1, weight_rest1 with three)
bmismatch mismatch VSS v=(weight_a0*max(v(A0)-v(B0),0) + weight_a1*max(v(A1)-v(B1),0) + weight_a2*max(v(A2)-v(B2),0) + weight_a3*max(v(A3)-v(B3),0) + weight_b0*max(v(B0)-v(A0),0) + weight_b1*max(v(B1)-v(A1),0) + weight_b2*max(v(B2)-v(A2),0) + weight_b3*max(v(B3)-v(A3),0))/v(VDD)
brest rest VSS v=weight_rest0 + (weight_rest1 - weight_rest0)*(min(v(A0),v(B0)) + min(v(A1),v(B1)) + min(v(A2),v(B2)) + min(v(A3),v(B3)))/(3*v(VDD))

* A step at CLK's 50% point, only when a bit mismatches, so the matching compare leaves MISS low.
* 20 kOhm per unit of weight against the bench's 10 fF gives about 140 ps per unit.
bstep step VSS v=(v(CLK) > 0.5*v(VDD) && abs(v(A0)-v(B0)) + abs(v(A1)-v(B1)) + abs(v(A2)-v(B2)) + abs(v(A3)-v(B3)) > 0.5*v(VDD)) ? v(VDD) : 0
bcharge step MISS i=(v(step)-v(MISS))/(1k + 20k*v(mismatch)*v(rest))

* precharge
breset MISS VSS i=v(CLK) < 0.5*v(VDD) ? v(MISS)/1k : 0
.ENDS
