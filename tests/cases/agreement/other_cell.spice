* A netlist without tsz_mlfoot4_1.
.subckt tsz_other A Y VDD VSS
rpass A Y 1k
.ends
