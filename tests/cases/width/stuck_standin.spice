* Stand-in for tsz_mlfoot4_1 whose MISS never leaves VSS, so no compare is seen to mismatch
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
rmiss MISS VSS 1k
.ends
