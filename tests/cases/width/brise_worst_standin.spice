* Stand-in for tsz_mlfoot4_1 whose matching compare after a short CLK low phase is worst with B rising.
* After the low phase, MISS settles at VDD x W x exp(-low/1 ns), where low is the time CLK spent below
* VDD/2 and W is the weight of the switch that made the match: A falling 0.1, B rising 0.4,
* A rising 0.2, B falling 0.3. Only bit 0 is read for the switch, and every bit for the mismatch.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
* A0 and B0 as CLK last fell, as a share of VDD
bheld_a held_a VSS i=v(CLK) > 0.5*v(VDD) ? (v(held_a) - v(A0)/v(VDD))*1m : 0
cheld_a held_a VSS 10f
rheld_a held_a VSS 1g
bheld_b held_b VSS i=v(CLK) > 0.5*v(VDD) ? (v(held_b) - v(B0)/v(VDD))*1m : 0
cheld_b held_b VSS 10f
rheld_b held_b VSS 1g

* 1 while CLK is high, decaying over 1 ns while it is low
brecover recover VSS i=v(CLK) > 0.5*v(VDD) ? (v(recover) - 1)*1m : v(recover)*10u
crecover recover VSS 10f

* the weight of the switch that made the match, decayed over the low phase and held while CLK is high
bswitch switch VSS v=0.1*v(held_a)*(1-v(held_b))*(1-v(A0)/v(VDD))*(1-v(B0)/v(VDD)) + 0.4*v(held_a)*(1-v(held_b))*v(A0)/v(VDD)*v(B0)/v(VDD) + 0.2*(1-v(held_a))*v(held_b)*v(A0)/v(VDD)*v(B0)/v(VDD) + 0.3*(1-v(held_a))*v(held_b)*(1-v(A0)/v(VDD))*(1-v(B0)/v(VDD))
blevel level VSS i=v(CLK) > 0.5*v(VDD) ? 0 : (v(level) - v(switch)*v(recover))*1m
clevel level VSS 10f
rlevel level VSS 1g

* MISS low while CLK is low, and in evaluate at VDD on a mismatch or at the level on a match
bmismatch mismatch VSS v=abs(v(A0)-v(B0)) + abs(v(A1)-v(B1)) + abs(v(A2)-v(B2)) + abs(v(A3)-v(B3)) > 0.5*v(VDD) ? 1 : 0
bmiss MISS VSS i=v(CLK) > 0.5*v(VDD) ? (v(MISS) - v(VDD)*(v(mismatch) > 0.5 ? 1 : v(level)))/1k : v(MISS)/1k
.ends
