* Stand-in for tsz_mlfoot4_1 whose evaluate delay grows with how long a mismatch stood while CLK
* was low. Node hold then charges towards VDD through 100 kOhm onto 10 fF (1 ns) and keeps its
* charge while CLK is high. MISS charges from a step at CLK's 50% point through 16 kOhm + 14.5 kOhm
* times v(hold)/VDD, so with the bench's 10 fF the delay is 10 fF ln 2 (16k + 14.5k v(hold)/VDD).
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
bmismatch mismatch VSS v=max(max(abs(v(A0)-v(B0)), abs(v(A1)-v(B1))), max(abs(v(A2)-v(B2)), abs(v(A3)-v(B3))))
bhold VSS hold i=(v(CLK) < 0.5*v(VDD)) ? (v(mismatch) - v(hold))/100k : 0
chold hold VSS 10f
bstep step VSS v=(v(CLK) > 0.5*v(VDD)) ? v(mismatch) : 0
bcharge step MISS i=(v(step)-v(MISS))/(16k + 14.5k*v(hold)/v(VDD))
.ends
