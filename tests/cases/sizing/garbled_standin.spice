* A netlist cut off in the middle of a device line.
.subckt tsz_mlfoot4_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK MISS VDD VSS
rmiss MISS VSS
.ends
